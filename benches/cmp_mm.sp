duragc comparator under mismatch: trip points of xcmp and of the crossed xcmpn by bisection

.param th=0.2
.param per=10u t0=100n nwarm=1 nsteps=6 ncases=1 nsat=0 rout=3k first=8m
.param tcase={t0+(nwarm-1)*per+per/4} tsat={tcase+ncases*nsteps*per}
.param tstop={t0+(nwarm+ncases*nsteps+nsat-0.6)*per}

.include $ROOT/benches/cmp_trial.spice

vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vcms vcms 0 {vdd/2}

* clock and phases as in the cmp bench
vclk clks 0 pulse(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
xbclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb pth pthb strobe duragc_clkgen
cp1 p1 0 80f
cp1b p1b 0 80f
cp1e p1e 0 40f
cp1eb p1eb 0 40f
cp2 p2 0 80f
cp2b p2b 0 80f

* the tested values reach +-15.5 mV in 6 samples to within 0.25 mV, about 9 sigma of the offset
xpos vdd 0 p2 p2b p2e p2eb pth pthb strobe trip1 inp1 inn1 refps1 refns1 vcms trial th1={th} th2={th} th3={th}
xneg vdd 0 p2 p2b p2e p2eb pth pthb strobe trip2 inp2 inn2 refps2 refns2 vcms trial_neg th1={th} th2={th} th3={th}

* nothing moves between the clock edges, so the step limit is longer than in the cmp bench
.tran 50n {tstop} 0 250n

.control
set num_threads=1
save v(p2e) v(strobe) v(trip1) v(trip2) v(inp1) v(inn1) v(inp2) v(inn2) v(refps1) v(refns1) v(refps2) v(refns2)
run
set wr_singlescale
set wr_vecnames
wrdata cmp_mm.dat v(p2e) v(strobe) v(trip1) v(trip2) v(inp1) v(inn1) v(inp2) v(inn2) v(refps1) v(refns1) v(refps2) v(refns2)
.endc
.end
