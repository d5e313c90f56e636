duragc main function: code 8 tone, detector at vth +/- 20 mV, late code step
.include $ROOT/netlist/duragc_chan.spice

.param per=10u t0=100n warm=2 ntone=20 ndc=4 nstep=3
.param vth=0.4 gain=8 apk={0.6/gain} ftone={3/(20*per)}
.param ttone={t0+warm*per} tdc={ttone+ntone*per} tstep={tdc+ndc*per}
* the record ends 1.5 us after the last judged hold, past the trip read 1 us after it
.param tend={tstep+nstep*per+1.5u}

* supplies and references, each through 1 kohm
vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 1k
vthpsrc vthps 0 {vdd/2+vth/2}
vthnsrc vthns 0 {vdd/2-vth/2}
rthp vthps vthp 1k
rthn vthns vthn 1k
ibias vdd ibias 10u

* input: tone, then dc steps changed in mid hold
bsig sig 0 v={apk*sin(2*pi*ftone*(time-ttone))*u(time-ttone)*u(tdc-time) + v(dcsig)}
vdc dcsig 0 pwl(0 0 {tdc-per/4} 0 {tdc-per/4+1n} 0.0525 {tdc+3*per/4} 0.0525 {tdc+3*per/4+1n} 0.0475
+ {tdc+7*per/4} 0.0475 {tdc+7*per/4+1n} -0.0525 {tdc+11*per/4} -0.0525 {tdc+11*per/4+1n} 0.0525
+ {tdc+15*per/4} 0.0525 {tdc+15*per/4+1n} 0.04)
bp inps 0 v={vdd/2+v(sig)/2}
bn inns 0 v={vdd/2-v(sig)/2}
rinp inps vinp 1k
rinn inns vinn 1k

* clock, code and fw through kit buffers
vclk clks 0 pulse(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
xbclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
vk0 k0s 0 pwl(0 {vdd} {tstep+per/2-21n} {vdd} {tstep+per/2-20n} 0)
vk1 k1s 0 pwl(0 {vdd} {tstep+per/2-21n} {vdd} {tstep+per/2-20n} 0)
vk2 k2s 0 pwl(0 {vdd} {tstep+per/2-21n} {vdd} {tstep+per/2-20n} 0)
vk3 k3s 0 pwl(0 0 {tstep+per/2-21n} 0 {tstep+per/2-20n} {vdd})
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
save v(voutp) v(voutn) v(sig) v(trip) v(fw) v(xdut.p2) v(xdut.p1e) i(vdd) v(vthp) v(vthn)
run
set wr_singlescale
set wr_vecnames
wrdata main.dat v(voutp) v(voutn) v(sig) v(trip) v(fw) v(xdut.p2) v(xdut.p1e) i(vdd) v(vthp) v(vthn)
.endc
.end
