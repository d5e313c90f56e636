v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe drivers and source boost} -460 -80 0 0 0.3 0.3 {}
T {strongarm core} 80 -520 0 0 0.3 0.3 {}
T {nand sr latch} 900 -320 0 0 0.3 0.3 {}
T {reference decoupling} -460 200 0 0 0.3 0.3 {}
T {wire loads} -40 420 0 0 0.3 0.3 {}
T {the low-side inputs (vcm - vth/2) sit below the lvt threshold at ss_cold, so the
tail source ns is kicked to about -0.3 vdd through c1 while strobe_d is still low. ns, tail, p, q
and the losing output swing below vss during evaluation.} -460 620 0 0 0.2 0.2 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=refp}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=refn}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=strobe}
C {ipin.sym} -600 -190 0 0 {name=p10 lab=p2}
C {ipin.sym} -600 -160 0 0 {name=p11 lab=p2b}
C {opin.sym} -600 -130 0 0 {name=p8 lab=trip}
C {opin.sym} -600 -100 0 0 {name=p9 lab=tripb}
C {sky130_stdcells/inv_4.sym} -400 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 0 0 0 {name=l1 lab=strobe}
C {lab_pin.sym} -360 0 0 1 {name=l2 lab=strobe_n}
T {x4, drives the 0.3 pf boost cap in about 0.3 ns} -440 30 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} -400 100 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 100 0 0 {name=l3 lab=strobe_n}
C {lab_pin.sym} -360 100 0 1 {name=l4 lab=strobe_d}
T {tail enable follows the boost by one stage} -440 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 0 0 0 {name=C1 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l5 lab=ns}
C {lab_pin.sym} -200 30 0 0 {name=l6 lab=strobe_n}
T {boost cap 0.3 pf, bottom plate on the driven side} -260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 0 0 0 {name=C2 model=cap_mim_m3_1 W=18.5 L=18.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l7 lab=ns}
C {lab_pin.sym} -100 30 0 0 {name=l8 lab=vss}
T {0.7 pf, sets the kick to 0.3 vdd
and absorbs the latch charge} -160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=ns}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=strobe_n}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {reset clamp, long l limits
conduction once ns is negative} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 380 250 0 0 {name=l14 lab=strobe_d}
C {lab_pin.sym} 420 280 0 1 {name=l15 lab=ns}
C {lab_pin.sym} 420 250 0 1 {name=l16 lab=vss}
T {tail switch, wide so tail tracks ns} 440 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l17 lab=p}
C {lab_pin.sym} 80 100 0 0 {name=l18 lab=hp}
C {lab_pin.sym} 120 130 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 120 100 0 1 {name=l20 lab=vss}
T {lvt minimum width,
small kickback} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 100 0 0 {name=M2 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l21 lab=p}
C {lab_pin.sym} 230 100 0 0 {name=l22 lab=refn}
C {lab_pin.sym} 270 130 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 270 100 0 1 {name=l24 lab=vss}
T {low side at trip, 1.43x wider
to match the high side gm} 210 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=M3 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l25 lab=q}
C {lab_pin.sym} 480 100 0 0 {name=l26 lab=hn}
C {lab_pin.sym} 520 130 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 520 100 0 1 {name=l28 lab=vss}
T {low side at trip, 1.43x wider
to match the high side gm} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l29 lab=q}
C {lab_pin.sym} 680 100 0 0 {name=l30 lab=refp}
C {lab_pin.sym} 720 130 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 720 100 0 1 {name=l32 lab=vss}
T {lvt minimum width,
small kickback} 660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l33 lab=xm}
C {lab_pin.sym} 180 -100 0 0 {name=l34 lab=xp}
C {lab_pin.sym} 220 -70 0 1 {name=l35 lab=p}
C {lab_pin.sym} 220 -100 0 1 {name=l36 lab=vss}
T {latch nmos, 1 um for fast regeneration} 240 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l37 lab=xp}
C {lab_pin.sym} 580 -100 0 0 {name=l38 lab=xm}
C {lab_pin.sym} 620 -70 0 1 {name=l39 lab=q}
C {lab_pin.sym} 620 -100 0 1 {name=l40 lab=vss}
T {latch nmos, 1 um for fast regeneration} 640 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 180 -250 0 0 {name=l42 lab=xp}
C {lab_pin.sym} 220 -220 0 1 {name=l43 lab=xm}
C {lab_pin.sym} 220 -250 0 1 {name=l44 lab=vdd}
T {latch pmos, holds the winner at vdd} 240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 580 -250 0 0 {name=l46 lab=xm}
C {lab_pin.sym} 620 -220 0 1 {name=l47 lab=xp}
C {lab_pin.sym} 620 -250 0 1 {name=l48 lab=vdd}
T {latch pmos, holds the winner at vdd} 640 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 80 -400 0 0 {name=l50 lab=strobe_d}
C {lab_pin.sym} 120 -370 0 1 {name=l51 lab=xm}
C {lab_pin.sym} 120 -400 0 1 {name=l52 lab=vdd}
T {precharge, minimum size} 60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l54 lab=strobe_d}
C {lab_pin.sym} 320 -370 0 1 {name=l55 lab=xp}
C {lab_pin.sym} 320 -400 0 1 {name=l56 lab=vdd}
T {precharge, minimum size} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l58 lab=strobe_d}
C {lab_pin.sym} 520 -370 0 1 {name=l59 lab=p}
C {lab_pin.sym} 520 -400 0 1 {name=l60 lab=vdd}
T {precharge, minimum size} 460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l62 lab=strobe_d}
C {lab_pin.sym} 720 -370 0 1 {name=l63 lab=q}
C {lab_pin.sym} 720 -400 0 1 {name=l64 lab=vdd}
T {precharge, minimum size} 660 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1000 -200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 -220 0 0 {name=l65 lab=tripb}
C {lab_pin.sym} 940 -180 0 0 {name=l66 lab=xm}
C {lab_pin.sym} 1060 -200 0 1 {name=l67 lab=trip}
T {strongarm output on b, the bottom nmos,
whose load does not depend on the held state} 900 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1000 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 940 -20 0 0 {name=l68 lab=trip}
C {lab_pin.sym} 940 20 0 0 {name=l69 lab=xp}
C {lab_pin.sym} 1060 0 0 1 {name=l70 lab=tripb}
T {mirror of x3} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 300 0 0 {name=C3 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 270 0 0 {name=l71 lab=refp}
C {lab_pin.sym} -400 330 0 0 {name=l72 lab=vss}
T {0.5 pf, holds refp
against kickback} -380 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 300 0 0 {name=C4 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 270 0 0 {name=l73 lab=refn}
C {lab_pin.sym} -200 330 0 0 {name=l74 lab=vss}
T {0.5 pf, holds refn
against kickback} -180 340 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=C5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 470 0 0 {name=l75 lab=strobe_n}
C {lab_pin.sym} 0 530 0 0 {name=l76 lab=vss}
C {capa.sym} 100 500 0 0 {name=C6 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 470 0 0 {name=l77 lab=strobe_d}
C {lab_pin.sym} 100 530 0 0 {name=l78 lab=vss}
C {capa.sym} 200 500 0 0 {name=C7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 470 0 0 {name=l79 lab=ns}
C {lab_pin.sym} 200 530 0 0 {name=l80 lab=vss}
C {capa.sym} 300 500 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 470 0 0 {name=l81 lab=tail}
C {lab_pin.sym} 300 530 0 0 {name=l82 lab=vss}
C {capa.sym} 400 500 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 470 0 0 {name=l83 lab=p}
C {lab_pin.sym} 400 530 0 0 {name=l84 lab=vss}
C {capa.sym} 500 500 0 0 {name=C10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 470 0 0 {name=l85 lab=q}
C {lab_pin.sym} 500 530 0 0 {name=l86 lab=vss}
C {capa.sym} 600 500 0 0 {name=C11 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 470 0 0 {name=l87 lab=xm}
C {lab_pin.sym} 600 530 0 0 {name=l88 lab=vss}
C {capa.sym} 700 500 0 0 {name=C12 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 470 0 0 {name=l89 lab=xp}
C {lab_pin.sym} 700 530 0 0 {name=l90 lab=vss}
C {capa.sym} 800 500 0 0 {name=C13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 470 0 0 {name=l91 lab=trip}
C {lab_pin.sym} 800 530 0 0 {name=l92 lab=vss}
C {capa.sym} 900 500 0 0 {name=C14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 470 0 0 {name=l93 lab=tripb}
C {lab_pin.sym} 900 530 0 0 {name=l94 lab=vss}

T {input track and hold. the opamp runs open loop once p2 ends, and switch charge on its
floating summing nodes moves the output by tens of mv, so the comparator decides on
the output stored at the end of p2} -1400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1400 -400 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1380 -430 0 0 {name=l2101 lab=inp}
C {lab_pin.sym} -1420 -400 0 0 {name=l2102 lab=p2}
C {lab_pin.sym} -1380 -370 0 0 {name=l2103 lab=hp}
C {lab_pin.sym} -1380 -400 0 0 {name=l2104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1250 -400 0 0 {name=M22 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1230 -430 0 0 {name=l2201 lab=hp}
C {lab_pin.sym} -1270 -400 0 0 {name=l2202 lab=p2b}
C {lab_pin.sym} -1230 -370 0 0 {name=l2203 lab=inp}
C {lab_pin.sym} -1230 -400 0 0 {name=l2204 lab=vdd}
T {track gate, low vt for the mid-rail output, small for little injection} -1400 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 -400 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1080 -430 0 0 {name=l2301 lab=inn}
C {lab_pin.sym} -1120 -400 0 0 {name=l2302 lab=p2}
C {lab_pin.sym} -1080 -370 0 0 {name=l2303 lab=hn}
C {lab_pin.sym} -1080 -400 0 0 {name=l2304 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -950 -400 0 0 {name=M24 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -930 -430 0 0 {name=l2401 lab=hn}
C {lab_pin.sym} -970 -400 0 0 {name=l2402 lab=p2b}
C {lab_pin.sym} -930 -370 0 0 {name=l2403 lab=inn}
C {lab_pin.sym} -930 -400 0 0 {name=l2404 lab=vdd}
T {matches M21, M22} -1100 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 -250 0 0 {name=C21 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} -1400 -280 0 0 {name=l2501 lab=hp}
C {lab_pin.sym} -1400 -220 0 0 {name=l2502 lab=vss}
T {hold cap 200 fF, kickback and injection stay near 1 mv} -1380 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1100 -250 0 0 {name=C22 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} -1100 -280 0 0 {name=l2601 lab=hn}
C {lab_pin.sym} -1100 -220 0 0 {name=l2602 lab=vss}
T {matches C21} -1080 -270 0 0 0.2 0.2 {}
C {capa.sym} -1400 -120 0 0 {name=C23 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1400 -150 0 0 {name=l2701 lab=hp}
C {lab_pin.sym} -1400 -90 0 0 {name=l2702 lab=vss}
C {capa.sym} -1300 -120 0 0 {name=C24 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -1300 -150 0 0 {name=l2801 lab=hn}
C {lab_pin.sym} -1300 -90 0 0 {name=l2802 lab=vss}
T {wire loads} -1400 -60 0 0 0.2 0.2 {}
