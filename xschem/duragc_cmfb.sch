v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switched-capacitor cmfb, sense caps to vcmfb, refresh caps charged to vcm - ibn in p2} -380 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 -330 0 0 {name=p6 lab=vcmfb}
C {ipin.sym} -400 -300 0 0 {name=p7 lab=ibn}
C {ipin.sym} -400 -270 0 0 {name=p8 lab=p1}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=p1b}
C {ipin.sym} -400 -210 0 0 {name=p10 lab=p2}
C {ipin.sym} -400 -180 0 0 {name=p11 lab=p2b}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l101 lab=vcmfb}
C {lab_pin.sym} 0 -370 0 0 {name=l102 lab=outp}
T {sense cap, 100 fF, light load on the output in hold} 20 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l201 lab=vcmfb}
C {lab_pin.sym} 300 -370 0 0 {name=l202 lab=outn}
T {matches C1} 320 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=C3 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l301 lab=ap}
C {lab_pin.sym} 600 -370 0 0 {name=l302 lab=bp}
T {refresh cap, 600 fF, six times the sense cap, so a cm error shrinks about sevenfold each period and the mismatch samples settle inside the warm-up} 620 -420 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -400 0 0 {name=C4 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l401 lab=an}
C {lab_pin.sym} 900 -370 0 0 {name=l402 lab=bn}
T {matches C3} 920 -420 0 0 0.2 0.2 {}

T {transfer switches, p1} 0 -260 0 0 0.25 0.25 {}
T {the output side of each refresh cap has a pmos switch alone, because an nmos with its gate at vdd sees more than vdd + 5 % when a full-swing input step in p1 drives the output below vss. the outputs in p1 and vcm in p2 sit at mid-rail, where the pmos conducts} 0 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -150 0 0 {name=M2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -180 0 0 {name=l601 lab=outp}
C {lab_pin.sym} 130 -150 0 0 {name=l602 lab=p1b}
C {lab_pin.sym} 170 -120 0 0 {name=l603 lab=bp}
C {lab_pin.sym} 170 -150 0 0 {name=l604 lab=vdd}
T {low vt, every switch sits near mid-rail, tens of kohm at ss_cold is ample for 200 fF} 0 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -150 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l701 lab=ap}
C {lab_pin.sym} 280 -150 0 0 {name=l702 lab=p1}
C {lab_pin.sym} 320 -120 0 0 {name=l703 lab=vcmfb}
C {lab_pin.sym} 320 -150 0 0 {name=l704 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -150 0 0 {name=M4 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -180 0 0 {name=l801 lab=vcmfb}
C {lab_pin.sym} 430 -150 0 0 {name=l802 lab=p1b}
C {lab_pin.sym} 470 -120 0 0 {name=l803 lab=ap}
C {lab_pin.sym} 470 -150 0 0 {name=l804 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -150 0 0 {name=M6 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -180 0 0 {name=l1001 lab=outn}
C {lab_pin.sym} 730 -150 0 0 {name=l1002 lab=p1b}
C {lab_pin.sym} 770 -120 0 0 {name=l1003 lab=bn}
C {lab_pin.sym} 770 -150 0 0 {name=l1004 lab=vdd}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -150 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l1101 lab=an}
C {lab_pin.sym} 880 -150 0 0 {name=l1102 lab=p1}
C {lab_pin.sym} 920 -120 0 0 {name=l1103 lab=vcmfb}
C {lab_pin.sym} 920 -150 0 0 {name=l1104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -150 0 0 {name=M8 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 -180 0 0 {name=l1201 lab=vcmfb}
C {lab_pin.sym} 1030 -150 0 0 {name=l1202 lab=p1b}
C {lab_pin.sym} 1070 -120 0 0 {name=l1203 lab=an}
C {lab_pin.sym} 1070 -150 0 0 {name=l1204 lab=vdd}

T {refresh switches, p2} 0 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 100 0 0 {name=M10 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 70 0 0 {name=l1401 lab=vcm}
C {lab_pin.sym} 130 100 0 0 {name=l1402 lab=p2b}
C {lab_pin.sym} 170 130 0 0 {name=l1403 lab=bp}
C {lab_pin.sym} 170 100 0 0 {name=l1404 lab=vdd}
T {same as the transfer switches, so injection cancels in the mean} 0 160 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l1501 lab=ap}
C {lab_pin.sym} 280 100 0 0 {name=l1502 lab=p2}
C {lab_pin.sym} 320 130 0 0 {name=l1503 lab=ibn}
C {lab_pin.sym} 320 100 0 0 {name=l1504 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 100 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 70 0 0 {name=l1601 lab=ibn}
C {lab_pin.sym} 430 100 0 0 {name=l1602 lab=p2b}
C {lab_pin.sym} 470 130 0 0 {name=l1603 lab=ap}
C {lab_pin.sym} 470 100 0 0 {name=l1604 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 100 0 0 {name=M14 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 70 0 0 {name=l1801 lab=vcm}
C {lab_pin.sym} 730 100 0 0 {name=l1802 lab=p2b}
C {lab_pin.sym} 770 130 0 0 {name=l1803 lab=bn}
C {lab_pin.sym} 770 100 0 0 {name=l1804 lab=vdd}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l1901 lab=an}
C {lab_pin.sym} 880 100 0 0 {name=l1902 lab=p2}
C {lab_pin.sym} 920 130 0 0 {name=l1903 lab=ibn}
C {lab_pin.sym} 920 100 0 0 {name=l1904 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 100 0 0 {name=M16 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 70 0 0 {name=l2001 lab=ibn}
C {lab_pin.sym} 1030 100 0 0 {name=l2002 lab=p2b}
C {lab_pin.sym} 1070 130 0 0 {name=l2003 lab=an}
C {lab_pin.sym} 1070 100 0 0 {name=l2004 lab=vdd}

T {wire loads} 1400 -560 0 0 0.3 0.3 {}
C {capa.sym} 1400 -450 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -480 0 0 {name=lc501 lab=vcmfb}
C {lab_pin.sym} 1400 -420 0 0 {name=lc502 lab=vss}
C {capa.sym} 1500 -450 0 0 {name=C6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -480 0 0 {name=lc601 lab=ap}
C {lab_pin.sym} 1500 -420 0 0 {name=lc602 lab=vss}
C {capa.sym} 1600 -450 0 0 {name=C7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -480 0 0 {name=lc701 lab=bp}
C {lab_pin.sym} 1600 -420 0 0 {name=lc702 lab=vss}
C {capa.sym} 1700 -450 0 0 {name=C8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -480 0 0 {name=lc801 lab=an}
C {lab_pin.sym} 1700 -420 0 0 {name=lc802 lab=vss}
C {capa.sym} 1800 -450 0 0 {name=C9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -480 0 0 {name=lc901 lab=bn}
C {lab_pin.sym} 1800 -420 0 0 {name=lc902 lab=vss}
