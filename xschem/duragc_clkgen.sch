v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -390 0 0 {name=p4 lab=p1}
C {opin.sym} -400 -360 0 0 {name=p5 lab=p1b}
C {opin.sym} -400 -330 0 0 {name=p6 lab=p1e}
C {opin.sym} -400 -300 0 0 {name=p7 lab=p1eb}
C {opin.sym} -400 -270 0 0 {name=p8 lab=p2}
C {opin.sym} -400 -240 0 0 {name=p9 lab=p2b}
C {opin.sym} -400 -210 0 0 {name=p10 lab=p2e}
C {opin.sym} -400 -180 0 0 {name=p11 lab=p2eb}
C {opin.sym} -400 -150 0 0 {name=p12 lab=pth}
C {opin.sym} -400 -120 0 0 {name=p13 lab=pthb}
C {opin.sym} -400 -90 0 0 {name=p14 lab=strobe}
T {delay stages} 0 -560 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 -400 0 0 {name=xs1a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -400 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 40 -400 0 1 {name=l2 lab=slow1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -370 0 0 {name=C1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -400 0 0 {name=l3 lab=slow1}
C {lab_pin.sym} 100 -340 0 0 {name=l4 lab=vss}
C {sky130_stdcells/inv_1.sym} 200 -400 0 0 {name=xs1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 -400 0 0 {name=l5 lab=slow1}
C {lab_pin.sym} 240 -400 0 1 {name=l6 lab=tap1}
C {sky130_stdcells/inv_1.sym} 400 -400 0 0 {name=xs2a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 -400 0 0 {name=l7 lab=tap1}
C {lab_pin.sym} 440 -400 0 1 {name=l8 lab=slow2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -370 0 0 {name=C2 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -400 0 0 {name=l9 lab=slow2}
C {lab_pin.sym} 500 -340 0 0 {name=l10 lab=vss}
C {sky130_stdcells/inv_1.sym} 600 -400 0 0 {name=xs2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 -400 0 0 {name=l11 lab=slow2}
C {lab_pin.sym} 640 -400 0 1 {name=l12 lab=tap2}
C {sky130_stdcells/inv_1.sym} 800 -400 0 0 {name=xs3a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 -400 0 0 {name=l13 lab=tap2}
C {lab_pin.sym} 840 -400 0 1 {name=l14 lab=slow3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -370 0 0 {name=C3 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -400 0 0 {name=l15 lab=slow3}
C {lab_pin.sym} 900 -340 0 0 {name=l16 lab=vss}
C {sky130_stdcells/inv_1.sym} 1000 -400 0 0 {name=xs3b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 -400 0 0 {name=l17 lab=slow3}
C {lab_pin.sym} 1040 -400 0 1 {name=l18 lab=tap3}
T {each stage is a weak inverter into 2 pF and a restoring inverter, about 7 ns rising and 13 ns falling at tt} 0 -320 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 -400 0 0 {name=xs4a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 -400 0 0 {name=l19 lab=tap3}
C {lab_pin.sym} 1240 -400 0 1 {name=l20 lab=slow4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -370 0 0 {name=C4 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -400 0 0 {name=l21 lab=slow4}
C {lab_pin.sym} 1300 -340 0 0 {name=l22 lab=vss}
C {sky130_stdcells/inv_1.sym} 1400 -400 0 0 {name=xs4b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1360 -400 0 0 {name=l23 lab=slow4}
C {lab_pin.sym} 1440 -400 0 1 {name=l24 lab=tap4}
T {short stage, about 1 ns at ff_hot: p1e rises after p1, so the vcm switch holds the feedback plate
before the autozero switch closes} 1160 -320 0 0 0.2 0.2 {}
T {phases} 0 -200 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 0 -100 0 0 {name=xp1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -120 0 0 {name=l101 lab=tap3}
C {lab_pin.sym} -60 -80 0 0 {name=l102 lab=tap1}
C {lab_pin.sym} 60 -100 0 1 {name=l103 lab=p1_node}
C {sky130_stdcells/nand2_1.sym} 300 -100 0 0 {name=xp1e VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 -120 0 0 {name=l104 lab=tap4}
C {lab_pin.sym} 240 -80 0 0 {name=l105 lab=clk}
C {lab_pin.sym} 360 -100 0 1 {name=l106 lab=p1e_node}
C {sky130_stdcells/nand2_1.sym} 300 -250 0 0 {name=xst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 -270 0 0 {name=l140 lab=tap3}
C {lab_pin.sym} 240 -230 0 0 {name=l141 lab=clk}
C {lab_pin.sym} 360 -250 0 1 {name=l142 lab=strobe_node}
C {sky130_stdcells/nor2_1.sym} 600 -100 0 0 {name=xp2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 -120 0 0 {name=l107 lab=tap1}
C {lab_pin.sym} 540 -80 0 0 {name=l108 lab=tap2}
C {lab_pin.sym} 660 -100 0 1 {name=l109 lab=p2_node}
C {sky130_stdcells/inv_1.sym} 900 -100 0 0 {name=xp2e VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 -100 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 940 -100 0 1 {name=l111 lab=p2e}
C {sky130_stdcells/nand2_1.sym} 1200 -100 0 0 {name=xpth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -120 0 0 {name=l112 lab=tap2}
C {lab_pin.sym} 1140 -80 0 0 {name=l113 lab=clk}
C {lab_pin.sym} 1260 -100 0 1 {name=l114 lab=pth_node}
T {p2 falls one stage after clk, behind p2e. p2e rises with clk's fall, so the comparator's
latch-side nodes are back on vcm before p2 closes its input switches. pth drives the
threshold onto the comparator one stage after p2 falls, and the strobe follows a stage later.
In every stack the input that switches first drives the device at the rail, so that the
node inside the stack is held by the output and is not kicked past the rail} 0 -40 0 0 0.2 0.2 {}
T {drivers, each complement taken from its phase} 0 20 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 0 100 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 100 0 0 {name=l115 lab=p1_node}
C {lab_pin.sym} 40 100 0 1 {name=l116 lab=p1}
C {sky130_stdcells/inv_2.sym} 0 200 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 200 0 0 {name=l117 lab=p1}
C {lab_pin.sym} 40 200 0 1 {name=l118 lab=p1b}
C {sky130_stdcells/inv_2.sym} 300 100 0 0 {name=xd3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 100 0 0 {name=l119 lab=p1e_node}
C {lab_pin.sym} 340 100 0 1 {name=l120 lab=p1e}
C {sky130_stdcells/inv_2.sym} 300 200 0 0 {name=xd4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 200 0 0 {name=l121 lab=p1e}
C {lab_pin.sym} 340 200 0 1 {name=l122 lab=p1eb}
C {sky130_stdcells/inv_1.sym} 300 300 0 0 {name=xd11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 300 0 0 {name=l123 lab=strobe_node}
C {lab_pin.sym} 340 300 0 1 {name=l124 lab=strobe}
C {sky130_stdcells/inv_2.sym} 600 100 0 0 {name=xd5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 100 0 0 {name=l125 lab=p2_node}
C {lab_pin.sym} 640 100 0 1 {name=l126 lab=p2b}
C {sky130_stdcells/inv_2.sym} 600 200 0 0 {name=xd6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 200 0 0 {name=l127 lab=p2b}
C {lab_pin.sym} 640 200 0 1 {name=l128 lab=p2}
C {sky130_stdcells/inv_1.sym} 900 100 0 0 {name=xd8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 100 0 0 {name=l129 lab=p2e}
C {lab_pin.sym} 940 100 0 1 {name=l130 lab=p2eb}
C {sky130_stdcells/inv_1.sym} 1200 100 0 0 {name=xd9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 100 0 0 {name=l131 lab=pth_node}
C {lab_pin.sym} 1240 100 0 1 {name=l132 lab=pth}
C {sky130_stdcells/inv_2.sym} 1200 200 0 0 {name=xd10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 200 0 0 {name=l133 lab=pth}
C {lab_pin.sym} 1240 200 0 1 {name=l134 lab=pthb}
T {phase line loads} 0 420 0 0 0.3 0.3 {}
T {the drawn array runs p1, p1b, p1e, p1eb, p2 and p2b side by side with 11 to 21 fF between
neighbours. The loads slow each edge enough that a neighbour held at a rail is not kicked past it} 0 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 560 0 0 {name=CL1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=l150 lab=p1}
C {lab_pin.sym} 0 590 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 560 0 0 {name=CL2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 530 0 0 {name=l152 lab=p1b}
C {lab_pin.sym} 150 590 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 560 0 0 {name=CL3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 530 0 0 {name=l154 lab=p1e}
C {lab_pin.sym} 300 590 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 560 0 0 {name=CL4 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 530 0 0 {name=l156 lab=p1eb}
C {lab_pin.sym} 450 590 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 560 0 0 {name=CL5 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 530 0 0 {name=l158 lab=p2}
C {lab_pin.sym} 600 590 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 560 0 0 {name=CL6 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 530 0 0 {name=l160 lab=p2b}
C {lab_pin.sym} 750 590 0 0 {name=l161 lab=vss}
T {wire loads} 1200 -560 0 0 0.3 0.3 {}
C {capa.sym} 1200 -450 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -480 0 0 {name=l55 lab=tap1}
C {lab_pin.sym} 1200 -420 0 0 {name=l56 lab=vss}
C {capa.sym} 1300 -450 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -480 0 0 {name=l57 lab=tap2}
C {lab_pin.sym} 1300 -420 0 0 {name=l58 lab=vss}
C {capa.sym} 1400 -450 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -480 0 0 {name=l59 lab=tap3}
C {lab_pin.sym} 1400 -420 0 0 {name=l60 lab=vss}
C {capa.sym} 1500 -450 0 0 {name=CW4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -480 0 0 {name=l61 lab=p1_node}
C {lab_pin.sym} 1500 -420 0 0 {name=l62 lab=vss}
C {capa.sym} 1600 -450 0 0 {name=CW5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -480 0 0 {name=l63 lab=p1e_node}
C {lab_pin.sym} 1600 -420 0 0 {name=l64 lab=vss}
C {capa.sym} 1800 -450 0 0 {name=CW7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -480 0 0 {name=l67 lab=strobe_node}
C {lab_pin.sym} 1800 -420 0 0 {name=l68 lab=vss}
C {capa.sym} 2200 -450 0 0 {name=CW21 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 -480 0 0 {name=l95 lab=tap4}
C {lab_pin.sym} 2200 -420 0 0 {name=l96 lab=vss}
C {capa.sym} 1700 -450 0 0 {name=CW6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -480 0 0 {name=l65 lab=p2_node}
C {lab_pin.sym} 1700 -420 0 0 {name=l66 lab=vss}
C {capa.sym} 1900 -450 0 0 {name=CW8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -480 0 0 {name=l69 lab=pth_node}
C {lab_pin.sym} 1900 -420 0 0 {name=l70 lab=vss}
C {capa.sym} 2000 -450 0 0 {name=CW9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -480 0 0 {name=l71 lab=p1}
C {lab_pin.sym} 2000 -420 0 0 {name=l72 lab=vss}
C {capa.sym} 2100 -450 0 0 {name=CW10 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 -480 0 0 {name=l73 lab=p1b}
C {lab_pin.sym} 2100 -420 0 0 {name=l74 lab=vss}
C {capa.sym} 1200 -300 0 0 {name=CW11 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -330 0 0 {name=l75 lab=p1e}
C {lab_pin.sym} 1200 -270 0 0 {name=l76 lab=vss}
C {capa.sym} 1300 -300 0 0 {name=CW12 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -330 0 0 {name=l77 lab=p1eb}
C {lab_pin.sym} 1300 -270 0 0 {name=l78 lab=vss}
C {capa.sym} 1400 -300 0 0 {name=CW13 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -330 0 0 {name=l79 lab=p2}
C {lab_pin.sym} 1400 -270 0 0 {name=l80 lab=vss}
C {capa.sym} 1500 -300 0 0 {name=CW14 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -330 0 0 {name=l81 lab=p2b}
C {lab_pin.sym} 1500 -270 0 0 {name=l82 lab=vss}
C {capa.sym} 1600 -300 0 0 {name=CW15 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -330 0 0 {name=l83 lab=p2e}
C {lab_pin.sym} 1600 -270 0 0 {name=l84 lab=vss}
C {capa.sym} 1700 -300 0 0 {name=CW16 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -330 0 0 {name=l85 lab=p2eb}
C {lab_pin.sym} 1700 -270 0 0 {name=l86 lab=vss}
C {capa.sym} 1800 -300 0 0 {name=CW17 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -330 0 0 {name=l87 lab=pth}
C {lab_pin.sym} 1800 -270 0 0 {name=l88 lab=vss}
C {capa.sym} 1900 -300 0 0 {name=CW18 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -330 0 0 {name=l89 lab=pthb}
C {lab_pin.sym} 1900 -270 0 0 {name=l90 lab=vss}
C {capa.sym} 2000 -300 0 0 {name=CW19 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -330 0 0 {name=l91 lab=strobe}
C {lab_pin.sym} 2000 -270 0 0 {name=l92 lab=vss}
C {capa.sym} 2100 -300 0 0 {name=CW20 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 -330 0 0 {name=l93 lab=clk}
C {lab_pin.sym} 2100 -270 0 0 {name=l94 lab=vss}
