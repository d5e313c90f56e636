v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror bias from the bench current} -380 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 -390 0 0 {name=p4 lab=ibn}
C {opin.sym} -400 -360 0 0 {name=p5 lab=ibcas}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l101 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l104 lab=vss}
T {reference diode, the 10 uA unit of every nmos mirror} 40 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=2 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l201 lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l202 lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l204 lab=vss}
T {1 : 1 copy into the pmos diode} 440 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=M3 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 380 -250 0 0 {name=l302 lab=pb}
C {lab_pin.sym} 420 -220 0 0 {name=l303 lab=pb}
C {lab_pin.sym} 420 -250 0 0 {name=l304 lab=vdd}
T {pmos diode, leaves 0.35 v for M2 at ss_cold} 440 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=M4 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 780 -250 0 0 {name=l402 lab=pb}
C {lab_pin.sym} 820 -220 0 0 {name=l403 lab=ibcas}
C {lab_pin.sym} 820 -250 0 0 {name=l404 lab=vdd}
T {10 uA into the cascode gate diode} 840 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=2 W=1.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l501 lab=ibcas}
C {lab_pin.sym} 780 0 0 0 {name=l502 lab=ibcas}
C {lab_pin.sym} 820 30 0 0 {name=l503 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l504 lab=vss}
T {narrow diode sets about 0.2 v across the ota sinks} 840 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=M6 L=1 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l601 lab=vdd}
C {lab_pin.sym} 1180 -250 0 0 {name=l602 lab=pb}
C {lab_pin.sym} 1220 -220 0 0 {name=l603 lab=ibn}
C {lab_pin.sym} 1220 -250 0 0 {name=l604 lab=vdd}
T {10 uA into the ibn diode} 1240 -270 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M7 L=2 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l701 lab=ibn}
C {lab_pin.sym} 1180 0 0 0 {name=l702 lab=ibn}
C {lab_pin.sym} 1220 30 0 0 {name=l703 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l704 lab=vss}
T {ibn diode, same unit as M1} 1240 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -100 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 0 {name=l801 lab=ibn}
C {lab_pin.sym} 1600 -70 0 0 {name=l802 lab=vss}
T {decap, takes the cmfb refresh charge} 1620 -120 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -130 0 0 {name=l901 lab=ibcas}
C {lab_pin.sym} 1800 -70 0 0 {name=l902 lab=vss}
T {decap} 1820 -120 0 0 0.2 0.2 {}

T {wire loads} 1600 -560 0 0 0.3 0.3 {}
C {capa.sym} 1600 -450 0 0 {name=C3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -480 0 0 {name=lc301 lab=ibn}
C {lab_pin.sym} 1600 -420 0 0 {name=lc302 lab=vss}
C {capa.sym} 1700 -450 0 0 {name=C4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -480 0 0 {name=lc401 lab=ibcas}
C {lab_pin.sym} 1700 -420 0 0 {name=lc402 lab=vss}
C {capa.sym} 1800 -450 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -480 0 0 {name=lc501 lab=pb}
C {lab_pin.sym} 1800 -420 0 0 {name=lc502 lab=vss}
C {capa.sym} 1900 -450 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -480 0 0 {name=lc601 lab=ibias}
C {lab_pin.sym} 1900 -420 0 0 {name=lc602 lab=vss}
