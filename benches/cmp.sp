duragc comparator: trip point by bisection at three thresholds, node extremes at saturation

.param per=10u t0=100n nwarm=1 nsteps=7 ncases=3 nsat=3 rout=3k first=4m
.param tcase={t0+(nwarm-1)*per+per/4} tsat={tcase+ncases*nsteps*per}
.param tstop={t0+(nwarm+ncases*nsteps+nsat-0.4)*per}

* one comparator whose input follows a bisection on its own decisions, around thresholds of 0.2, 0.4
* and 0.8 V, then saturated outputs of alternating polarity (first sign set by pol)
.subckt trial vdd vss p2 p2b p2e p2eb pth pthb strobe trip inp inn refps refns vcms shift=0 pol=1

* bisection state, moved once a period while the window is high: by +-first/2^j after the
* j-th sample of a case, and back to zero after the last one
vwindow window vss pulse(0 1 {t0+per/4} 10n 10n 100n {per})
bcount count vss v={floor((time-t0-per/8)/per) - nwarm}
bindex index vss v={v(count) - nsteps*floor((v(count)+0.5)/nsteps)}
bstep vss state i={v(window) * (v(index) < nsteps-1.5
+ ? 1n/110n * first * pow(2, -v(index)) * (vdd/2 - v(trip)) / (vdd/2)
+ : -v(state))}
cstate state vss 1n
rstate state vss 1g

* threshold of each case, then the saturation phase
vth threshold vss pwl(0 0.2 {tcase+nsteps*per} 0.2 {tcase+nsteps*per+1n} 0.4
+ {tcase+2*nsteps*per} 0.4 {tcase+2*nsteps*per+1n} 0.8)
vsat saturated vss pwl(0 0 {tsat} 0 {tsat+1n} 1)
vsign sign vss pwl(0 {pol} {tsat+per} {pol} {tsat+per+1n} {-pol} {tsat+2*per} {-pol} {tsat+2*per+1n} {pol})

bp inps vss v={(1-v(saturated)) * (vdd/2 + shift + (v(threshold) + v(state))/2) + v(saturated) * vdd/2 * (1 + v(sign))}
bn inns vss v={(1-v(saturated)) * (vdd/2 + shift - (v(threshold) + v(state))/2) + v(saturated) * vdd/2 * (1 - v(sign))}
rinp inps inp {rout}
rinn inns inn {rout}
cloadp inp vss 1p
cloadn inn vss 1p
bthp refps vss v={vdd/2 + v(threshold)/2}
bthn refns vss v={vdd/2 - v(threshold)/2}
rrefp refps refp 1k
rrefn refns refn 1k
rvcm vcms vcm 1k
xcmp vdd vss inp inn refp refn vcm p2 p2b p2e p2eb pth pthb strobe trip tripb duragc_cmp
.ends trial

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
+ v(xhigh.xcmp.resetm) v(xhigh.xcmp.setb) v(xhigh.xcmp.resetb) v(xhigh.xcmp.tripm) v(xhigh.xcmp.tripbm) v(xhigh.tripb)
run

* extremes of every node inside one comparator, read by the post script
foreach node xhigh.xcmp.ap xhigh.xcmp.an xhigh.xcmp.lp xhigh.xcmp.ln xhigh.xcmp.tail xhigh.xcmp.dp xhigh.xcmp.dn xhigh.xcmp.sp xhigh.xcmp.sn xhigh.xcmp.snb xhigh.xcmp.spb xhigh.xcmp.setm xhigh.xcmp.resetm xhigh.xcmp.setb xhigh.xcmp.resetb xhigh.xcmp.tripm xhigh.xcmp.tripbm trip1 xhigh.tripb
  let top = maximum(v($node))
  let bottom = minimum(v($node))
  echo extreme $node $&top $&bottom
end

set wr_singlescale
set wr_vecnames
wrdata cmp.dat v(p2e) v(strobe) v(trip1) v(trip2) v(inp1) v(inn1) v(inp2) v(inn2) v(refps1) v(refns1) v(refps2) v(refns2)
.endc
.end
