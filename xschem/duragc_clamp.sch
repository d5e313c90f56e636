v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summing-node overload clamps} -380 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=sumn}
C {ipin.sym} -400 -360 0 0 {name=p5 lab=ibn}

T {replica biases} -380 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l101 lab=gcp}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=ibn}
C {lab_pin.sym} 20 30 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l104 lab=vss}
T {1.5 uA from the 10 uA ibn unit} 40 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=M2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} -20 -250 0 0 {name=l202 lab=gcp}
C {lab_pin.sym} 20 -220 0 0 {name=l203 lab=gcp}
C {lab_pin.sym} 20 -250 0 0 {name=l204 lab=vdd}
T {diode at the high clamps' gate, 1/272 of their w/l, so a clamp carries hundreds of uA near vdd} 40 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 380 -250 0 0 {name=l302 lab=gcp}
C {lab_pin.sym} 420 -220 0 0 {name=l303 lab=gcn}
C {lab_pin.sym} 420 -250 0 0 {name=l304 lab=vdd}
T {1 : 1 copy into the nmos replica} 440 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l401 lab=gcn}
C {lab_pin.sym} 380 0 0 0 {name=l402 lab=gcn}
C {lab_pin.sym} 420 30 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l404 lab=vss}
T {diode at the low clamps' gate, 1/318 of their w/l} 440 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -250 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=l501 lab=vdd}
C {lab_pin.sym} 700 -220 0 0 {name=l502 lab=gcp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l503 lab=gcn}
C {lab_pin.sym} 700 30 0 0 {name=l504 lab=vss}
T {hold the clamp gates against their own gate charge in a 2 mA pulse} 720 -20 0 0 0.2 0.2 {}

T {clamps, the summing node on the drain side with fewer fingers} 1000 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M5 L=0.15 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l601 lab=sump}
C {lab_pin.sym} 1080 0 0 0 {name=l602 lab=gcn}
C {lab_pin.sym} 1120 30 0 0 {name=l603 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l604 lab=vss}
T {about 1.7 mA with sump at vss, the step charge of 16 units in 4 ns} 1140 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M6 L=0.15 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l701 lab=sumn}
C {lab_pin.sym} 1480 0 0 0 {name=l702 lab=gcn}
C {lab_pin.sym} 1520 30 0 0 {name=l703 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l704 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -250 0 0 {name=M7 L=0.35 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 0 {name=l801 lab=vss}
C {lab_pin.sym} 1080 -250 0 0 {name=l802 lab=gcp}
C {lab_pin.sym} 1120 -220 0 0 {name=l803 lab=sump}
C {lab_pin.sym} 1120 -250 0 0 {name=l804 lab=vdd}
T {twice the nmos width for the weaker pmos, longer to cut its leakage} 1140 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -250 0 0 {name=M8 L=0.35 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -280 0 0 {name=l901 lab=vss}
C {lab_pin.sym} 1480 -250 0 0 {name=l902 lab=gcp}
C {lab_pin.sym} 1520 -220 0 0 {name=l903 lab=sumn}
C {lab_pin.sym} 1520 -250 0 0 {name=l904 lab=vdd}

T {wire loads} 1900 -300 0 0 0.3 0.3 {}
C {capa.sym} 1900 -200 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -230 0 0 {name=l1001 lab=gcn}
C {lab_pin.sym} 1900 -170 0 0 {name=l1002 lab=vss}
C {capa.sym} 2000 -200 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -230 0 0 {name=l1003 lab=gcp}
C {lab_pin.sym} 2000 -170 0 0 {name=l1004 lab=vss}
