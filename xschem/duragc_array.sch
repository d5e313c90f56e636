v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {per side 16 sampling units and 1 feedback unit of cap_mim_m3_1 with their switches} -380 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -620 0 0 {name=p3 lab=busp}
C {iopin.sym} -400 -590 0 0 {name=p4 lab=busn}
C {iopin.sym} -400 -560 0 0 {name=p5 lab=sump}
C {iopin.sym} -400 -530 0 0 {name=p6 lab=sumn}
C {iopin.sym} -400 -500 0 0 {name=p7 lab=outp}
C {iopin.sym} -400 -470 0 0 {name=p8 lab=outn}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vcm}
C {ipin.sym} -600 -410 0 0 {name=ps15 lab=sel[15]}
C {ipin.sym} -600 -390 0 0 {name=ps14 lab=sel[14]}
C {ipin.sym} -600 -370 0 0 {name=ps13 lab=sel[13]}
C {ipin.sym} -600 -350 0 0 {name=ps12 lab=sel[12]}
C {ipin.sym} -600 -330 0 0 {name=ps11 lab=sel[11]}
C {ipin.sym} -600 -310 0 0 {name=ps10 lab=sel[10]}
C {ipin.sym} -600 -290 0 0 {name=ps9 lab=sel[9]}
C {ipin.sym} -600 -270 0 0 {name=ps8 lab=sel[8]}
C {ipin.sym} -600 -250 0 0 {name=ps7 lab=sel[7]}
C {ipin.sym} -600 -230 0 0 {name=ps6 lab=sel[6]}
C {ipin.sym} -600 -210 0 0 {name=ps5 lab=sel[5]}
C {ipin.sym} -600 -190 0 0 {name=ps4 lab=sel[4]}
C {ipin.sym} -600 -170 0 0 {name=ps3 lab=sel[3]}
C {ipin.sym} -600 -150 0 0 {name=ps2 lab=sel[2]}
C {ipin.sym} -600 -130 0 0 {name=ps1 lab=sel[1]}
C {ipin.sym} -400 -380 0 0 {name=p11 lab=p1}
C {ipin.sym} -400 -350 0 0 {name=p12 lab=p1b}
C {ipin.sym} -400 -320 0 0 {name=p13 lab=p1e}
C {ipin.sym} -400 -290 0 0 {name=p14 lab=p1eb}
C {ipin.sym} -400 -260 0 0 {name=p15 lab=p2}
C {ipin.sym} -400 -230 0 0 {name=p16 lab=p2b}

T {p side} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=CUP[15:0] model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l101 lab=sump}
C {lab_pin.sym} 0 -570 0 0 {name=l102 lab=bp[15:0]}
T {200 fF sampling units, each its own instance, top plates on the summing node} 20 -620 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -450 0 0 {name=CFP model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -480 0 0 {name=l111 lab=sump}
C {lab_pin.sym} 0 -420 0 0 {name=l112 lab=fbp}
T {feedback unit, same 200 fF} 20 -470 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MSNP[15:1] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l121 lab=bp[15:1]}
C {lab_pin.sym} -20 -300 0 0 {name=l122 lab=sel[15:1]}
C {lab_pin.sym} 20 -270 0 0 {name=l123 lab=busp}
C {lab_pin.sym} 20 -300 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MSPP[15:1] L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l131 lab=busp}
C {lab_pin.sym} 180 -300 0 0 {name=l132 lab=selb[15:1]}
C {lab_pin.sym} 220 -270 0 0 {name=l133 lab=bp[15:1]}
C {lab_pin.sym} 220 -300 0 0 {name=l134 lab=vdd}
T {unit select gate, low vt because the bus sits at mid-rail, about 12 kohm at ss_cold keeps the unit's rc under 3 ns} 0 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MSNP0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l141 lab=bp[0]}
C {lab_pin.sym} 380 -300 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 420 -270 0 0 {name=l143 lab=busp}
C {lab_pin.sym} 420 -300 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=MSPP0 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l151 lab=busp}
C {lab_pin.sym} 580 -300 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 620 -270 0 0 {name=l153 lab=bp[0]}
C {lab_pin.sym} 620 -300 0 0 {name=l154 lab=vdd}
T {unit 0 is always selected, its gate stays on to match the others} 400 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=MVNP[15:0] L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l161 lab=bp[15:0]}
C {lab_pin.sym} -20 -150 0 0 {name=l162 lab=selb[15:1],vss}
C {lab_pin.sym} 20 -120 0 0 {name=l163 lab=vcm}
C {lab_pin.sym} 20 -150 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -150 0 0 {name=MVPP[15:0] L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l171 lab=vcm}
C {lab_pin.sym} 180 -150 0 0 {name=l172 lab=sel[15:1],vdd}
C {lab_pin.sym} 220 -120 0 0 {name=l173 lab=bp[15:0]}
C {lab_pin.sym} 220 -150 0 0 {name=l174 lab=vdd}
T {idle units to vcm, static, small low vt. unit 0 has its copy held off to match the loading} 0 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MFVNP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l181 lab=fbp}
C {lab_pin.sym} -20 0 0 0 {name=l182 lab=p1}
C {lab_pin.sym} 20 30 0 0 {name=l183 lab=vcm}
C {lab_pin.sym} 20 0 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MFVPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l191 lab=vcm}
C {lab_pin.sym} 180 0 0 0 {name=l192 lab=p1b}
C {lab_pin.sym} 220 30 0 0 {name=l193 lab=fbp}
C {lab_pin.sym} 220 0 0 0 {name=l194 lab=vdd}
T {feedback plate to vcm in p1} 0 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MFONP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l201 lab=fbp}
C {lab_pin.sym} 380 0 0 0 {name=l202 lab=p2}
C {lab_pin.sym} 420 30 0 0 {name=l203 lab=outp}
C {lab_pin.sym} 420 0 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MFOPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l211 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l212 lab=p2b}
C {lab_pin.sym} 620 30 0 0 {name=l213 lab=fbp}
C {lab_pin.sym} 620 0 0 0 {name=l214 lab=vdd}
T {feedback plate to the output in p2, wide for the full 0.31 to 1.31 v swing} 400 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MAZNP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l221 lab=sump}
C {lab_pin.sym} -20 150 0 0 {name=l222 lab=p1e}
C {lab_pin.sym} 20 180 0 0 {name=l223 lab=outp}
C {lab_pin.sym} 20 150 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 150 0 0 {name=MAZPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l231 lab=outp}
C {lab_pin.sym} 180 150 0 0 {name=l232 lab=p1eb}
C {lab_pin.sym} 220 180 0 0 {name=l233 lab=sump}
C {lab_pin.sym} 220 150 0 0 {name=l234 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MAZSP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=ls231 lab=outp}
C {lab_pin.sym} 280 150 0 0 {name=ls232 lab=p1eb}
C {lab_pin.sym} 320 180 0 0 {name=ls233 lab=sump}
C {lab_pin.sym} 320 150 0 0 {name=ls234 lab=vdd}
T {autozero: the low-vt nmos carries it at mid-rail, and the pmos is split into a low-vt and a standard-vt half. two low-vt halves leak about 3 pA across the 0.5 V of a held full-scale output at ff_hot, while two standard-vt halves leave the p1 loop under 60 degrees at ss_cold} 0 210 0 0 0.2 0.2 {}

T {n side} 1000 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -600 0 0 {name=CUN[15:0] model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=l301 lab=sumn}
C {lab_pin.sym} 1000 -570 0 0 {name=l302 lab=bn[15:0]}
T {as the p side} 1020 -620 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -450 0 0 {name=CFN model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -480 0 0 {name=l311 lab=sumn}
C {lab_pin.sym} 1000 -420 0 0 {name=l312 lab=fbn}
T {as the p side} 1020 -470 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 0 {name=MSNN[15:1] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l321 lab=bn[15:1]}
C {lab_pin.sym} 980 -300 0 0 {name=l322 lab=sel[15:1]}
C {lab_pin.sym} 1020 -270 0 0 {name=l323 lab=busn}
C {lab_pin.sym} 1020 -300 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MSPN[15:1] L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l331 lab=busn}
C {lab_pin.sym} 1180 -300 0 0 {name=l332 lab=selb[15:1]}
C {lab_pin.sym} 1220 -270 0 0 {name=l333 lab=bn[15:1]}
C {lab_pin.sym} 1220 -300 0 0 {name=l334 lab=vdd}
T {as the p side} 1000 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=MSNN0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l341 lab=bn[0]}
C {lab_pin.sym} 1380 -300 0 0 {name=l342 lab=vdd}
C {lab_pin.sym} 1420 -270 0 0 {name=l343 lab=busn}
C {lab_pin.sym} 1420 -300 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=MSPN0 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l351 lab=busn}
C {lab_pin.sym} 1580 -300 0 0 {name=l352 lab=vss}
C {lab_pin.sym} 1620 -270 0 0 {name=l353 lab=bn[0]}
C {lab_pin.sym} 1620 -300 0 0 {name=l354 lab=vdd}
T {as the p side} 1400 -240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -150 0 0 {name=MVNN[15:0] L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l361 lab=bn[15:0]}
C {lab_pin.sym} 980 -150 0 0 {name=l362 lab=selb[15:1],vss}
C {lab_pin.sym} 1020 -120 0 0 {name=l363 lab=vcm}
C {lab_pin.sym} 1020 -150 0 0 {name=l364 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -150 0 0 {name=MVPN[15:0] L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l371 lab=vcm}
C {lab_pin.sym} 1180 -150 0 0 {name=l372 lab=sel[15:1],vdd}
C {lab_pin.sym} 1220 -120 0 0 {name=l373 lab=bn[15:0]}
C {lab_pin.sym} 1220 -150 0 0 {name=l374 lab=vdd}
T {as the p side} 1000 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MFVNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l381 lab=fbn}
C {lab_pin.sym} 980 0 0 0 {name=l382 lab=p1}
C {lab_pin.sym} 1020 30 0 0 {name=l383 lab=vcm}
C {lab_pin.sym} 1020 0 0 0 {name=l384 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MFVPN L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l391 lab=vcm}
C {lab_pin.sym} 1180 0 0 0 {name=l392 lab=p1b}
C {lab_pin.sym} 1220 30 0 0 {name=l393 lab=fbn}
C {lab_pin.sym} 1220 0 0 0 {name=l394 lab=vdd}
T {as the p side} 1000 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MFONN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l401 lab=fbn}
C {lab_pin.sym} 1380 0 0 0 {name=l402 lab=p2}
C {lab_pin.sym} 1420 30 0 0 {name=l403 lab=outn}
C {lab_pin.sym} 1420 0 0 0 {name=l404 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MFOPN L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l411 lab=outn}
C {lab_pin.sym} 1580 0 0 0 {name=l412 lab=p2b}
C {lab_pin.sym} 1620 30 0 0 {name=l413 lab=fbn}
C {lab_pin.sym} 1620 0 0 0 {name=l414 lab=vdd}
T {as the p side} 1400 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 150 0 0 {name=MAZNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l421 lab=sumn}
C {lab_pin.sym} 980 150 0 0 {name=l422 lab=p1e}
C {lab_pin.sym} 1020 180 0 0 {name=l423 lab=outn}
C {lab_pin.sym} 1020 150 0 0 {name=l424 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 150 0 0 {name=MAZPN L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l431 lab=outn}
C {lab_pin.sym} 1180 150 0 0 {name=l432 lab=p1eb}
C {lab_pin.sym} 1220 180 0 0 {name=l433 lab=sumn}
C {lab_pin.sym} 1220 150 0 0 {name=l434 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 150 0 0 {name=MAZSN L=0.35 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=ls431 lab=outn}
C {lab_pin.sym} 1280 150 0 0 {name=ls432 lab=p1eb}
C {lab_pin.sym} 1320 180 0 0 {name=ls433 lab=sumn}
C {lab_pin.sym} 1320 150 0 0 {name=ls434 lab=vdd}
T {as the p side} 1000 210 0 0 0.2 0.2 {}

T {shared} 2000 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -600 0 0 {name=MBSN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 0 {name=l501 lab=busp}
C {lab_pin.sym} 1980 -600 0 0 {name=l502 lab=p2}
C {lab_pin.sym} 2020 -570 0 0 {name=l503 lab=busn}
C {lab_pin.sym} 2020 -600 0 0 {name=l504 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -600 0 0 {name=MBSP L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 0 {name=l511 lab=busn}
C {lab_pin.sym} 2180 -600 0 0 {name=l512 lab=p2b}
C {lab_pin.sym} 2220 -570 0 0 {name=l513 lab=busp}
C {lab_pin.sym} 2220 -600 0 0 {name=l514 lab=vdd}
T {bus short in p2, a few hundred ohm against 3.2 pF per bus} 2000 -540 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=MINVN[15:1] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l521 lab=selb[15:1]}
C {lab_pin.sym} 1980 -400 0 0 {name=l522 lab=sel[15:1]}
C {lab_pin.sym} 2020 -370 0 0 {name=l523 lab=vss}
C {lab_pin.sym} 2020 -400 0 0 {name=l524 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MINVP[15:1] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 0 {name=l531 lab=vdd}
C {lab_pin.sym} 2180 -400 0 0 {name=l532 lab=sel[15:1]}
C {lab_pin.sym} 2220 -370 0 0 {name=l533 lab=selb[15:1]}
C {lab_pin.sym} 2220 -400 0 0 {name=l534 lab=vdd}
T {minimum inverters for the select complements, static} 2000 -340 0 0 0.2 0.2 {}
