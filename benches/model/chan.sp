duragc model comparison: zero sample at code 16, then 0.5 V differential output at codes 1, 8 and 16
.include $ROOT/netlist/duragc_chan.spice

.param per=10u t0=100n warm=2
.param tcode={t0+(warm+1)*per-per/4} tend={tcode+3.25*per+0.1u}

vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 1k
vthpsrc vthps 0 {vdd/2+0.25}
vthnsrc vthns 0 {vdd/2-0.25}
rthp vthps vthp 1k
rthn vthns vthn 1k
ibias vdd ibias 10u

* source for code N is 0.5/N, changed in mid hold before its sample
vsig sig 0 pwl(0 0 {tcode} 0 {tcode+1n} 0.5 {tcode+per} 0.5 {tcode+per+1n} 0.0625
+ {tcode+2*per} 0.0625 {tcode+2*per+1n} 0.03125)
bp inps 0 v={vdd/2+v(sig)/2}
bn inns 0 v={vdd/2-v(sig)/2}
rinp inps vinp 1k
rinn inns vinn 1k

* k = 15 for the zero sample, then 0, 7 and 15, each set in mid hold
vclk clks 0 pulse(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
xbclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
vk0 k0s 0 pwl(0 {vdd} {tcode} {vdd} {tcode+1n} 0 {tcode+per} 0 {tcode+per+1n} {vdd})
vk1 k1s 0 pwl(0 {vdd} {tcode} {vdd} {tcode+1n} 0 {tcode+per} 0 {tcode+per+1n} {vdd})
vk2 k2s 0 pwl(0 {vdd} {tcode} {vdd} {tcode+1n} 0 {tcode+per} 0 {tcode+per+1n} {vdd})
vk3 k3s 0 pwl(0 {vdd} {tcode} {vdd} {tcode+1n} 0 {tcode+2*per} 0 {tcode+2*per+1n} {vdd})
xbk0 k0s 0 0 vddb vddb k0 sky130_fd_sc_hd__buf_2
xbk1 k1s 0 0 vddb vddb k1 sky130_fd_sc_hd__buf_2
xbk2 k2s 0 0 vddb vddb k2 sky130_fd_sc_hd__buf_2
xbk3 k3s 0 0 vddb vddb k3 sky130_fd_sc_hd__buf_2
vfw fws 0 {vdd}
xbfw fws 0 0 vddb vddb fw sky130_fd_sc_hd__buf_2

xdut vdd 0 vinp vinn voutp voutn vcm vthp vthn ibias clk k3 k2 k1 k0 fw trip duragc_chan
cloadp voutp 0 1p
cloadn voutn 0 1p

.tran 50n {tend} 0 250n

.control
set num_threads=1
save v(voutp) v(voutn) v(sig) v(xdut.p2) v(xdut.p1e)
run
set wr_singlescale
set wr_vecnames
wrdata chan.dat v(voutp) v(voutn) v(sig) v(xdut.p2) v(xdut.p1e)
.endc
.end
