v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -50 {lab=out}
N -20 0 -50 0 {lab=gate}
N 20 30 20 50 {lab=in}
N 20 0 50 0 {lab=vss}
N 220 -30 220 -50 {lab=in}
N 180 0 150 0 {lab=gate}
N 220 30 220 50 {lab=bottom}
N 220 0 250 0 {lab=vss}
N 420 -30 420 -50 {lab=connect}
N 380 0 350 0 {lab=cascode}
N 420 30 420 50 {lab=bottom}
N 420 0 450 0 {lab=vss}
N 620 -30 620 -50 {lab=connect}
N 580 0 550 0 {lab=gate}
N 620 30 620 50 {lab=bottom}
N 620 0 650 0 {lab=vss}
N 820 -30 820 -50 {lab=gate}
N 780 0 750 0 {lab=vdd}
N 820 30 820 50 {lab=cascode}
N 820 0 850 0 {lab=vss}
N 220 270 220 250 {lab=bottom}
N 180 300 150 300 {lab=hold}
N 220 330 220 350 {lab=vss}
N 220 300 250 300 {lab=vss}
N 820 270 820 250 {lab=cascode}
N 780 300 750 300 {lab=hold}
N 820 330 820 350 {lab=bottom}
N 820 300 850 300 {lab=vss}
N 20 -330 20 -350 {lab=vdd}
N -20 -300 -50 -300 {lab=gate}
N 20 -270 20 -250 {lab=top}
N 20 -300 50 -300 {lab=top}
N 220 -330 220 -350 {lab=top}
N 180 -300 150 -300 {lab=connect}
N 220 -270 220 -250 {lab=gate}
N 220 -300 250 -300 {lab=top}
N 420 -330 420 -350 {lab=vdd}
N 380 -300 350 -300 {lab=cascode}
N 420 -270 420 -250 {lab=connect}
N 420 -300 450 -300 {lab=vdd}
N 620 -330 620 -350 {lab=vdd}
N 580 -300 550 -300 {lab=hold}
N 620 -270 620 -250 {lab=cascode}
N 620 -300 650 -300 {lab=vdd}
N 1000 -330 1000 -350 {lab=top}
N 1000 -270 1000 -250 {lab=bottom}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=clkb}
T {clkb is kept as a port but no longer used} -360 -357 0 0 0.15 0.15 {}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=in}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -50 2 0 {name=l1 lab=out}
C {lab_pin.sym} -50 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 50 2 0 {name=l3 lab=in}
C {lab_pin.sym} 50 0 2 0 {name=l4 lab=vss}
T {main switch, lvt, w=8 for about 125 ohm at 0.92 vdd drive} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -50 2 0 {name=l5 lab=in}
C {lab_pin.sym} 150 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 220 50 2 0 {name=l7 lab=bottom}
C {lab_pin.sym} 250 0 2 0 {name=l8 lab=vss}
T {ties bottom plate to in. minimum, so that m2 wins at turn-off: a wider m5 held bottom, and
the gate with it, at in while m2 pulled, which dragged the input and bus down after the sample} 140 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -50 2 0 {name=l9 lab=connect}
C {lab_pin.sym} 350 0 0 0 {name=l10 lab=cascode}
C {lab_pin.sym} 420 50 2 0 {name=l11 lab=bottom}
C {lab_pin.sym} 450 0 2 0 {name=l12 lab=vss}
T {pulls connect to bottom to start the boost, small} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -50 2 0 {name=l13 lab=connect}
C {lab_pin.sym} 550 0 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 620 50 2 0 {name=l15 lab=bottom}
C {lab_pin.sym} 650 0 2 0 {name=l16 lab=vss}
T {keeps connect on bottom once gate is high, passes up to vdd} 540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -50 2 0 {name=l17 lab=gate}
C {lab_pin.sym} 750 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 820 50 2 0 {name=l19 lab=cascode}
C {lab_pin.sym} 850 0 2 0 {name=l20 lab=vss}
T {cascode at vdd, splits the boosted gate swing} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 250 2 0 {name=l21 lab=bottom}
C {lab_pin.sym} 150 300 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 220 350 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 250 300 2 0 {name=l24 lab=vss}
T {bottom plate reset, w=1 so the top plate falls slowly enough for m4 to keep gate with it} 140 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 250 2 0 {name=l25 lab=cascode}
C {lab_pin.sym} 750 300 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 820 350 2 0 {name=l27 lab=bottom}
C {lab_pin.sym} 850 300 2 0 {name=l28 lab=vss}
T {gate pull-down into bottom, so m9 never sees more than the cap voltage. as wide as m9, so the gate
falls with bottom} 740 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 2 0 {name=l29 lab=vdd}
C {lab_pin.sym} -50 -300 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 20 -250 2 0 {name=l31 lab=top}
C {lab_pin.sym} 50 -300 2 0 {name=l32 lab=top}
T {recharges c1 to vdd in the hold phase, long for low leakage} -60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -350 2 0 {name=l33 lab=top}
C {lab_pin.sym} 150 -300 0 0 {name=l34 lab=connect}
C {lab_pin.sym} 220 -250 2 0 {name=l35 lab=gate}
C {lab_pin.sym} 250 -300 2 0 {name=l36 lab=top}
T {puts c1 on the gate, w=2 for ns turn-on} 140 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -350 2 0 {name=l37 lab=vdd}
C {lab_pin.sym} 350 -300 0 0 {name=l38 lab=cascode}
C {lab_pin.sym} 420 -250 2 0 {name=l39 lab=connect}
C {lab_pin.sym} 450 -300 2 0 {name=l40 lab=vdd}
T {holds m4 off in the hold phase, minimum size} 340 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -350 2 0 {name=l41 lab=vdd}
C {lab_pin.sym} 550 -300 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 620 -250 2 0 {name=l43 lab=cascode}
C {lab_pin.sym} 650 -300 2 0 {name=l44 lab=vdd}
T {holds cascode at vdd while sampling, minimum size} 540 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -350 2 0 {name=l45 lab=top}
C {lab_pin.sym} 1000 -250 2 0 {name=l46 lab=bottom}
T {bootstrap cap, 250 ff gives about 92 % of vdd on the gate} 940 -200 0 0 0.2 0.2 {}
C {capa.sym} 1000 300 0 0 {name=C2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 270 0 0 {name=l47 lab=gate}
C {lab_pin.sym} 1000 330 0 0 {name=l48 lab=vss}
C {capa.sym} 1100 300 0 0 {name=C3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 270 0 0 {name=l49 lab=top}
C {lab_pin.sym} 1100 330 0 0 {name=l50 lab=vss}
C {capa.sym} 1200 300 0 0 {name=C4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 270 0 0 {name=l51 lab=bottom}
C {lab_pin.sym} 1200 330 0 0 {name=l52 lab=vss}
C {capa.sym} 1300 300 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 270 0 0 {name=l53 lab=connect}
C {lab_pin.sym} 1300 330 0 0 {name=l54 lab=vss}
C {capa.sym} 1400 300 0 0 {name=C6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 270 0 0 {name=l55 lab=cascode}
C {lab_pin.sym} 1400 330 0 0 {name=l56 lab=vss}
C {capa.sym} 1500 300 0 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 270 0 0 {name=l57 lab=out}
C {lab_pin.sym} 1500 330 0 0 {name=l58 lab=vss}
C {capa.sym} 1600 300 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 270 0 0 {name=l59 lab=hold}
C {lab_pin.sym} 1600 330 0 0 {name=l60 lab=vss}
T {wire loads} 1000 380 0 0 0.2 0.2 {}
N 1220 -330 1220 -350 {lab=vdd}
N 1180 -300 1150 -300 {lab=clk}
N 1220 -270 1220 -250 {lab=hold}
N 1220 -300 1250 -300 {lab=vdd}
N 1220 -30 1220 -50 {lab=hold}
N 1180 0 1150 0 {lab=clk}
N 1220 30 1220 50 {lab=vss}
N 1220 0 1250 0 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -350 2 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1150 -300 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 1220 -250 2 0 {name=l63 lab=hold}
C {lab_pin.sym} 1250 -300 2 0 {name=l64 lab=vdd}
T {hold is clk inverted from vdd, minimum size. passed from clkb while clk was low, hold
followed the overshoot of p1b as p1 rose, to 2.11 v at ff_hot} 1140 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -50 2 0 {name=l65 lab=hold}
C {lab_pin.sym} 1150 0 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 1220 50 2 0 {name=l67 lab=vss}
C {lab_pin.sym} 1250 0 2 0 {name=l68 lab=vss}
T {hold pull-down, minimum size} 1140 70 0 0 0.2 0.2 {}
