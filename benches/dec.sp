duragc decoder: codes registered on the rising edge of p1 and decoded, each select line loaded like the array's input
.param per=10u t0=100n tend={t0+19*per+per/2}

vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}

* p1 as a kit driver gives it
vp1 p1s 0 pulse(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
xbp1 p1s 0 0 vddb vddb p1 sky130_fd_sc_hd__buf_2

* codes 0 to 15, then 15, 7, 8 and 0, each set 20 ns before its p1 edge
vk0 k0s 0 pwl(0 0 {t0+1*per-21n} 0 {t0+1*per-20n} {vdd} {t0+2*per-21n} {vdd} {t0+2*per-20n} 0
+ {t0+3*per-21n} 0 {t0+3*per-20n} {vdd} {t0+4*per-21n} {vdd} {t0+4*per-20n} 0 {t0+5*per-21n} 0
+ {t0+5*per-20n} {vdd} {t0+6*per-21n} {vdd} {t0+6*per-20n} 0 {t0+7*per-21n} 0 {t0+7*per-20n} {vdd}
+ {t0+8*per-21n} {vdd} {t0+8*per-20n} 0 {t0+9*per-21n} 0 {t0+9*per-20n} {vdd} {t0+10*per-21n} {vdd}
+ {t0+10*per-20n} 0 {t0+11*per-21n} 0 {t0+11*per-20n} {vdd} {t0+12*per-21n} {vdd} {t0+12*per-20n} 0
+ {t0+13*per-21n} 0 {t0+13*per-20n} {vdd} {t0+14*per-21n} {vdd} {t0+14*per-20n} 0 {t0+15*per-21n} 0
+ {t0+15*per-20n} {vdd} {t0+18*per-21n} {vdd} {t0+18*per-20n} 0)
vk1 k1s 0 pwl(0 0 {t0+2*per-21n} 0 {t0+2*per-20n} {vdd} {t0+4*per-21n} {vdd} {t0+4*per-20n} 0
+ {t0+6*per-21n} 0 {t0+6*per-20n} {vdd} {t0+8*per-21n} {vdd} {t0+8*per-20n} 0 {t0+10*per-21n} 0
+ {t0+10*per-20n} {vdd} {t0+12*per-21n} {vdd} {t0+12*per-20n} 0 {t0+14*per-21n} 0 {t0+14*per-20n}
+ {vdd} {t0+18*per-21n} {vdd} {t0+18*per-20n} 0)
vk2 k2s 0 pwl(0 0 {t0+4*per-21n} 0 {t0+4*per-20n} {vdd} {t0+8*per-21n} {vdd} {t0+8*per-20n} 0
+ {t0+12*per-21n} 0 {t0+12*per-20n} {vdd} {t0+18*per-21n} {vdd} {t0+18*per-20n} 0)
vk3 k3s 0 pwl(0 0 {t0+8*per-21n} 0 {t0+8*per-20n} {vdd} {t0+17*per-21n} {vdd} {t0+17*per-20n} 0
+ {t0+18*per-21n} 0 {t0+18*per-20n} {vdd} {t0+19*per-21n} {vdd} {t0+19*per-20n} 0)
xbk0 k0s 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1s 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2s 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3s 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2

xdut vdd 0 k3 k2 k1 k0 p1 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 duragc_dec

* the array's select input, about 9 fF a line
XCL1 sel1 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCL2 sel2 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCL3 sel3 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCL4 sel4 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCL5 sel5 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCL6 sel6 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCL7 sel7 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCL8 sel8 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCL9 sel9 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCL10 sel10 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCL11 sel11 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCL12 sel12 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCL13 sel13 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCL14 sel14 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCL15 sel15 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

.tran 50n {tend} 0 250n

.control
set num_threads=1
save v(p1) v(k0s) v(k1s) v(k2s) v(k3s) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
run
set wr_singlescale
set wr_vecnames
wrdata dec.dat v(p1) v(k0s) v(k1s) v(k2s) v(k3s) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
.endc
.end
