v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -570 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 -510 0 0 {name=p3 lab=inp}
C {ipin.sym} -1400 -480 0 0 {name=p4 lab=inn}
C {ipin.sym} -1400 -450 0 0 {name=p5 lab=refp}
C {ipin.sym} -1400 -420 0 0 {name=p6 lab=refn}
C {ipin.sym} -1400 -390 0 0 {name=p7 lab=vcm}
C {ipin.sym} -1400 -360 0 0 {name=p8 lab=p2}
C {ipin.sym} -1400 -330 0 0 {name=p9 lab=p2b}
C {ipin.sym} -1400 -300 0 0 {name=p10 lab=p2e}
C {ipin.sym} -1400 -270 0 0 {name=p11 lab=p2eb}
C {ipin.sym} -1400 -240 0 0 {name=p12 lab=pth}
C {ipin.sym} -1400 -210 0 0 {name=p13 lab=pthb}
C {ipin.sym} -1400 -180 0 0 {name=p14 lab=strobe}
C {opin.sym} -1400 -150 0 0 {name=p15 lab=aboveb}
C {opin.sym} -1400 -120 0 0 {name=p16 lab=belowb}
T {bottom-plate sampling} -1000 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -500 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -530 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -1020 -500 0 0 {name=l2 lab=p2}
C {lab_pin.sym} -980 -470 0 1 {name=l3 lab=ap}
C {lab_pin.sym} -980 -500 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -850 -500 0 0 {name=M2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -830 -530 0 1 {name=l5 lab=ap}
C {lab_pin.sym} -870 -500 0 0 {name=l6 lab=p2b}
C {lab_pin.sym} -830 -470 0 1 {name=l7 lab=inp}
C {lab_pin.sym} -830 -500 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -350 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -980 -380 0 1 {name=l9 lab=refp}
C {lab_pin.sym} -1020 -350 0 0 {name=l10 lab=pth}
C {lab_pin.sym} -980 -320 0 1 {name=l11 lab=ap}
C {lab_pin.sym} -980 -350 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -850 -350 0 0 {name=M4 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -830 -380 0 1 {name=l13 lab=ap}
C {lab_pin.sym} -870 -350 0 0 {name=l14 lab=pthb}
C {lab_pin.sym} -830 -320 0 1 {name=l15 lab=refp}
C {lab_pin.sym} -830 -350 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -500 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -680 -530 0 1 {name=l17 lab=lp}
C {lab_pin.sym} -720 -500 0 0 {name=l18 lab=p2e}
C {lab_pin.sym} -680 -470 0 1 {name=l19 lab=vcm}
C {lab_pin.sym} -680 -500 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -550 -500 0 0 {name=M6 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -530 -530 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} -570 -500 0 0 {name=l22 lab=p2eb}
C {lab_pin.sym} -530 -470 0 1 {name=l23 lab=lp}
C {lab_pin.sym} -530 -500 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -300 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 -330 0 0 {name=l25 lab=lp}
C {lab_pin.sym} -700 -270 0 0 {name=l26 lab=ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} -550 -300 0 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} -550 -330 0 0 {name=l27 lab=lp}
C {lab_pin.sym} -550 -270 0 0 {name=l28 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -500 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -530 0 1 {name=l29 lab=inn}
C {lab_pin.sym} -320 -500 0 0 {name=l30 lab=p2}
C {lab_pin.sym} -280 -470 0 1 {name=l31 lab=an}
C {lab_pin.sym} -280 -500 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 -500 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -130 -530 0 1 {name=l33 lab=an}
C {lab_pin.sym} -170 -500 0 0 {name=l34 lab=p2b}
C {lab_pin.sym} -130 -470 0 1 {name=l35 lab=inn}
C {lab_pin.sym} -130 -500 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -350 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -380 0 1 {name=l37 lab=refn}
C {lab_pin.sym} -320 -350 0 0 {name=l38 lab=pth}
C {lab_pin.sym} -280 -320 0 1 {name=l39 lab=an}
C {lab_pin.sym} -280 -350 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 -350 0 0 {name=M10 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -130 -380 0 1 {name=l41 lab=an}
C {lab_pin.sym} -170 -350 0 0 {name=l42 lab=pthb}
C {lab_pin.sym} -130 -320 0 1 {name=l43 lab=refn}
C {lab_pin.sym} -130 -350 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -500 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l45 lab=ln}
C {lab_pin.sym} -20 -500 0 0 {name=l46 lab=p2e}
C {lab_pin.sym} 20 -470 0 1 {name=l47 lab=vcm}
C {lab_pin.sym} 20 -500 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -500 0 0 {name=M12 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -530 0 1 {name=l49 lab=vcm}
C {lab_pin.sym} 130 -500 0 0 {name=l50 lab=p2eb}
C {lab_pin.sym} 170 -470 0 1 {name=l51 lab=ln}
C {lab_pin.sym} 170 -500 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C3 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l53 lab=ln}
C {lab_pin.sym} 0 -270 0 0 {name=l54 lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -300 0 0 {name=C4 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 -330 0 0 {name=l55 lab=ln}
C {lab_pin.sym} 150 -270 0 0 {name=l56 lab=vcm}
T {the threshold switches' pmos is 3.6 times the nmos so that both sides settle alike with
vthp and vthn far apart. with equal devices the trip point moved with the threshold} -1000 -60 0 0 0.2 0.2 {}
T {the latch-side switch opens on p2e, before p2, so the sample is taken with a fixed charge.
c2 and c4 hold alpha near 0.6, which keeps lp and ln about 90 mv inside the rails at 1.62 v
with the outputs at the rails and a 0.8 v threshold} -1000 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 -100 0 0 {name=C5 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} -1000 -130 0 0 {name=l57 lab=refp}
C {lab_pin.sym} -1000 -70 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -850 -100 0 0 {name=C6 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} -850 -130 0 0 {name=l59 lab=refn}
C {lab_pin.sym} -850 -70 0 0 {name=l60 lab=vss}
T {strongarm} 0 -640 0 0 0.3 0.3 {}
T {dp and dn are not precharged: the strobe edge through a precharge gate drove them
about 0.1 v above vdd. the tail falls slowly, because a fast tail drew the pair's channel
charge through the unequal threshold switches and moved the trip point by 3 to 8 mv.
m38 shorts sp and sn while strobe is low. without it the high side, held at vdd by one
minimum precharge device, took the gate charge of m16 and m19 as the low side and its drain
node rose, and went 0.1 v above vdd} 0 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M13 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 280 100 0 0 {name=l62 lab=strobe}
C {lab_pin.sym} 320 130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M14 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l65 lab=dp}
C {lab_pin.sym} 180 0 0 0 {name=l66 lab=lp}
C {lab_pin.sym} 220 30 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M15 L=6 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l69 lab=dn}
C {lab_pin.sym} 380 0 0 0 {name=l70 lab=ln}
C {lab_pin.sym} 420 30 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M16 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l73 lab=sp}
C {lab_pin.sym} 180 -150 0 0 {name=l74 lab=sn}
C {lab_pin.sym} 220 -120 0 1 {name=l75 lab=dp}
C {lab_pin.sym} 220 -150 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M17 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l77 lab=sn}
C {lab_pin.sym} 380 -150 0 0 {name=l78 lab=sp}
C {lab_pin.sym} 420 -120 0 1 {name=l79 lab=dn}
C {lab_pin.sym} 420 -150 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M18 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l82 lab=sn}
C {lab_pin.sym} 220 -270 0 1 {name=l83 lab=sp}
C {lab_pin.sym} 220 -300 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M19 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l86 lab=sp}
C {lab_pin.sym} 420 -270 0 1 {name=l87 lab=sn}
C {lab_pin.sym} 420 -300 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -450 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -480 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 80 -450 0 0 {name=l90 lab=strobe}
C {lab_pin.sym} 120 -420 0 1 {name=l91 lab=sp}
C {lab_pin.sym} 120 -450 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -450 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -480 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 230 -450 0 0 {name=l94 lab=strobe}
C {lab_pin.sym} 270 -420 0 1 {name=l95 lab=sn}
C {lab_pin.sym} 270 -450 0 1 {name=l96 lab=vdd}
T {decision rails} 800 -640 0 0 0.3 0.3 {}
T {a rail falls only while its own side is low and the other still high, so the common
fall of sp and sn before they part never reaches the trip latch. the strobe input of each
nand holds both rails high while strobe is low, because the high side of the strongarm dips
as it precharges through dp or dn. the strobe device sits at the top of each stack: at the
bottom it left a floating node that kept the last decision and kicked sp or sn as the strobe
rose, 2.5 mv of hysteresis at the held output. the gates are drawn from devices rather than
kit cells, whose netlists have no junction areas and leave the series nodes free to swing
far outside the rails. setn, resetn and both rails carry 9 ff each: setn and resetn float once
strobe has fallen, and the later fall of snb or spb took them 0.14 v below vss, while the
falling strobe, fastest in xcmpn, took a low rail 0.1 v below vss} 800 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l97 lab=snb}
C {lab_pin.sym} 780 -400 0 0 {name=l98 lab=sn}
C {lab_pin.sym} 820 -370 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 820 -400 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -550 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -580 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 780 -550 0 0 {name=l102 lab=sn}
C {lab_pin.sym} 820 -520 0 1 {name=l103 lab=snb}
C {lab_pin.sym} 820 -550 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l105 lab=spb}
C {lab_pin.sym} 1280 -400 0 0 {name=l106 lab=sp}
C {lab_pin.sym} 1320 -370 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1320 -400 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -550 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -580 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1280 -550 0 0 {name=l110 lab=sp}
C {lab_pin.sym} 1320 -520 0 1 {name=l111 lab=spb}
C {lab_pin.sym} 1320 -550 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 780 -250 0 0 {name=l114 lab=snb}
C {lab_pin.sym} 820 -220 0 1 {name=l115 lab=aboveb}
C {lab_pin.sym} 820 -250 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 -250 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -280 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 900 -250 0 0 {name=l118 lab=sp}
C {lab_pin.sym} 940 -220 0 1 {name=l119 lab=aboveb}
C {lab_pin.sym} 940 -250 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M28 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l121 lab=setn}
C {lab_pin.sym} 780 -100 0 0 {name=l122 lab=snb}
C {lab_pin.sym} 820 -70 0 1 {name=l123 lab=setm}
C {lab_pin.sym} 820 -100 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=M29 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l125 lab=setm}
C {lab_pin.sym} 780 50 0 0 {name=l126 lab=sp}
C {lab_pin.sym} 820 80 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 820 50 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -250 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -280 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1030 -250 0 0 {name=l130 lab=spb}
C {lab_pin.sym} 1070 -220 0 1 {name=l131 lab=belowb}
C {lab_pin.sym} 1070 -250 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1170 -250 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1190 -280 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1150 -250 0 0 {name=l134 lab=sn}
C {lab_pin.sym} 1190 -220 0 1 {name=l135 lab=belowb}
C {lab_pin.sym} 1190 -250 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -100 0 0 {name=M34 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -130 0 1 {name=l137 lab=resetn}
C {lab_pin.sym} 1030 -100 0 0 {name=l138 lab=spb}
C {lab_pin.sym} 1070 -70 0 1 {name=l139 lab=resetm}
C {lab_pin.sym} 1070 -100 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 50 0 0 {name=M35 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 20 0 1 {name=l141 lab=resetm}
C {lab_pin.sym} 1030 50 0 0 {name=l142 lab=sn}
C {lab_pin.sym} 1070 80 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1070 50 0 1 {name=l144 lab=vss}
T {minimum, tracks the output through p2} -1060 -462 0 0 0.15 0.15 {}
T {minimum for the lvt pmos} -910 -462 0 0 0.15 0.15 {}
T {twice the first cut for the doubled plate} -1060 -312 0 0 0.15 0.15 {}
T {3.6 times the nmos, see below} -910 -312 0 0 0.15 0.15 {}
T {minimum, holds lp on vcm} -760 -462 0 0 0.15 0.15 {}
T {minimum for the lvt pmos} -610 -462 0 0 0.15 0.15 {}
T {as m1} -360 -462 0 0 0.15 0.15 {}
T {as m2} -210 -462 0 0 0.15 0.15 {}
T {as m3} -360 -312 0 0 0.15 0.15 {}
T {as m4} -210 -312 0 0 0.15 0.15 {}
T {as m5} -60 -462 0 0 0.15 0.15 {}
T {as m6} 90 -462 0 0 0.15 0.15 {}
T {long and narrow, a slow tail} 240 138 0 0 0.15 0.15 {}
T {48 um2 for 0.48 mv sigma, regular vt for its lower slope, on at vcm at ss_cold} 140 38 0 0 0.15 0.15 {}
T {as m14, own draw} 340 38 0 0 0.15 0.15 {}
T {4 um2, a sixth of the pair's offset after its gain} 140 -112 0 0 0.15 0.15 {}
T {as m16} 340 -112 0 0 0.15 0.15 {}
T {as m16, negligible after the pair's gain} 140 -262 0 0 0.15 0.15 {}
T {as m18} 340 -262 0 0 0.15 0.15 {}
T {minimum, precharge lasts about 5 us} 40 -412 0 0 0.15 0.15 {}
T {as m20} 190 -412 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -450 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -480 0 1 {name=l243 lab=sn}
C {lab_pin.sym} 380 -450 0 0 {name=l244 lab=strobe}
C {lab_pin.sym} 420 -420 0 1 {name=l245 lab=sp}
C {lab_pin.sym} 420 -450 0 1 {name=l246 lab=vdd}
T {minimum, equalizes sp and sn, see above} 340 -412 0 0 0.15 0.15 {}
T {minimum, one gate load} 740 -362 0 0 0.15 0.15 {}
T {minimum} 740 -512 0 0 0.15 0.15 {}
T {minimum, one gate load} 1240 -362 0 0 0.15 0.15 {}
T {minimum} 1240 -512 0 0 0.15 0.15 {}
T {nand pull-up} 740 -212 0 0 0.15 0.15 {}
T {as m26} 860 -212 0 0 0.15 0.15 {}
T {0.65 in a stack of three} 740 -62 0 0 0.15 0.15 {}
T {as m28} 740 88 0 0 0.15 0.15 {}
T {as m26} 990 -212 0 0 0.15 0.15 {}
T {as m26} 1110 -212 0 0 0.15 0.15 {}
T {as m28} 990 -62 0 0 0.15 0.15 {}
T {as m28} 990 88 0 0 0.15 0.15 {}
T {200 ff unit} -760 -262 0 0 0.15 0.15 {}
T {sets alpha, see below} -610 -262 0 0 0.15 0.15 {}
T {as c1} -60 -262 0 0 0.15 0.15 {}
T {as c2} 90 -262 0 0 0.15 0.15 {}
T {0.5 pf against the plate charge} -1060 -62 0 0 0.15 0.15 {}
T {as c5} -910 -62 0 0 0.15 0.15 {}
T {sampling units} -1000 150 0 0 0.3 0.3 {}
T {a second 200 ff unit on each side, a separate instance with a draw of its own} -1000 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 230 0 0 {name=C7 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 200 0 0 {name=l215 lab=lp}
C {lab_pin.sym} -700 260 0 0 {name=l216 lab=ap}
T {as c1} -760 268 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -550 230 0 0 {name=C8 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} -550 200 0 0 {name=l217 lab=ln}
C {lab_pin.sym} -550 260 0 0 {name=l218 lab=an}
T {as c3} -610 268 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 230 0 0 {name=C11 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 200 0 0 {name=l219 lab=ap}
C {lab_pin.sym} -400 260 0 0 {name=l220 lab=vss}
T {50 ff damps switch edges on a plate at a rail} -460 268 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 230 0 0 {name=C12 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} -250 200 0 0 {name=l221 lab=an}
C {lab_pin.sym} -250 260 0 0 {name=l222 lab=vss}
T {as c11} -310 268 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 230 0 0 {name=C9 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l223 lab=dp}
C {lab_pin.sym} 500 260 0 0 {name=l224 lab=vss}
T {50 ff holds dp below vdd, see above} 440 268 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 230 0 0 {name=C10 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 200 0 0 {name=l225 lab=dn}
C {lab_pin.sym} 600 260 0 0 {name=l226 lab=vss}
T {as c9} 560 268 0 0 0.15 0.15 {}
T {with a latch-side node near vdd the pair's channel charge, drawn partly from the floating
drain when the strobe fires, drove dp to 4.4 v. c9 and c10 hold it below vdd} 300 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M22 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l227 lab=aboveb}
C {lab_pin.sym} 780 200 0 0 {name=l228 lab=strobe}
C {lab_pin.sym} 820 230 0 1 {name=l229 lab=setn}
C {lab_pin.sym} 820 200 0 1 {name=l230 lab=vss}
T {as m28} 740 238 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 200 0 0 {name=M23 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 170 0 1 {name=l231 lab=belowb}
C {lab_pin.sym} 1030 200 0 0 {name=l232 lab=strobe}
C {lab_pin.sym} 1070 230 0 1 {name=l233 lab=resetn}
C {lab_pin.sym} 1070 200 0 1 {name=l234 lab=vss}
T {as m28} 990 238 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -250 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -280 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 660 -250 0 0 {name=l236 lab=strobe}
C {lab_pin.sym} 700 -220 0 1 {name=l237 lab=aboveb}
C {lab_pin.sym} 700 -250 0 1 {name=l238 lab=vdd}
T {as m26} 620 -212 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1280 -250 0 0 {name=l240 lab=strobe}
C {lab_pin.sym} 1320 -220 0 1 {name=l241 lab=belowb}
C {lab_pin.sym} 1320 -250 0 1 {name=l242 lab=vdd}
T {as m26} 1240 -212 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 230 0 0 {name=C13 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 200 0 0 {name=l247 lab=setn}
C {lab_pin.sym} 1200 260 0 0 {name=l248 lab=vss}
T {9 ff, see the rails note} 1140 268 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 230 0 0 {name=C14 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 200 0 0 {name=l249 lab=resetn}
C {lab_pin.sym} 1300 260 0 0 {name=l250 lab=vss}
T {as c13} 1240 268 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 230 0 0 {name=C15 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 200 0 0 {name=l251 lab=aboveb}
C {lab_pin.sym} 1400 260 0 0 {name=l252 lab=vss}
T {as c13} 1340 268 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 230 0 0 {name=C16 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 200 0 0 {name=l253 lab=belowb}
C {lab_pin.sym} 1500 260 0 0 {name=l254 lab=vss}
T {as c13} 1440 268 0 0 0.15 0.15 {}
T {wire loads} 0 300 0 0 0.3 0.3 {}
C {capa.sym} 0 400 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 370 0 0 {name=l177 lab=lp}
C {lab_pin.sym} 0 430 0 0 {name=l178 lab=vss}
C {capa.sym} 100 400 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 370 0 0 {name=l179 lab=ln}
C {lab_pin.sym} 100 430 0 0 {name=l180 lab=vss}
C {capa.sym} 200 400 0 0 {name=CW3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 370 0 0 {name=l181 lab=ap}
C {lab_pin.sym} 200 430 0 0 {name=l182 lab=vss}
C {capa.sym} 300 400 0 0 {name=CW4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 370 0 0 {name=l183 lab=an}
C {lab_pin.sym} 300 430 0 0 {name=l184 lab=vss}
C {capa.sym} 400 400 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 370 0 0 {name=l185 lab=tail}
C {lab_pin.sym} 400 430 0 0 {name=l186 lab=vss}
C {capa.sym} 500 400 0 0 {name=CW6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 370 0 0 {name=l187 lab=dp}
C {lab_pin.sym} 500 430 0 0 {name=l188 lab=vss}
C {capa.sym} 600 400 0 0 {name=CW7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 370 0 0 {name=l189 lab=dn}
C {lab_pin.sym} 600 430 0 0 {name=l190 lab=vss}
C {capa.sym} 700 400 0 0 {name=CW8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 370 0 0 {name=l191 lab=sp}
C {lab_pin.sym} 700 430 0 0 {name=l192 lab=vss}
C {capa.sym} 800 400 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 370 0 0 {name=l193 lab=sn}
C {lab_pin.sym} 800 430 0 0 {name=l194 lab=vss}
C {capa.sym} 900 400 0 0 {name=CW10 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 370 0 0 {name=l195 lab=snb}
C {lab_pin.sym} 900 430 0 0 {name=l196 lab=vss}
C {capa.sym} 1000 400 0 0 {name=CW11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 370 0 0 {name=l197 lab=spb}
C {lab_pin.sym} 1000 430 0 0 {name=l198 lab=vss}
C {capa.sym} 1100 400 0 0 {name=CW12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 370 0 0 {name=l199 lab=setm}
C {lab_pin.sym} 1100 430 0 0 {name=l200 lab=vss}
C {capa.sym} 1200 400 0 0 {name=CW13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 370 0 0 {name=l201 lab=resetm}
C {lab_pin.sym} 1200 430 0 0 {name=l202 lab=vss}
C {capa.sym} 1500 400 0 0 {name=CW16 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 370 0 0 {name=l207 lab=aboveb}
C {lab_pin.sym} 1500 430 0 0 {name=l208 lab=vss}
C {capa.sym} 1600 400 0 0 {name=CW17 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 370 0 0 {name=l209 lab=belowb}
C {lab_pin.sym} 1600 430 0 0 {name=l210 lab=vss}
C {capa.sym} 1300 400 0 0 {name=CW14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 370 0 0 {name=l203 lab=setn}
C {lab_pin.sym} 1300 430 0 0 {name=l204 lab=vss}
C {capa.sym} 1400 400 0 0 {name=CW15 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 370 0 0 {name=l205 lab=resetn}
C {lab_pin.sym} 1400 430 0 0 {name=l206 lab=vss}
