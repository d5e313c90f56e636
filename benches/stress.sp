duragc device stress: inputs driven from 0 V to vdd, code steps, every device's VGS, VGD and VDS
.include $ROOT/netlist/duragc_chan.spice

.param per=10u t0=100n

vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 1k
* threshold 0.5 V, then 0.8 V from the start of the seventh sample
vthpsrc vthps 0 pwl(0 {vdd/2+0.25} 60.1u {vdd/2+0.25} 60.101u {vdd/2+0.4})
vthnsrc vthns 0 pwl(0 {vdd/2-0.25} 60.1u {vdd/2-0.25} 60.101u {vdd/2-0.4})
rthp vthps vthp 1k
rthn vthns vthn 1k
ibias vdd ibias 10u

* opposite ramps over two periods each way, then full-swing steps in both directions mid sample and mid hold
vinps inps 0 pwl(0 {vdd/2} 10u {vdd/2} 30u 0 50u {vdd} 52.6u {vdd} 52.601u 0 57.6u 0 57.601u {vdd}
+ 62.6u {vdd} 62.601u 0 67.6u 0 67.601u {vdd} 77.6u {vdd} 77.601u 0 82.6u 0 82.601u {vdd} 87.6u {vdd} 87.601u 0)
vinns inns 0 pwl(0 {vdd/2} 10u {vdd/2} 30u {vdd} 50u 0 52.6u 0 52.601u {vdd} 57.6u {vdd} 57.601u 0
+ 62.6u 0 62.601u {vdd} 67.6u {vdd} 67.601u 0 77.6u 0 77.601u {vdd} 82.6u {vdd} 82.601u 0 87.6u 0 87.601u {vdd})
rinp inps vinp 1k
rinn inns vinn 1k

vclk clks 0 pulse(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
xbclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
* code 15, then 0, 15, 7 and 8, each change in mid hold, and 15 from the first step on
vk0 k0s 0 pwl(0 {vdd} 9.6u {vdd} 9.601u 0 19.6u 0 19.601u {vdd} 39.6u {vdd} 39.601u 0 49.6u 0 49.601u {vdd})
vk1 k1s 0 pwl(0 {vdd} 9.6u {vdd} 9.601u 0 19.6u 0 19.601u {vdd} 39.6u {vdd} 39.601u 0 49.6u 0 49.601u {vdd})
vk2 k2s 0 pwl(0 {vdd} 9.6u {vdd} 9.601u 0 19.6u 0 19.601u {vdd} 39.6u {vdd} 39.601u 0 49.6u 0 49.601u {vdd})
vk3 k3s 0 pwl(0 {vdd} 9.6u {vdd} 9.601u 0 19.6u 0 19.601u {vdd} 29.6u {vdd} 29.601u 0 39.6u 0 39.601u {vdd})
xbk0 k0s 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1s 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2s 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3s 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2
vfw fws 0 {vdd}
xbfw fws 0 0 vddb vddb fw sky130_fd_sc_hd__buf_2

xdut vdd 0 vinp vinn voutp voutn vcm vthp vthn ibias clk k3 k2 k1 k0 fw trip duragc_chan
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
save all
tran 50n 90u 0 250n
set wr_singlescale
set wr_vecnames
wrdata stress.dat all
.endc
.end
