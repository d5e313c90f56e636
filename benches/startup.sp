duragc start-up: supply ramp over 10 us with every node at 0 V, code 8, dc input
.include $ROOT/netlist/duragc_chan.spice

.param per=10u t0=100n vin=0.05

* supply and bench references ramp together
vdd vdd 0 pwl(0 0 10u {vdd})
bcms vcms 0 v={v(vdd)/2}
rvcm vcms vcm 1k
bthps vthps 0 v={v(vdd)/2+0.2}
bthns vthns 0 v={v(vdd)/2-0.2}
rthp vthps vthp 1k
rthn vthns vthn 1k
ibias vdd ibias pwl(0 0 10u 10u)

vsig sig 0 {vin}
bp inps 0 v={v(vdd)/2+v(sig)/2}
bn inns 0 v={v(vdd)/2-v(sig)/2}
rinp inps vinp 1k
rinn inns vinn 1k

vclk clks 0 pulse(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
xbclk clks 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xbhi vdd 0 0 vdd vdd khigh sky130_fd_sc_hd__buf_2
xblo 0 0 0 vdd vdd klow sky130_fd_sc_hd__buf_2
xbfw vdd 0 0 vdd vdd fw sky130_fd_sc_hd__buf_2

xdut vdd 0 vinp vinn voutp voutn vcm vthp vthn ibias clk klow khigh khigh khigh fw trip duragc_chan
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
save v(voutp) v(voutn) v(sig) v(xdut.p2) v(xdut.p1e)
tran 50n 150.2u 0 250n uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(voutp) v(voutn) v(sig) v(xdut.p2) v(xdut.p1e)
.endc
.end
