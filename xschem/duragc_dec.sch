v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -620 0 0 {name=pk3 lab=k[3]}
C {ipin.sym} -600 -600 0 0 {name=pk2 lab=k[2]}
C {ipin.sym} -600 -580 0 0 {name=pk1 lab=k[1]}
C {ipin.sym} -600 -560 0 0 {name=pk0 lab=k[0]}
C {ipin.sym} -400 -590 0 0 {name=p4 lab=p1}
C {opin.sym} -800 -620 0 0 {name=ps15 lab=sel[15]}
C {opin.sym} -800 -600 0 0 {name=ps14 lab=sel[14]}
C {opin.sym} -800 -580 0 0 {name=ps13 lab=sel[13]}
C {opin.sym} -800 -560 0 0 {name=ps12 lab=sel[12]}
C {opin.sym} -800 -540 0 0 {name=ps11 lab=sel[11]}
C {opin.sym} -800 -520 0 0 {name=ps10 lab=sel[10]}
C {opin.sym} -800 -500 0 0 {name=ps9 lab=sel[9]}
C {opin.sym} -800 -480 0 0 {name=ps8 lab=sel[8]}
C {opin.sym} -800 -460 0 0 {name=ps7 lab=sel[7]}
C {opin.sym} -800 -440 0 0 {name=ps6 lab=sel[6]}
C {opin.sym} -800 -420 0 0 {name=ps5 lab=sel[5]}
C {opin.sym} -800 -400 0 0 {name=ps4 lab=sel[4]}
C {opin.sym} -800 -380 0 0 {name=ps3 lab=sel[3]}
C {opin.sym} -800 -360 0 0 {name=ps2 lab=sel[2]}
C {opin.sym} -800 -340 0 0 {name=ps1 lab=sel[1]}

T {register clock} -300 -800 0 0 0.3 0.3 {}
T {the registers take p1 through an rc that slows its edges to about 1.3 ns, because sharp edges kick nodes inside the kit flop up to 0.16 V past the rails at ff_hot} -300 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -250 -700 0 0 {name=R1
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -250 -730 0 0 {name=lr1 lab=p1}
C {lab_pin.sym} -250 -670 0 0 {name=lr2 lab=clock}
C {lab_pin.sym} -270 -700 0 0 {name=lr3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -700 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} -150 -730 0 0 {name=lc1 lab=clock}
C {lab_pin.sym} -150 -670 0 0 {name=lc2 lab=vss}

T {code register on the rising edge of p1} -90 -700 0 0 0.3 0.3 {}

C {sky130_stdcells/dfxtp_1.sym} 0 -600 0 0 {name=xreg3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -610 0 0 {name=l1 lab=clock}
C {lab_pin.sym} -90 -590 0 0 {name=l2 lab=k[3]}
C {lab_pin.sym} 90 -610 0 1 {name=l3 lab=sel[8]}

C {sky130_stdcells/dfxtp_1.sym} 300 -600 0 0 {name=xreg[2:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 210 -610 0 0 {name=l4 lab=clock}
C {lab_pin.sym} 210 -590 0 0 {name=l5 lab=k[2:0]}
C {lab_pin.sym} 390 -610 0 1 {name=l6 lab=q[2:0]}
T {k is taken only at the start of sampling, so a unit never switches late in p1} -90 -530 0 0 0.2 0.2 {}

T {complements} 0 -440 0 0 0.3 0.3 {}

C {sky130_stdcells/inv_1.sym} 0 -380 0 0 {name=xa VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -380 0 0 {name=l7 lab=sel[8]}
C {lab_pin.sym} 40 -380 0 1 {name=l8 lab=q3b}

C {sky130_stdcells/inv_1.sym} 200 -380 0 0 {name=xb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 -380 0 0 {name=l9 lab=q[2]}
C {lab_pin.sym} 240 -380 0 1 {name=l10 lab=q2b}

C {sky130_stdcells/inv_1.sym} 400 -380 0 0 {name=xc VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 -380 0 0 {name=l11 lab=q[1]}
C {lab_pin.sym} 440 -380 0 1 {name=l12 lab=q1b}

C {sky130_stdcells/nor2_1.sym} 650 -380 0 0 {name=xlo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 590 -400 0 0 {name=l13 lab=q[1]}
C {lab_pin.sym} 590 -360 0 0 {name=l14 lab=q[0]}
C {lab_pin.sym} 710 -380 0 1 {name=l15 lab=low_none}
T {neither q1 nor q0} 610 -320 0 0 0.2 0.2 {}

C {sky130_stdcells/nand2_1.sym} 950 -380 0 0 {name=xla VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 890 -400 0 0 {name=l16 lab=q[1]}
C {lab_pin.sym} 890 -360 0 0 {name=l17 lab=q[0]}
C {lab_pin.sym} 1010 -380 0 1 {name=l18 lab=low_notboth}
T {not both} 910 -320 0 0 0.2 0.2 {}

T {codes below 8, one inverting gate each} 0 -240 0 0 0.3 0.3 {}

C {sky130_stdcells/nand3_1.sym} 0 -150 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -190 0 0 {name=l19 lab=q3b}
C {lab_pin.sym} -60 -150 0 0 {name=l20 lab=q2b}
C {lab_pin.sym} -60 -110 0 0 {name=l21 lab=low_none}
C {lab_pin.sym} 60 -150 0 1 {name=l22 lab=sel[1]}

C {sky130_stdcells/nand3_1.sym} 250 -150 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 190 -190 0 0 {name=l23 lab=q3b}
C {lab_pin.sym} 190 -150 0 0 {name=l24 lab=q2b}
C {lab_pin.sym} 190 -110 0 0 {name=l25 lab=q1b}
C {lab_pin.sym} 310 -150 0 1 {name=l26 lab=sel[2]}

C {sky130_stdcells/nand3_1.sym} 500 -150 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 440 -190 0 0 {name=l27 lab=q3b}
C {lab_pin.sym} 440 -150 0 0 {name=l28 lab=q2b}
C {lab_pin.sym} 440 -110 0 0 {name=l29 lab=low_notboth}
C {lab_pin.sym} 560 -150 0 1 {name=l30 lab=sel[3]}

C {sky130_stdcells/nand2_1.sym} 750 -150 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 690 -170 0 0 {name=l31 lab=q3b}
C {lab_pin.sym} 690 -130 0 0 {name=l32 lab=q2b}
C {lab_pin.sym} 810 -150 0 1 {name=l33 lab=sel[4]}

C {sky130_stdcells/o21ai_1.sym} 1000 -150 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 920 -190 0 0 {name=l34 lab=q2b}
C {lab_pin.sym} 920 -150 0 0 {name=l35 lab=low_none}
C {lab_pin.sym} 920 -110 0 0 {name=l36 lab=q3b}
C {lab_pin.sym} 1080 -150 0 1 {name=l37 lab=sel[5]}

C {sky130_stdcells/o21ai_1.sym} 1300 -150 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1220 -190 0 0 {name=l38 lab=q2b}
C {lab_pin.sym} 1220 -150 0 0 {name=l39 lab=q1b}
C {lab_pin.sym} 1220 -110 0 0 {name=l40 lab=q3b}
C {lab_pin.sym} 1380 -150 0 1 {name=l41 lab=sel[6]}

C {sky130_stdcells/o21ai_1.sym} 1600 -150 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1520 -190 0 0 {name=l42 lab=q2b}
C {lab_pin.sym} 1520 -150 0 0 {name=l43 lab=low_notboth}
C {lab_pin.sym} 1520 -110 0 0 {name=l44 lab=q3b}
C {lab_pin.sym} 1680 -150 0 1 {name=l45 lab=sel[7]}

T {codes above 8} 0 20 0 0 0.3 0.3 {}

C {sky130_stdcells/a21oi_1.sym} 0 120 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -80 80 0 0 {name=l46 lab=q2b}
C {lab_pin.sym} -80 120 0 0 {name=l47 lab=low_none}
C {lab_pin.sym} -80 160 0 0 {name=l48 lab=q3b}
C {lab_pin.sym} 80 120 0 1 {name=l49 lab=sel[9]}

C {sky130_stdcells/a21oi_1.sym} 300 120 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 220 80 0 0 {name=l50 lab=q2b}
C {lab_pin.sym} 220 120 0 0 {name=l51 lab=q1b}
C {lab_pin.sym} 220 160 0 0 {name=l52 lab=q3b}
C {lab_pin.sym} 380 120 0 1 {name=l53 lab=sel[10]}

C {sky130_stdcells/a21oi_1.sym} 600 120 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 520 80 0 0 {name=l54 lab=q2b}
C {lab_pin.sym} 520 120 0 0 {name=l55 lab=low_notboth}
C {lab_pin.sym} 520 160 0 0 {name=l56 lab=q3b}
C {lab_pin.sym} 680 120 0 1 {name=l57 lab=sel[11]}

C {sky130_stdcells/nor2_1.sym} 850 120 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 790 100 0 0 {name=l58 lab=q3b}
C {lab_pin.sym} 790 140 0 0 {name=l59 lab=q2b}
C {lab_pin.sym} 910 120 0 1 {name=l60 lab=sel[12]}

C {sky130_stdcells/nor3_1.sym} 1100 120 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 80 0 0 {name=l61 lab=q3b}
C {lab_pin.sym} 1040 120 0 0 {name=l62 lab=q2b}
C {lab_pin.sym} 1040 160 0 0 {name=l63 lab=low_none}
C {lab_pin.sym} 1160 120 0 1 {name=l64 lab=sel[13]}

C {sky130_stdcells/nor3_1.sym} 1350 120 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1290 80 0 0 {name=l65 lab=q3b}
C {lab_pin.sym} 1290 120 0 0 {name=l66 lab=q2b}
C {lab_pin.sym} 1290 160 0 0 {name=l67 lab=q1b}
C {lab_pin.sym} 1410 120 0 1 {name=l68 lab=sel[14]}

C {sky130_stdcells/nor3_1.sym} 1600 120 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1540 80 0 0 {name=l69 lab=q3b}
C {lab_pin.sym} 1540 120 0 0 {name=l70 lab=q2b}
C {lab_pin.sym} 1540 160 0 0 {name=l71 lab=low_notboth}
C {lab_pin.sym} 1660 120 0 1 {name=l72 lab=sel[15]}

T {wire loads} 1000 300 0 0 0.3 0.3 {}
C {capa.sym} 1000 400 0 0 {name=CW1[2:0] m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 370 0 0 {name=lw01 lab=q[2:0]}
C {lab_pin.sym} 1000 430 0 0 {name=lw02 lab=vss}
C {capa.sym} 1100 400 0 0 {name=CW2[15:1] m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 370 0 0 {name=lw11 lab=sel[15:1]}
C {lab_pin.sym} 1100 430 0 0 {name=lw12 lab=vss}
C {capa.sym} 1200 400 0 0 {name=CW3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 370 0 0 {name=lw21 lab=q3b}
C {lab_pin.sym} 1200 430 0 0 {name=lw22 lab=vss}
C {capa.sym} 1300 400 0 0 {name=CW4 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 370 0 0 {name=lw31 lab=q2b}
C {lab_pin.sym} 1300 430 0 0 {name=lw32 lab=vss}
C {capa.sym} 1400 400 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 370 0 0 {name=lw41 lab=q1b}
C {lab_pin.sym} 1400 430 0 0 {name=lw42 lab=vss}
C {capa.sym} 1500 400 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 370 0 0 {name=lw51 lab=low_none}
C {lab_pin.sym} 1500 430 0 0 {name=lw52 lab=vss}
C {capa.sym} 1600 400 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 370 0 0 {name=lw61 lab=low_notboth}
C {lab_pin.sym} 1600 430 0 0 {name=lw62 lab=vss}
