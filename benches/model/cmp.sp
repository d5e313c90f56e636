duragc model block run: comparator trip point at the default threshold, wide bisection

* the bisection reaches 1 V on either side of the threshold, so a comparator that trips far
* from it is still located
.param per=10u t0=100n nwarm=1 nsteps=14 ncases=1 nsat=0 rout=3k first=0.5 vth=0.5
.param tcase={t0+(nwarm-1)*per+per/4} tsat={tcase+ncases*nsteps*per}
.param tstop={t0+(nwarm+ncases*nsteps+nsat-0.4)*per}

.include $ROOT/benches/cmp_trial.spice

vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vcms vcms 0 {vdd/2}

vclk clks 0 pulse(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
xbclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb pth pthb strobe duragc_clkgen
cp1 p1 0 80f
cp1b p1b 0 80f
cp1e p1e 0 40f
cp1eb p1eb 0 40f
cp2 p2 0 80f
cp2b p2b 0 80f

xtrial vdd 0 p2 p2b p2e p2eb pth pthb strobe trip inp inn refps refns vcms trial th1={vth} th2={vth} th3={vth}

.tran 50n {tstop}

.control
set num_threads=1
save v(p2e) v(strobe) v(trip) v(inp) v(inn) v(refps) v(refns)
run
set wr_singlescale
set wr_vecnames
wrdata cmp.dat v(p2e) v(strobe) v(trip) v(inp) v(inn) v(refps) v(refns)
.endc
.end
