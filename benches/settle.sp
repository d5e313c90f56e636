duragc settling and droop: 1 V differential steps at code 16, held for a normal period and for 50 us
.include $ROOT/netlist/duragc_chan.spice

.param per=10u t0=100n

vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 1k
vthpsrc vthps 0 {vdd/2+0.25}
vthnsrc vthns 0 {vdd/2-0.25}
rthp vthps vthp 1k
rthn vthns vthn 1k
ibias vdd ibias 10u

* six warm-up periods at zero, then +1 V, -1 V, and again both with hold lengthened to 50 us
vsig sig 0 pwl(0 0 57.6u 0 57.601u 0.0625 67.6u 0.0625 67.601u -0.0625 77.6u -0.0625 77.601u 0.0625
+ 120u 0.0625 120.001u -0.0625)
bp inps 0 v={vdd/2+v(sig)/2}
bn inns 0 v={vdd/2-v(sig)/2}
rinp inps vinp 1k
rinn inns vinn 1k

vclk clks 0 pwl(0 0 0.1u 0 0.101u {vdd} 5.1u {vdd} 5.101u 0 10.1u 0 10.101u {vdd} 15.1u {vdd} 15.101u 0
+ 20.1u 0 20.101u {vdd} 25.1u {vdd} 25.101u 0 30.1u 0 30.101u {vdd} 35.1u {vdd} 35.101u 0
+ 40.1u 0 40.101u {vdd} 45.1u {vdd} 45.101u 0 50.1u 0 50.101u {vdd} 55.1u {vdd} 55.101u 0
+ 60.1u 0 60.101u {vdd} 65.1u {vdd} 65.101u 0 70.1u 0 70.101u {vdd} 75.1u {vdd} 75.101u 0
+ 80.1u 0 80.101u {vdd} 85.1u {vdd} 85.101u 0 135.1u 0 135.101u {vdd} 140.1u {vdd} 140.101u 0
+ 190.1u 0 190.101u {vdd} 195.1u {vdd})
xbclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
xbk clkk 0 0 vddb vddb kone sky130_fd_sc_hd__buf_2
vkone clkk 0 {vdd}
vfw fws 0 {vdd}
xbfw fws 0 0 vddb vddb fw sky130_fd_sc_hd__buf_2

xdut vdd 0 vinp vinn voutp voutn vcm vthp vthn ibias clk kone kone kone kone fw trip duragc_chan
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
save v(voutp) v(voutn) v(sig) v(xdut.p2) v(xdut.p1e)
tran 50n 191u 0 250n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(voutp) v(voutn) v(sig) v(xdut.p2) v(xdut.p1e)
.endc
.end
