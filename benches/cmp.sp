duragc comparator: trip point by bisection at three thresholds, node extremes at saturation

.param per=10u t0=100n nwarm=1 nsteps=7 ncases=3 nsat=3 rout=3k first=4m
.param tcase={t0+(nwarm-1)*per+per/4} tsat={tcase+ncases*nsteps*per}
.param tstop={t0+(nwarm+ncases*nsteps+nsat-0.4)*per}

.include $ROOT/benches/cmp_trial.spice

vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vcms vcms 0 {vdd/2}

* clock through a kit buffer, phases from the clock generator with the channel's switch gates on p1 and p2
vclk clks 0 pulse(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
xbclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb pth pthb strobe duragc_clkgen
cp1 p1 0 80f
cp1b p1b 0 80f
cp1e p1e 0 40f
cp1eb p1eb 0 40f
cp2 p2 0 80f
cp2b p2b 0 80f

* output common mode 50 mV above and below vcm
xhigh vdd 0 p2 p2b p2e p2eb pth pthb strobe trip1 inp1 inn1 refps1 refns1 vcms trial shift=0.05 pol=1
xlow vdd 0 p2 p2b p2e p2eb pth pthb strobe trip2 inp2 inn2 refps2 refns2 vcms trial shift=-0.05 pol=-1

.tran 50n {tstop}

.control
set num_threads=1
save v(p2e) v(strobe) v(trip1) v(trip2) v(inp1) v(inn1) v(inp2) v(inn2) v(refps1) v(refns1) v(refps2) v(refns2)
+ v(xhigh.xcmp.ap) v(xhigh.xcmp.an) v(xhigh.xcmp.lp) v(xhigh.xcmp.ln) v(xhigh.xcmp.tail) v(xhigh.xcmp.dp)
+ v(xhigh.xcmp.dn) v(xhigh.xcmp.sp) v(xhigh.xcmp.sn) v(xhigh.xcmp.snb) v(xhigh.xcmp.spb) v(xhigh.xcmp.setm)
+ v(xhigh.xcmp.resetm) v(xhigh.xcmp.setn) v(xhigh.xcmp.resetn) v(xhigh.aboveb) v(xhigh.belowb)
+ v(xhigh.strobe_neg) v(xhigh.xtrip.strobeb) v(xhigh.xtrip.strobed) v(xhigh.xtrip.x) v(xhigh.xtrip.xb)
+ v(xhigh.xtrip.fw_eff) v(xhigh.xtrip.snb) v(xhigh.xtrip.sn1) v(xhigh.xtrip.sn2) v(xhigh.xtrip.set)
+ v(xhigh.xtrip.setm) v(xhigh.xtrip.resm) v(xhigh.xtrip.reset) v(xhigh.xtrip.resn) v(xhigh.xtrip.qm)
+ v(xhigh.xtrip.q) v(xhigh.xtrip.qbm) v(xhigh.xtrip.qb) v(xhigh.xtrip.tripb)
run

* extremes of every node inside one comparator and its trip latch, read by the post script
foreach node xhigh.xcmp.ap xhigh.xcmp.an xhigh.xcmp.lp xhigh.xcmp.ln xhigh.xcmp.tail xhigh.xcmp.dp xhigh.xcmp.dn xhigh.xcmp.sp xhigh.xcmp.sn xhigh.xcmp.snb xhigh.xcmp.spb xhigh.xcmp.setm xhigh.xcmp.resetm xhigh.xcmp.setn xhigh.xcmp.resetn xhigh.aboveb xhigh.belowb xhigh.strobe_neg xhigh.xtrip.strobeb xhigh.xtrip.strobed xhigh.xtrip.x xhigh.xtrip.xb xhigh.xtrip.fw_eff xhigh.xtrip.snb xhigh.xtrip.sn1 xhigh.xtrip.sn2 xhigh.xtrip.set xhigh.xtrip.setm xhigh.xtrip.resm xhigh.xtrip.reset xhigh.xtrip.resn xhigh.xtrip.qm xhigh.xtrip.q xhigh.xtrip.qbm xhigh.xtrip.qb xhigh.xtrip.tripb trip1
  let top = maximum(v($node))
  let bottom = minimum(v($node))
  echo extreme $node $&top $&bottom
end

set wr_singlescale
set wr_vecnames
wrdata cmp.dat v(p2e) v(strobe) v(trip1) v(trip2) v(inp1) v(inn1) v(inp2) v(inn2) v(refps1) v(refns1) v(refps2) v(refns2)
.endc
.end
