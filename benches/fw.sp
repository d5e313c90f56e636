duragc full-wave mode: code 1, decisions at vth +/- 20 mV of both signs, fw set, cleared and changed near strobes
.include $ROOT/netlist/duragc_chan.spice

.param per=10u t0=100n warm=2 nsample=12
.param vth=0.4 hi={vth+0.02} lo={vth-0.02}
.param ts={t0+warm*per} tend={ts+nsample*per+1.5u}
* fw edges meant to land just before a strobe end this long after the period starts, and the
* strobe follows them by about 4 ns at ff_hot, 11 ns at tt and 28 ns at ss_cold
.param tfw=14n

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

* held samples hi, -hi, lo, -lo, -hi, -hi, hi, -lo, lo, -hi, -hi, -hi, each set in mid hold
vsig sig 0 pwl(0 0 {ts-per/4} 0 {ts-per/4+1n} {hi}
+ {ts+3*per/4} {hi} {ts+3*per/4+1n} {-hi}
+ {ts+per+3*per/4} {-hi} {ts+per+3*per/4+1n} {lo}
+ {ts+2*per+3*per/4} {lo} {ts+2*per+3*per/4+1n} {-lo}
+ {ts+3*per+3*per/4} {-lo} {ts+3*per+3*per/4+1n} {-hi}
+ {ts+5*per+3*per/4} {-hi} {ts+5*per+3*per/4+1n} {hi}
+ {ts+6*per+3*per/4} {hi} {ts+6*per+3*per/4+1n} {-lo}
+ {ts+7*per+3*per/4} {-lo} {ts+7*per+3*per/4+1n} {lo}
+ {ts+8*per+3*per/4} {lo} {ts+8*per+3*per/4+1n} {-hi})
bp inps 0 v={vdd/2+v(sig)/2}
bn inns 0 v={vdd/2-v(sig)/2}
rinp inps vinp 1k
rinn inns vinn 1k

* clock, code 1 and fw through kit buffers
vclk clks 0 pulse(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
xbclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
vkzero kzs 0 0
xbk kzs 0 0 vddb vddb kzero sky130_fd_sc_hd__buf_2

* fw falls just before the strobe that decides the sixth sample, rises inside the hold of the tenth,
* falls while the negative comparator holds that sample's 1, and rises just before the last strobe
vfw fws 0 pwl(0 {vdd} {ts+6*per+tfw-1n} {vdd} {ts+6*per+tfw} 0
+ {ts+9*per+0.65*per} 0 {ts+9*per+0.65*per+1n} {vdd}
+ {ts+10*per+200n} {vdd} {ts+10*per+201n} 0
+ {ts+12*per+tfw-1n} 0 {ts+12*per+tfw} {vdd})
xbfw fws 0 0 vddb vddb fw sky130_fd_sc_hd__buf_2

xdut vdd 0 vinp vinn voutp voutn vcm vthp vthn ibias clk kzero kzero kzero kzero fw trip duragc_chan
cloadp voutp 0 1p
cloadn voutn 0 1p

.tran 50n {tend} 0 250n

.control
set num_threads=1
save v(voutp) v(voutn) v(trip) v(fw) v(xdut.p2) v(xdut.p1e) v(xdut.strobe) v(xdut.strobe_neg) i(vdd) v(vthp) v(vthn)
run
set wr_singlescale
set wr_vecnames
wrdata fw.dat v(voutp) v(voutn) v(trip) v(fw) v(xdut.p2) v(xdut.p1e) v(xdut.strobe) v(xdut.strobe_neg) i(vdd) v(vthp) v(vthn)
.endc
.end
