v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -570 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 -510 0 0 {name=p3 lab=fw}
C {ipin.sym} -1400 -480 0 0 {name=p4 lab=strobe}
C {opin.sym} -1400 -450 0 0 {name=p5 lab=strobe_neg}
C {ipin.sym} -1400 -420 0 0 {name=p6 lab=aboveb_pos}
C {ipin.sym} -1400 -390 0 0 {name=p7 lab=belowb_pos}
C {ipin.sym} -1400 -360 0 0 {name=p8 lab=aboveb_neg}
C {ipin.sym} -1400 -330 0 0 {name=p9 lab=belowb_neg}
C {opin.sym} -1400 -300 0 0 {name=p10 lab=trip}
T {strobe copies} -1000 -640 0 0 0.3 0.3 {}
T {strobed lags strobe by two gate delays, so fw_eff has settled before strobe_neg can rise} -1000 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -500 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -1020 -500 0 0 {name=l2 lab=strobe}
C {lab_pin.sym} -980 -470 0 1 {name=l3 lab=strobeb}
C {lab_pin.sym} -980 -500 0 1 {name=l4 lab=vdd}
T {twice the nmos, one gate load} -1040 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -350 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -380 0 1 {name=l5 lab=strobeb}
C {lab_pin.sym} -1020 -350 0 0 {name=l6 lab=strobe}
C {lab_pin.sym} -980 -320 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -980 -350 0 1 {name=l8 lab=vss}
T {minimum} -1040 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -850 -500 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -830 -530 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -870 -500 0 0 {name=l10 lab=strobeb}
C {lab_pin.sym} -830 -470 0 1 {name=l11 lab=strobed}
C {lab_pin.sym} -830 -500 0 1 {name=l12 lab=vdd}
T {twice the nmos, one gate load} -890 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -850 -350 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -830 -380 0 1 {name=l13 lab=strobed}
C {lab_pin.sym} -870 -350 0 0 {name=l14 lab=strobeb}
C {lab_pin.sym} -830 -320 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -830 -350 0 1 {name=l16 lab=vss}
T {minimum} -890 -300 0 0 0.15 0.15 {}
T {fw latch, transparent while strobe is low} -650 -640 0 0 0.3 0.3 {}
T {fw takes effect at the next strobe whenever it changes. the feedback is a transmission gate,
which leaves no floating stack node} -650 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -650 -500 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -630 -530 0 1 {name=l17 lab=x}
C {lab_pin.sym} -670 -500 0 0 {name=l18 lab=strobeb}
C {lab_pin.sym} -630 -470 0 1 {name=l19 lab=fw}
C {lab_pin.sym} -630 -500 0 1 {name=l20 lab=vss}
T {minimum, fw is buffered} -690 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -500 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -530 0 1 {name=l21 lab=fw}
C {lab_pin.sym} -520 -500 0 0 {name=l22 lab=strobe}
C {lab_pin.sym} -480 -470 0 1 {name=l23 lab=x}
C {lab_pin.sym} -480 -500 0 1 {name=l24 lab=vdd}
T {minimum, fw is buffered} -540 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 -500 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 -530 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -370 -500 0 0 {name=l26 lab=x}
C {lab_pin.sym} -330 -470 0 1 {name=l27 lab=xb}
C {lab_pin.sym} -330 -500 0 1 {name=l28 lab=vdd}
T {twice the nmos} -390 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 -350 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 -380 0 1 {name=l29 lab=xb}
C {lab_pin.sym} -370 -350 0 0 {name=l30 lab=x}
C {lab_pin.sym} -330 -320 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -330 -350 0 1 {name=l32 lab=vss}
T {minimum} -390 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -530 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -220 -500 0 0 {name=l34 lab=xb}
C {lab_pin.sym} -180 -470 0 1 {name=l35 lab=fw_eff}
C {lab_pin.sym} -180 -500 0 1 {name=l36 lab=vdd}
T {twice the nmos, three gate loads} -240 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -350 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -380 0 1 {name=l37 lab=fw_eff}
C {lab_pin.sym} -220 -350 0 0 {name=l38 lab=xb}
C {lab_pin.sym} -180 -320 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -180 -350 0 1 {name=l40 lab=vss}
T {minimum} -240 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -50 -500 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 -530 0 1 {name=l41 lab=x}
C {lab_pin.sym} -70 -500 0 0 {name=l42 lab=strobe}
C {lab_pin.sym} -30 -470 0 1 {name=l43 lab=fw_eff}
C {lab_pin.sym} -30 -500 0 1 {name=l44 lab=vss}
T {minimum, holds x only} -90 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=l45 lab=fw_eff}
C {lab_pin.sym} 80 -500 0 0 {name=l46 lab=strobeb}
C {lab_pin.sym} 120 -470 0 1 {name=l47 lab=x}
C {lab_pin.sym} 120 -500 0 1 {name=l48 lab=vdd}
T {minimum, holds x only} 60 -450 0 0 0.15 0.15 {}
T {strobe of the negative comparator} 300 -640 0 0 0.3 0.3 {}
T {strobe itself is a third input so that strobe_neg falls with strobe. with only the delayed copy,
an fw change held over p1 reaches fw_eff as strobe falls and can pulse strobe_neg} 300 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 280 -500 0 0 {name=l50 lab=strobe}
C {lab_pin.sym} 320 -470 0 1 {name=l51 lab=snb}
C {lab_pin.sym} 320 -500 0 1 {name=l52 lab=vdd}
T {minimum, one gate load} 260 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -500 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -530 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 430 -500 0 0 {name=l54 lab=strobed}
C {lab_pin.sym} 470 -470 0 1 {name=l55 lab=snb}
C {lab_pin.sym} 470 -500 0 1 {name=l56 lab=vdd}
T {minimum, one gate load} 410 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 580 -500 0 0 {name=l58 lab=fw_eff}
C {lab_pin.sym} 620 -470 0 1 {name=l59 lab=snb}
C {lab_pin.sym} 620 -500 0 1 {name=l60 lab=vdd}
T {minimum, one gate load} 560 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -350 0 0 {name=M16 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -380 0 1 {name=l61 lab=snb}
C {lab_pin.sym} 280 -350 0 0 {name=l62 lab=strobed}
C {lab_pin.sym} 320 -320 0 1 {name=l63 lab=sn1}
C {lab_pin.sym} 320 -350 0 1 {name=l64 lab=vss}
T {three in series} 260 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -350 0 0 {name=M17 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -380 0 1 {name=l65 lab=sn1}
C {lab_pin.sym} 430 -350 0 0 {name=l66 lab=fw_eff}
C {lab_pin.sym} 470 -320 0 1 {name=l67 lab=sn2}
C {lab_pin.sym} 470 -350 0 1 {name=l68 lab=vss}
T {three in series} 410 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -350 0 0 {name=M18 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l69 lab=sn2}
C {lab_pin.sym} 580 -350 0 0 {name=l70 lab=strobe}
C {lab_pin.sym} 620 -320 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 620 -350 0 1 {name=l72 lab=vss}
T {three in series, first to switch, at the rail} 560 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -500 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -530 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 730 -500 0 0 {name=l74 lab=snb}
C {lab_pin.sym} 770 -470 0 1 {name=l75 lab=strobe_neg}
C {lab_pin.sym} 770 -500 0 1 {name=l76 lab=vdd}
T {as the kit's inv_1 that drives strobe} 710 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -350 0 0 {name=M20 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -380 0 1 {name=l77 lab=strobe_neg}
C {lab_pin.sym} 730 -350 0 0 {name=l78 lab=snb}
C {lab_pin.sym} 770 -320 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 770 -350 0 1 {name=l80 lab=vss}
T {as the kit's inv_1 that drives strobe} 710 -300 0 0 0.15 0.15 {}
T {set and reset} -1000 -200 0 0 0.3 0.3 {}
T {any enabled comparator that decides above sets trip. reset needs a decision below from the positive
comparator, and from the negative one while fw_eff is high. a comparator that is not strobed keeps both
rails high} -1000 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -50 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -80 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -1020 -50 0 0 {name=l82 lab=aboveb_pos}
C {lab_pin.sym} -980 -20 0 1 {name=l83 lab=set}
C {lab_pin.sym} -980 -50 0 1 {name=l84 lab=vdd}
T {rising edge sets the latch} -1040 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -850 -50 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -830 -80 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -870 -50 0 0 {name=l86 lab=aboveb_neg}
C {lab_pin.sym} -830 -20 0 1 {name=l87 lab=set}
C {lab_pin.sym} -830 -50 0 1 {name=l88 lab=vdd}
T {rising edge sets the latch} -890 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 100 0 0 {name=M23 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 70 0 1 {name=l89 lab=set}
C {lab_pin.sym} -1020 100 0 0 {name=l90 lab=aboveb_pos}
C {lab_pin.sym} -980 130 0 1 {name=l91 lab=setm}
C {lab_pin.sym} -980 100 0 1 {name=l92 lab=vss}
T {two in series} -1040 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -850 100 0 0 {name=M24 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -830 70 0 1 {name=l93 lab=setm}
C {lab_pin.sym} -870 100 0 0 {name=l94 lab=aboveb_neg}
C {lab_pin.sym} -830 130 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -830 100 0 1 {name=l96 lab=vss}
T {two in series} -890 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -650 -50 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -630 -80 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -670 -50 0 0 {name=l98 lab=belowb_pos}
C {lab_pin.sym} -630 -20 0 1 {name=l99 lab=resm}
C {lab_pin.sym} -630 -50 0 1 {name=l100 lab=vdd}
T {two in series, rising edge resets the latch} -690 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -50 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -80 0 1 {name=l101 lab=resm}
C {lab_pin.sym} -520 -50 0 0 {name=l102 lab=belowb_neg}
C {lab_pin.sym} -480 -20 0 1 {name=l103 lab=reset}
C {lab_pin.sym} -480 -50 0 1 {name=l104 lab=vdd}
T {two in series, rising edge resets the latch} -540 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 -50 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 -80 0 1 {name=l105 lab=resm}
C {lab_pin.sym} -370 -50 0 0 {name=l106 lab=fw_eff}
C {lab_pin.sym} -330 -20 0 1 {name=l107 lab=reset}
C {lab_pin.sym} -330 -50 0 1 {name=l108 lab=vdd}
T {two in series} -390 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -650 100 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -630 70 0 1 {name=l109 lab=reset}
C {lab_pin.sym} -670 100 0 0 {name=l110 lab=belowb_pos}
C {lab_pin.sym} -630 130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} -630 100 0 1 {name=l112 lab=vss}
T {minimum, single} -690 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 100 0 0 {name=M29 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 70 0 1 {name=l113 lab=reset}
C {lab_pin.sym} -520 100 0 0 {name=l114 lab=belowb_neg}
C {lab_pin.sym} -480 130 0 1 {name=l115 lab=resn}
C {lab_pin.sym} -480 100 0 1 {name=l116 lab=vss}
T {two in series} -540 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 100 0 0 {name=M30 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -330 70 0 1 {name=l117 lab=resn}
C {lab_pin.sym} -370 100 0 0 {name=l118 lab=fw_eff}
C {lab_pin.sym} -330 130 0 1 {name=l119 lab=vss}
C {lab_pin.sym} -330 100 0 1 {name=l120 lab=vss}
T {two in series} -390 150 0 0 0.15 0.15 {}
T {trip latch} -150 -200 0 0 0.3 0.3 {}
T {nor latch, set and reset are never high together because a comparator decides one way. trip is
buffered from q so that the pin's load stays off the latch, and reads 0 if both were ever high} -150 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 -50 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 -80 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -170 -50 0 0 {name=l122 lab=reset}
C {lab_pin.sym} -130 -20 0 1 {name=l123 lab=qm}
C {lab_pin.sym} -130 -50 0 1 {name=l124 lab=vdd}
T {two in series} -190 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l125 lab=qm}
C {lab_pin.sym} -20 -50 0 0 {name=l126 lab=qb}
C {lab_pin.sym} 20 -20 0 1 {name=l127 lab=q}
C {lab_pin.sym} 20 -50 0 1 {name=l128 lab=vdd}
T {two in series} -40 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 100 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -130 70 0 1 {name=l129 lab=q}
C {lab_pin.sym} -170 100 0 0 {name=l130 lab=reset}
C {lab_pin.sym} -130 130 0 1 {name=l131 lab=vss}
C {lab_pin.sym} -130 100 0 1 {name=l132 lab=vss}
T {minimum} -190 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l133 lab=q}
C {lab_pin.sym} -20 100 0 0 {name=l134 lab=qb}
C {lab_pin.sym} 20 130 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l136 lab=vss}
T {minimum} -40 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -50 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -80 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 130 -50 0 0 {name=l138 lab=set}
C {lab_pin.sym} 170 -20 0 1 {name=l139 lab=qbm}
C {lab_pin.sym} 170 -50 0 1 {name=l140 lab=vdd}
T {two in series} 110 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -50 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l141 lab=qbm}
C {lab_pin.sym} 280 -50 0 0 {name=l142 lab=q}
C {lab_pin.sym} 320 -20 0 1 {name=l143 lab=qb}
C {lab_pin.sym} 320 -50 0 1 {name=l144 lab=vdd}
T {two in series} 260 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l145 lab=qb}
C {lab_pin.sym} 130 100 0 0 {name=l146 lab=set}
C {lab_pin.sym} 170 130 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 170 100 0 1 {name=l148 lab=vss}
T {minimum} 110 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l149 lab=qb}
C {lab_pin.sym} 280 100 0 0 {name=l150 lab=q}
C {lab_pin.sym} 320 130 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l152 lab=vss}
T {minimum} 260 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -50 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -80 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 430 -50 0 0 {name=l154 lab=q}
C {lab_pin.sym} 470 -20 0 1 {name=l155 lab=tripb}
C {lab_pin.sym} 470 -50 0 1 {name=l156 lab=vdd}
T {twice the nmos, one gate load} 410 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=l157 lab=tripb}
C {lab_pin.sym} 430 100 0 0 {name=l158 lab=q}
C {lab_pin.sym} 470 130 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 470 100 0 1 {name=l160 lab=vss}
T {minimum} 410 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -50 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 580 -50 0 0 {name=l162 lab=tripb}
C {lab_pin.sym} 620 -20 0 1 {name=l163 lab=trip}
C {lab_pin.sym} 620 -50 0 1 {name=l164 lab=vdd}
T {as the kit's inv_1, drives the pin} 560 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M42 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l165 lab=trip}
C {lab_pin.sym} 580 100 0 0 {name=l166 lab=tripb}
C {lab_pin.sym} 620 130 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l168 lab=vss}
T {as the kit's inv_1, drives the pin} 560 150 0 0 0.15 0.15 {}
T {latch node capacitance} 850 -200 0 0 0.3 0.3 {}
T {each latch carries about 20 fF on both of its nodes. ngspice judges a step by the charge it moves,
and a jump of a few-femtofarad node stays under its 10 fC floor, so at ss_cold a newton iterate
that fell into the other state of the trip latch was accepted with set and reset both low.
with these capacitors any such jump moves over 30 fC and the step is rejected} 850 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -50 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 -80 0 0 {name=l169 lab=q}
C {lab_pin.sym} 850 -20 0 0 {name=l170 lab=vss}
T {20 fF, see above} 810 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -50 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -80 0 0 {name=l171 lab=qb}
C {lab_pin.sym} 1000 -20 0 0 {name=l172 lab=vss}
T {20 fF, see above} 960 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -50 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 -80 0 0 {name=l173 lab=xb}
C {lab_pin.sym} 1150 -20 0 0 {name=l174 lab=vss}
T {20 fF, see above} 1110 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -50 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -80 0 0 {name=l175 lab=fw_eff}
C {lab_pin.sym} 1300 -20 0 0 {name=l176 lab=vss}
T {20 fF, see above} 1260 0 0 0 0.15 0.15 {}
T {stack node capacitance} 1150 150 0 0 0.3 0.3 {}
T {the node inside each pmos stack floats when both of its devices are off, and the gate edge of the
rail device then kicked it 0.11 to 0.14 v above vdd at ff_hot. about 9 fF holds it inside 2.08 v} 1150 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 300 0 0 {name=C5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 270 0 0 {name=l177 lab=qm}
C {lab_pin.sym} 1150 330 0 0 {name=l178 lab=vss}
T {9 fF, see above} 1110 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=C6 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l179 lab=qbm}
C {lab_pin.sym} 1300 330 0 0 {name=l180 lab=vss}
T {9 fF, see above} 1260 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 300 0 0 {name=C7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 270 0 0 {name=l181 lab=resm}
C {lab_pin.sym} 1450 330 0 0 {name=l182 lab=vss}
T {9 fF, see above} 1410 350 0 0 0.15 0.15 {}
T {wire loads} -1000 300 0 0 0.3 0.3 {}
C {capa.sym} -1000 400 0 0 {name=CW1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1000 370 0 0 {name=l183 lab=strobeb}
C {lab_pin.sym} -1000 430 0 0 {name=l184 lab=vss}
C {capa.sym} -900 400 0 0 {name=CW2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -900 370 0 0 {name=l185 lab=strobed}
C {lab_pin.sym} -900 430 0 0 {name=l186 lab=vss}
C {capa.sym} -800 400 0 0 {name=CW3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -800 370 0 0 {name=l187 lab=x}
C {lab_pin.sym} -800 430 0 0 {name=l188 lab=vss}
C {capa.sym} -700 400 0 0 {name=CW4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -700 370 0 0 {name=l189 lab=xb}
C {lab_pin.sym} -700 430 0 0 {name=l190 lab=vss}
C {capa.sym} -600 400 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -600 370 0 0 {name=l191 lab=fw_eff}
C {lab_pin.sym} -600 430 0 0 {name=l192 lab=vss}
C {capa.sym} -500 400 0 0 {name=CW6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -500 370 0 0 {name=l193 lab=snb}
C {lab_pin.sym} -500 430 0 0 {name=l194 lab=vss}
C {capa.sym} -400 400 0 0 {name=CW7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 370 0 0 {name=l195 lab=sn1}
C {lab_pin.sym} -400 430 0 0 {name=l196 lab=vss}
C {capa.sym} -300 400 0 0 {name=CW8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 370 0 0 {name=l197 lab=sn2}
C {lab_pin.sym} -300 430 0 0 {name=l198 lab=vss}
C {capa.sym} -200 400 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 370 0 0 {name=l199 lab=strobe_neg}
C {lab_pin.sym} -200 430 0 0 {name=l200 lab=vss}
C {capa.sym} -100 400 0 0 {name=CW10 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 370 0 0 {name=l201 lab=set}
C {lab_pin.sym} -100 430 0 0 {name=l202 lab=vss}
C {capa.sym} 0 400 0 0 {name=CW11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 370 0 0 {name=l203 lab=setm}
C {lab_pin.sym} 0 430 0 0 {name=l204 lab=vss}
C {capa.sym} 100 400 0 0 {name=CW12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 370 0 0 {name=l205 lab=reset}
C {lab_pin.sym} 100 430 0 0 {name=l206 lab=vss}
C {capa.sym} 200 400 0 0 {name=CW13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 370 0 0 {name=l207 lab=resm}
C {lab_pin.sym} 200 430 0 0 {name=l208 lab=vss}
C {capa.sym} 300 400 0 0 {name=CW14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 370 0 0 {name=l209 lab=resn}
C {lab_pin.sym} 300 430 0 0 {name=l210 lab=vss}
C {capa.sym} 400 400 0 0 {name=CW15 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 370 0 0 {name=l211 lab=q}
C {lab_pin.sym} 400 430 0 0 {name=l212 lab=vss}
C {capa.sym} 500 400 0 0 {name=CW16 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 370 0 0 {name=l213 lab=qb}
C {lab_pin.sym} 500 430 0 0 {name=l214 lab=vss}
C {capa.sym} 600 400 0 0 {name=CW17 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 370 0 0 {name=l215 lab=qm}
C {lab_pin.sym} 600 430 0 0 {name=l216 lab=vss}
C {capa.sym} 700 400 0 0 {name=CW18 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 370 0 0 {name=l217 lab=qbm}
C {lab_pin.sym} 700 430 0 0 {name=l218 lab=vss}
C {capa.sym} 800 400 0 0 {name=CW19 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 370 0 0 {name=l219 lab=tripb}
C {lab_pin.sym} 800 430 0 0 {name=l220 lab=vss}
C {capa.sym} 900 400 0 0 {name=CW20 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 370 0 0 {name=l221 lab=trip}
C {lab_pin.sym} 900 430 0 0 {name=l222 lab=vss}
