duragc overload recovery: code 16, half-scale samples around five samples at each rail
.include $ROOT/netlist/duragc_chan.spice

.param per=10u t0=100n warm=2 half={0.5/16}
* sample n sees the level set in mid hold before it
.param tend={t0+18*per+1u}

* supplies and references, each through 1 kohm
vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 1k
vthpsrc vthps 0 {vdd/2+0.25}
vthnsrc vthns 0 {vdd/2-0.25}
rthp vthps vthp 1k
rthn vthns vthn 1k
ibias vdd ibias 10u

* warm-up and reference: +half, -half, +half, -half
* positive overload: samples 4 to 8, then -half, +half
* negative overload: samples 11 to 15, then +half, -half
vsig sig 0 pwl(0 {half} {t0+1*per-per/4} {half} {t0+1*per-per/4+1n} {-half}
+ {t0+2*per-per/4} {-half} {t0+2*per-per/4+1n} {half} {t0+3*per-per/4} {half} {t0+3*per-per/4+1n} {-half}
+ {t0+4*per-per/4} {-half} {t0+4*per-per/4+1n} {vdd} {t0+9*per-per/4} {vdd} {t0+9*per-per/4+1n} {-half}
+ {t0+10*per-per/4} {-half} {t0+10*per-per/4+1n} {half} {t0+11*per-per/4} {half} {t0+11*per-per/4+1n} {-vdd}
+ {t0+16*per-per/4} {-vdd} {t0+16*per-per/4+1n} {half} {t0+17*per-per/4} {half} {t0+17*per-per/4+1n} {-half})
bp inps 0 v={vdd/2+v(sig)/2}
bn inns 0 v={vdd/2-v(sig)/2}
rinp inps vinp 1k
rinn inns vinn 1k

* clock, code and fw through kit buffers
vclk clks 0 pulse(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
xbclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
vkone kones 0 {vdd}
xbk kones 0 0 vddb vddb kone sky130_fd_sc_hd__buf_2
vfw fws 0 {vdd}
xbfw fws 0 0 vddb vddb fw sky130_fd_sc_hd__buf_2

xdut vdd 0 vinp vinn voutp voutn vcm vthp vthn ibias clk kone kone kone kone fw trip duragc_chan
cloadp voutp 0 1p
cloadn voutn 0 1p

.tran 50n {tend} 0 250n

.control
set num_threads=1
save v(voutp) v(voutn) v(sig) v(xdut.p2) v(xdut.p1e) v(xdut.sump) v(xdut.sumn)
run
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(voutp) v(voutn) v(sig) v(xdut.p2) v(xdut.p1e) v(xdut.sump) v(xdut.sumn)
.endc
.end
