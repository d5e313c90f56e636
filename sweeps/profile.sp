duragc cost of a channel period: the main bench's drive for six periods, with ngspice's resource counts
.include $ROOT/netlist/duragc_chan.spice

.param per=10u t0=100n gain=8 apk={0.6/gain} ftone={3/(20*per)}

vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 1k
vthpsrc vthps 0 {vdd/2+0.2}
vthnsrc vthns 0 {vdd/2-0.2}
rthp vthps vthp 1k
rthn vthns vthn 1k
ibias vdd ibias 10u

vsig sig 0 sin(0 {apk} {ftone})
bp inps 0 v={vdd/2+v(sig)/2}
bn inns 0 v={vdd/2-v(sig)/2}
rinp inps vinp 1k
rinn inns vinn 1k

* code 8 and fw through kit buffers
vclk clks 0 pulse(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
xbclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
vkhigh khs 0 {vdd}
vklow kls 0 0
xbhigh khs 0 0 vddb vddb khigh sky130_fd_sc_hd__buf_2
xblow kls 0 0 vddb vddb klow sky130_fd_sc_hd__buf_2
vfw fws 0 {vdd}
xbfw fws 0 0 vddb vddb fw sky130_fd_sc_hd__buf_2

xdut vdd 0 vinp vinn voutp voutn vcm vthp vthn ibias clk klow khigh khigh khigh fw trip duragc_chan
cloadp voutp 0 1p
cloadn voutn 0 1p

.tran 50n 60.1u 0 250n

.control
set num_threads=1
save v(xdut.p2)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata profile.dat v(xdut.p2)
.endc
.end
