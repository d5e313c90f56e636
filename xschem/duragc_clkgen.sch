v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three slow stages on clk, each a weak inverter into a 2 pF mim and a restoring inverter. the phases are gates of clk and the taps} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -390 0 0 {name=p4 lab=p1}
C {opin.sym} -400 -360 0 0 {name=p5 lab=p1b}
C {opin.sym} -400 -330 0 0 {name=p6 lab=p1e}
C {opin.sym} -400 -300 0 0 {name=p7 lab=p1eb}
C {opin.sym} -400 -270 0 0 {name=p8 lab=p2}
C {opin.sym} -400 -240 0 0 {name=p9 lab=p2b}
C {opin.sym} -400 -210 0 0 {name=p10 lab=strobe}

T {delay stages, about 7 ns rising and 13 ns falling at tt, 5 and 10 at ff_hot} 0 -460 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 -400 0 0 {name=xs1a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -400 0 0 {name=l101 lab=clk}
C {lab_pin.sym} 40 -400 0 0 {name=l102 lab=slow1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -370 0 0 {name=C1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -400 0 0 {name=l103 lab=slow1}
C {lab_pin.sym} 100 -340 0 0 {name=l104 lab=vss}
C {sky130_stdcells/inv_1.sym} 200 -400 0 0 {name=xs1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 -400 0 0 {name=l105 lab=slow1}
C {lab_pin.sym} 240 -400 0 0 {name=l106 lab=tap1}
T {weakest inverter into 2 pF sets the delay, the second one squares the ramp} 0 -320 0 0 0.2 0.2 {}

C {sky130_stdcells/inv_1.sym} 400 -400 0 0 {name=xs2a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 -400 0 0 {name=l201 lab=tap1}
C {lab_pin.sym} 440 -400 0 0 {name=l202 lab=slow2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -370 0 0 {name=C2 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -400 0 0 {name=l203 lab=slow2}
C {lab_pin.sym} 500 -340 0 0 {name=l204 lab=vss}
C {sky130_stdcells/inv_1.sym} 600 -400 0 0 {name=xs2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 -400 0 0 {name=l205 lab=slow2}
C {lab_pin.sym} 640 -400 0 0 {name=l206 lab=tap2}
T {as stage 1} 400 -320 0 0 0.2 0.2 {}

C {sky130_stdcells/inv_1.sym} 800 -400 0 0 {name=xs3a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 -400 0 0 {name=l301 lab=tap2}
C {lab_pin.sym} 840 -400 0 0 {name=l302 lab=slow3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -370 0 0 {name=C3 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -400 0 0 {name=l303 lab=slow3}
C {lab_pin.sym} 900 -340 0 0 {name=l304 lab=vss}
C {sky130_stdcells/inv_1.sym} 1000 -400 0 0 {name=xs3b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 -400 0 0 {name=l305 lab=slow3}
C {lab_pin.sym} 1040 -400 0 0 {name=l306 lab=tap3}
T {as stage 1} 800 -320 0 0 0.2 0.2 {}

T {phases} 0 -200 0 0 0.25 0.25 {}
C {sky130_stdcells/and2_2.sym} 0 -100 0 0 {name=xp1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -120 0 0 {name=l401 lab=tap1}
C {lab_pin.sym} -60 -80 0 0 {name=l402 lab=tap3}
C {lab_pin.sym} 60 -100 0 0 {name=l403 lab=p1_node}
T {p1 rises at tap3 and falls one stage after clk} -40 -40 0 0 0.2 0.2 {}

C {sky130_stdcells/and2_2.sym} 300 -100 0 0 {name=xp1e VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 -120 0 0 {name=l501 lab=clk}
C {lab_pin.sym} 240 -80 0 0 {name=l502 lab=tap3}
C {lab_pin.sym} 360 -100 0 0 {name=l503 lab=p1e_node}
T {p1e rises with p1 and falls with clk} 260 -40 0 0 0.2 0.2 {}

C {sky130_stdcells/nor2_2.sym} 600 -100 0 0 {name=xp2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 -120 0 0 {name=l601 lab=clk}
C {lab_pin.sym} 540 -80 0 0 {name=l602 lab=tap2}
C {lab_pin.sym} 660 -100 0 0 {name=l603 lab=p2_node}
T {p2 falls with clk and rises one stage after p1 falls} 560 -40 0 0 0.2 0.2 {}

C {sky130_stdcells/and2b_2.sym} 900 -100 0 0 {name=xst VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 -120 0 0 {name=l701 lab=tap2}
C {lab_pin.sym} 840 -80 0 0 {name=l702 lab=tap1}
C {lab_pin.sym} 960 -100 0 0 {name=l703 lab=strobe_node}
T {strobe from tap1 to tap2, inside the gap before p1} 860 -40 0 0 0.2 0.2 {}

T {drivers, true and complement from one node} 0 20 0 0 0.25 0.25 {}
C {sky130_stdcells/buf_4.sym} 0 100 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 100 0 0 {name=l801 lab=p1_node}
C {lab_pin.sym} 40 100 0 0 {name=l802 lab=p1}
C {sky130_stdcells/inv_4.sym} 0 200 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 200 0 0 {name=l803 lab=p1_node}
C {lab_pin.sym} 40 200 0 0 {name=l804 lab=p1b}
T {x4 for about 80 fF of switch gates} -40 240 0 0 0.2 0.2 {}

C {sky130_stdcells/buf_4.sym} 300 100 0 0 {name=xd3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 100 0 0 {name=l901 lab=p1e_node}
C {lab_pin.sym} 340 100 0 0 {name=l902 lab=p1e}
C {sky130_stdcells/inv_4.sym} 300 200 0 0 {name=xd4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 200 0 0 {name=l903 lab=p1e_node}
C {lab_pin.sym} 340 200 0 0 {name=l904 lab=p1eb}
T {as p1} 260 240 0 0 0.2 0.2 {}

C {sky130_stdcells/buf_4.sym} 600 100 0 0 {name=xd5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 100 0 0 {name=l1001 lab=p2_node}
C {lab_pin.sym} 640 100 0 0 {name=l1002 lab=p2}
C {sky130_stdcells/inv_4.sym} 600 200 0 0 {name=xd6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 200 0 0 {name=l1003 lab=p2_node}
C {lab_pin.sym} 640 200 0 0 {name=l1004 lab=p2b}
T {as p1} 560 240 0 0 0.2 0.2 {}

C {sky130_stdcells/buf_4.sym} 900 100 0 0 {name=xd7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 100 0 0 {name=l1101 lab=strobe_node}
C {lab_pin.sym} 940 100 0 0 {name=l1102 lab=strobe}
T {comparator clock} 860 240 0 0 0.2 0.2 {}

T {wire loads} 1200 -560 0 0 0.3 0.3 {}
C {capa.sym} 1200 -450 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -480 0 0 {name=lw11 lab=tap1}
C {lab_pin.sym} 1200 -420 0 0 {name=lw12 lab=vss}
C {capa.sym} 1300 -450 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -480 0 0 {name=lw21 lab=tap2}
C {lab_pin.sym} 1300 -420 0 0 {name=lw22 lab=vss}
C {capa.sym} 1400 -450 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -480 0 0 {name=lw31 lab=tap3}
C {lab_pin.sym} 1400 -420 0 0 {name=lw32 lab=vss}
C {capa.sym} 1500 -450 0 0 {name=CW4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -480 0 0 {name=lw41 lab=p1_node}
C {lab_pin.sym} 1500 -420 0 0 {name=lw42 lab=vss}
C {capa.sym} 1600 -450 0 0 {name=CW5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -480 0 0 {name=lw51 lab=p1e_node}
C {lab_pin.sym} 1600 -420 0 0 {name=lw52 lab=vss}
C {capa.sym} 1700 -450 0 0 {name=CW6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -480 0 0 {name=lw61 lab=p2_node}
C {lab_pin.sym} 1700 -420 0 0 {name=lw62 lab=vss}
C {capa.sym} 1800 -450 0 0 {name=CW7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -480 0 0 {name=lw71 lab=strobe_node}
C {lab_pin.sym} 1800 -420 0 0 {name=lw72 lab=vss}
C {capa.sym} 1200 -300 0 0 {name=CW8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -330 0 0 {name=lw81 lab=p1}
C {lab_pin.sym} 1200 -270 0 0 {name=lw82 lab=vss}
C {capa.sym} 1300 -300 0 0 {name=CW9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 -330 0 0 {name=lw91 lab=p1b}
C {lab_pin.sym} 1300 -270 0 0 {name=lw92 lab=vss}
C {capa.sym} 1400 -300 0 0 {name=CW10 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -330 0 0 {name=lw101 lab=p1e}
C {lab_pin.sym} 1400 -270 0 0 {name=lw102 lab=vss}
C {capa.sym} 1500 -300 0 0 {name=CW11 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -330 0 0 {name=lw111 lab=p1eb}
C {lab_pin.sym} 1500 -270 0 0 {name=lw112 lab=vss}
C {capa.sym} 1600 -300 0 0 {name=CW12 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 -330 0 0 {name=lw121 lab=p2}
C {lab_pin.sym} 1600 -270 0 0 {name=lw122 lab=vss}
C {capa.sym} 1700 -300 0 0 {name=CW13 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -330 0 0 {name=lw131 lab=p2b}
C {lab_pin.sym} 1700 -270 0 0 {name=lw132 lab=vss}
C {capa.sym} 1800 -300 0 0 {name=CW14 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -330 0 0 {name=lw141 lab=strobe}
C {lab_pin.sym} 1800 -270 0 0 {name=lw142 lab=vss}
C {capa.sym} 1900 -300 0 0 {name=CW15 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 -330 0 0 {name=lw151 lab=clk}
C {lab_pin.sym} 1900 -270 0 0 {name=lw152 lab=vss}
