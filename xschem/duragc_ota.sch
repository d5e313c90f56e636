v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded cascode, nmos lvt input, wide-swing cascodes} -380 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -360 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -330 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=vcmfb}
C {ipin.sym} -400 -270 0 0 {name=p8 lab=ibn}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=ibcas}

C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M3 L=2 W=60 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l302 lab=vbp}
C {lab_pin.sym} 20 -370 0 0 {name=l303 lab=fp}
C {lab_pin.sym} 20 -400 0 0 {name=l304 lab=vdd}
T {25 uA source, vdsat 0.15 for the ss_cold top stack, l=2 for ro} 40 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M4 L=2 W=60 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l402 lab=vbp}
C {lab_pin.sym} 420 -370 0 0 {name=l403 lab=fn}
C {lab_pin.sym} 420 -400 0 0 {name=l404 lab=vdd}
T {matches M3} 440 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M5 L=1 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l501 lab=fp}
C {lab_pin.sym} -20 -250 0 0 {name=l502 lab=vbpc}
C {lab_pin.sym} 20 -220 0 0 {name=l503 lab=outp}
C {lab_pin.sym} 20 -250 0 0 {name=l504 lab=vdd}
T {10 uA cascode, weak inversion keeps vdsat near 0.08} 40 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=M6 L=1 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l601 lab=fn}
C {lab_pin.sym} 380 -250 0 0 {name=l602 lab=vbpc}
C {lab_pin.sym} 420 -220 0 0 {name=l603 lab=outn}
C {lab_pin.sym} 420 -250 0 0 {name=l604 lab=vdd}
T {matches M5} 440 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M7 L=2 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l701 lab=outp}
C {lab_pin.sym} -20 -100 0 0 {name=l702 lab=ibcas}
C {lab_pin.sym} 20 -70 0 0 {name=l703 lab=sp}
C {lab_pin.sym} 20 -100 0 0 {name=l704 lab=vss}
T {10 uA cascode, weak inversion, l=2 for gm ro near 350} 40 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M8 L=2 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l801 lab=outn}
C {lab_pin.sym} 380 -100 0 0 {name=l802 lab=ibcas}
C {lab_pin.sym} 420 -70 0 0 {name=l803 lab=sn}
C {lab_pin.sym} 420 -100 0 0 {name=l804 lab=vss}
T {matches M7} 440 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M9 L=2 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l901 lab=sp}
C {lab_pin.sym} -20 50 0 0 {name=l902 lab=vcmfb}
C {lab_pin.sym} 20 80 0 0 {name=l903 lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l904 lab=vss}
T {10 uA sink under cmfb, same unit as the ibn mirror} 40 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=M10 L=2 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 20 0 0 {name=l1001 lab=sn}
C {lab_pin.sym} 380 50 0 0 {name=l1002 lab=vcmfb}
C {lab_pin.sym} 420 80 0 0 {name=l1003 lab=vss}
C {lab_pin.sym} 420 50 0 0 {name=l1004 lab=vss}
T {matches M9} 440 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -250 0 0 {name=M1 L=0.5 W=48 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l101 lab=fn}
C {lab_pin.sym} 780 -250 0 0 {name=l102 lab=inp}
C {lab_pin.sym} 820 -220 0 0 {name=l103 lab=tail}
C {lab_pin.sym} 820 -250 0 0 {name=l104 lab=vss}
T {input pair, 15 uA in weak inversion for gm near 330 uS, lvt for tail headroom at ss_cold} 840 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -250 0 0 {name=M2 L=0.5 W=48 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l201 lab=fp}
C {lab_pin.sym} 1180 -250 0 0 {name=l202 lab=inn}
C {lab_pin.sym} 1220 -220 0 0 {name=l203 lab=tail}
C {lab_pin.sym} 1220 -250 0 0 {name=l204 lab=vss}
T {matches M1} 1240 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M0 L=2 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l001 lab=tail}
C {lab_pin.sym} 980 -100 0 0 {name=l002 lab=ibn}
C {lab_pin.sym} 1020 -70 0 0 {name=l003 lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l004 lab=vss}
T {30 uA tail, three ibn units} 1040 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=M11 L=2 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 20 0 0 {name=l1101 lab=vbp}
C {lab_pin.sym} 780 50 0 0 {name=l1102 lab=ibn}
C {lab_pin.sym} 820 80 0 0 {name=l1103 lab=vss}
C {lab_pin.sym} 820 50 0 0 {name=l1104 lab=vss}
T {10 uA into the source mirror} 840 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M12 L=2 W=24 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l1201 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l1202 lab=vbp}
C {lab_pin.sym} 820 -370 0 0 {name=l1203 lab=vbp}
C {lab_pin.sym} 820 -400 0 0 {name=l1204 lab=vdd}
T {source mirror diode, 1 : 2.5 to M3 and M4} 840 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 50 0 0 {name=M13 L=2 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 20 0 0 {name=l1301 lab=vbpc}
C {lab_pin.sym} 1180 50 0 0 {name=l1302 lab=ibn}
C {lab_pin.sym} 1220 80 0 0 {name=l1303 lab=vss}
C {lab_pin.sym} 1220 50 0 0 {name=l1304 lab=vss}
T {10 uA into the cascode gate diode} 1240 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M14 L=1 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l1401 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l1402 lab=vbpc}
C {lab_pin.sym} 1220 -370 0 0 {name=l1403 lab=vbpc}
C {lab_pin.sym} 1220 -400 0 0 {name=l1404 lab=vdd}
T {narrow diode puts fp about 0.2 v below vdd} 1240 -420 0 0 0.2 0.2 {}

T {wire loads} 1600 -560 0 0 0.3 0.3 {}
C {capa.sym} 1600 -450 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -480 0 0 {name=lc101 lab=outp}
C {lab_pin.sym} 1600 -420 0 0 {name=lc102 lab=vss}
C {capa.sym} 1700 -450 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -480 0 0 {name=lc201 lab=outn}
C {lab_pin.sym} 1700 -420 0 0 {name=lc202 lab=vss}
C {capa.sym} 1800 -450 0 0 {name=C3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -480 0 0 {name=lc301 lab=fp}
C {lab_pin.sym} 1800 -420 0 0 {name=lc302 lab=vss}
C {capa.sym} 1900 -450 0 0 {name=C4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -480 0 0 {name=lc401 lab=fn}
C {lab_pin.sym} 1900 -420 0 0 {name=lc402 lab=vss}
C {capa.sym} 1600 -300 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -330 0 0 {name=lc501 lab=sp}
C {lab_pin.sym} 1600 -270 0 0 {name=lc502 lab=vss}
C {capa.sym} 1700 -300 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -330 0 0 {name=lc601 lab=sn}
C {lab_pin.sym} 1700 -270 0 0 {name=lc602 lab=vss}
C {capa.sym} 1800 -300 0 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -330 0 0 {name=lc701 lab=tail}
C {lab_pin.sym} 1800 -270 0 0 {name=lc702 lab=vss}
C {capa.sym} 1900 -300 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -330 0 0 {name=lc801 lab=vbp}
C {lab_pin.sym} 1900 -270 0 0 {name=lc802 lab=vss}
C {capa.sym} 2000 -300 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -330 0 0 {name=lc901 lab=vbpc}
C {lab_pin.sym} 2000 -270 0 0 {name=lc902 lab=vss}
