v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {code register on the rising edge of p1, then 4 to 15 thermometer decode} -380 -760 0 0 0.3 0.3 {}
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

C {sky130_stdcells/dfxtp_1.sym} 0 -600 0 0 {name=xreg[3:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -90 -610 0 0 {name=l11 lab=clock}
C {lab_pin.sym} -90 -590 0 0 {name=l12 lab=k[3:0]}
C {lab_pin.sym} 90 -610 0 0 {name=l13 lab=q[3:0]}
T {k is taken only at the start of sampling, so a unit never switches late in p1} -90 -550 0 0 0.2 0.2 {}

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

C {sky130_stdcells/or4_1.sym} 400 -600 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 -660 0 0 {name=l101 lab=q[3]}
C {lab_pin.sym} 340 -620 0 0 {name=l102 lab=q[2]}
C {lab_pin.sym} 340 -580 0 0 {name=l103 lab=q[1]}
C {lab_pin.sym} 340 -540 0 0 {name=l104 lab=q[0]}
C {lab_pin.sym} 460 -600 0 0 {name=l105 lab=sel[1]}
T {sel1, any bit} 360 -510 0 0 0.2 0.2 {}

C {sky130_stdcells/or3_1.sym} 700 -600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 640 -640 0 0 {name=l201 lab=q[3]}
C {lab_pin.sym} 640 -600 0 0 {name=l202 lab=q[2]}
C {lab_pin.sym} 640 -560 0 0 {name=l203 lab=q[1]}
C {lab_pin.sym} 760 -600 0 0 {name=l204 lab=sel[2]}
T {sel2} 660 -510 0 0 0.2 0.2 {}

C {sky130_stdcells/a211o_1.sym} 1000 -600 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 920 -660 0 0 {name=l301 lab=q[1]}
C {lab_pin.sym} 920 -620 0 0 {name=l302 lab=q[0]}
C {lab_pin.sym} 920 -580 0 0 {name=l303 lab=q[3]}
C {lab_pin.sym} 920 -540 0 0 {name=l304 lab=q[2]}
C {lab_pin.sym} 1080 -600 0 0 {name=l305 lab=sel[3]}
T {sel3} 960 -510 0 0 0.2 0.2 {}

C {sky130_stdcells/or2_1.sym} 1300 -600 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1240 -620 0 0 {name=l401 lab=q[3]}
C {lab_pin.sym} 1240 -580 0 0 {name=l402 lab=q[2]}
C {lab_pin.sym} 1360 -600 0 0 {name=l403 lab=sel[4]}
T {sel4} 1260 -510 0 0 0.2 0.2 {}

C {sky130_stdcells/or2_1.sym} 0 -350 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -370 0 0 {name=l501 lab=q[1]}
C {lab_pin.sym} -60 -330 0 0 {name=l502 lab=q[0]}
C {lab_pin.sym} 60 -350 0 0 {name=l503 lab=low_or}
T {q1 or q0, shared} -40 -280 0 0 0.2 0.2 {}

C {sky130_stdcells/a21o_1.sym} 300 -350 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 220 -390 0 0 {name=l601 lab=q[2]}
C {lab_pin.sym} 220 -350 0 0 {name=l602 lab=low_or}
C {lab_pin.sym} 220 -310 0 0 {name=l603 lab=q[3]}
C {lab_pin.sym} 380 -350 0 0 {name=l604 lab=sel[5]}
T {sel5} 260 -280 0 0 0.2 0.2 {}

C {sky130_stdcells/a21o_1.sym} 600 -350 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 520 -390 0 0 {name=l701 lab=q[2]}
C {lab_pin.sym} 520 -350 0 0 {name=l702 lab=q[1]}
C {lab_pin.sym} 520 -310 0 0 {name=l703 lab=q[3]}
C {lab_pin.sym} 680 -350 0 0 {name=l704 lab=sel[6]}
T {sel6} 560 -280 0 0 0.2 0.2 {}

C {sky130_stdcells/a31o_1.sym} 900 -350 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 820 -410 0 0 {name=l801 lab=q[2]}
C {lab_pin.sym} 820 -370 0 0 {name=l802 lab=q[1]}
C {lab_pin.sym} 820 -330 0 0 {name=l803 lab=q[0]}
C {lab_pin.sym} 820 -290 0 0 {name=l804 lab=q[3]}
C {lab_pin.sym} 980 -350 0 0 {name=l805 lab=sel[7]}
T {sel7} 860 -260 0 0 0.2 0.2 {}

C {sky130_stdcells/buf_2.sym} 1200 -350 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1160 -350 0 0 {name=l901 lab=q[3]}
C {lab_pin.sym} 1240 -350 0 0 {name=l902 lab=sel[8]}
T {sel8} 1180 -300 0 0 0.2 0.2 {}

C {sky130_stdcells/o31a_1.sym} 0 -100 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -80 -160 0 0 {name=l1001 lab=q[2]}
C {lab_pin.sym} -80 -120 0 0 {name=l1002 lab=q[1]}
C {lab_pin.sym} -80 -80 0 0 {name=l1003 lab=q[0]}
C {lab_pin.sym} -80 -40 0 0 {name=l1004 lab=q[3]}
C {lab_pin.sym} 80 -100 0 0 {name=l1005 lab=sel[9]}
T {sel9} -40 -10 0 0 0.2 0.2 {}

C {sky130_stdcells/o21a_1.sym} 300 -100 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 220 -140 0 0 {name=l1101 lab=q[2]}
C {lab_pin.sym} 220 -100 0 0 {name=l1102 lab=q[1]}
C {lab_pin.sym} 220 -60 0 0 {name=l1103 lab=q[3]}
C {lab_pin.sym} 380 -100 0 0 {name=l1104 lab=sel[10]}
T {sel10} 260 -10 0 0 0.2 0.2 {}

C {sky130_stdcells/and2_1.sym} 600 -100 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 -120 0 0 {name=l1201 lab=q[1]}
C {lab_pin.sym} 540 -80 0 0 {name=l1202 lab=q[0]}
C {lab_pin.sym} 660 -100 0 0 {name=l1203 lab=low_and}
T {q1 and q0} 560 -10 0 0 0.2 0.2 {}

C {sky130_stdcells/o21a_1.sym} 900 -100 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 820 -140 0 0 {name=l1301 lab=q[2]}
C {lab_pin.sym} 820 -100 0 0 {name=l1302 lab=low_and}
C {lab_pin.sym} 820 -60 0 0 {name=l1303 lab=q[3]}
C {lab_pin.sym} 980 -100 0 0 {name=l1304 lab=sel[11]}
T {sel11} 860 -10 0 0 0.2 0.2 {}

C {sky130_stdcells/and2_1.sym} 1200 -100 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1140 -120 0 0 {name=l1401 lab=q[3]}
C {lab_pin.sym} 1140 -80 0 0 {name=l1402 lab=q[2]}
C {lab_pin.sym} 1260 -100 0 0 {name=l1403 lab=sel[12]}
T {sel12} 1160 -10 0 0 0.2 0.2 {}

C {sky130_stdcells/o211a_1.sym} 0 150 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -80 90 0 0 {name=l1501 lab=q[1]}
C {lab_pin.sym} -80 130 0 0 {name=l1502 lab=q[0]}
C {lab_pin.sym} -80 170 0 0 {name=l1503 lab=q[3]}
C {lab_pin.sym} -80 210 0 0 {name=l1504 lab=q[2]}
C {lab_pin.sym} 80 150 0 0 {name=l1505 lab=sel[13]}
T {sel13} -40 240 0 0 0.2 0.2 {}

C {sky130_stdcells/and3_1.sym} 300 150 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 110 0 0 {name=l1601 lab=q[3]}
C {lab_pin.sym} 240 150 0 0 {name=l1602 lab=q[2]}
C {lab_pin.sym} 240 190 0 0 {name=l1603 lab=q[1]}
C {lab_pin.sym} 360 150 0 0 {name=l1604 lab=sel[14]}
T {sel14} 260 240 0 0 0.2 0.2 {}

C {sky130_stdcells/and4_1.sym} 600 150 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 90 0 0 {name=l1701 lab=q[3]}
C {lab_pin.sym} 540 130 0 0 {name=l1702 lab=q[2]}
C {lab_pin.sym} 540 170 0 0 {name=l1703 lab=q[1]}
C {lab_pin.sym} 540 210 0 0 {name=l1704 lab=q[0]}
C {lab_pin.sym} 660 150 0 0 {name=l1705 lab=sel[15]}
T {sel15} 560 240 0 0 0.2 0.2 {}

T {wire loads} 1000 100 0 0 0.3 0.3 {}
C {capa.sym} 1000 200 0 0 {name=CW1[3:0] m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 170 0 0 {name=lw11 lab=q[3:0]}
C {lab_pin.sym} 1000 230 0 0 {name=lw12 lab=vss}
C {capa.sym} 1100 200 0 0 {name=CW2[15:1] m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 170 0 0 {name=lw21 lab=sel[15:1]}
C {lab_pin.sym} 1100 230 0 0 {name=lw22 lab=vss}
C {capa.sym} 1200 200 0 0 {name=CW3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 170 0 0 {name=lw31 lab=low_or}
C {lab_pin.sym} 1200 230 0 0 {name=lw32 lab=vss}
C {capa.sym} 1300 200 0 0 {name=CW4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 170 0 0 {name=lw41 lab=low_and}
C {lab_pin.sym} 1300 230 0 0 {name=lw42 lab=vss}
