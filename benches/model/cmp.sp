duragc model block run: trip points of xcmp and the crossed xcmpn at the default threshold, wide bisection, comparator load in hold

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

xpos vdd 0 p2 p2b p2e p2eb pth pthb strobe trippos inppos innpos refpspos refnspos vcms trial th1={vth} th2={vth} th3={vth}
xneg vdd 0 p2 p2b p2e p2eb pth pthb strobe tripneg inpneg innneg refpsneg refnsneg vcms trial_neg th1={vth} th2={vth} th3={vth}

* load in hold: a third comparator held in p2 with 0.2 V/us triangles on its inputs from
* 20 us, read from the currents of the rising and falling ramps so that leakage cancels
vhp holdp 0 pwl(0 {vdd/2} 20u {vdd/2} 20.5u {vdd/2+0.1} 21.5u {vdd/2-0.1} 22.5u {vdd/2+0.1} 23u {vdd/2})
vhn holdn 0 pwl(0 {vdd/2} 20u {vdd/2} 20.5u {vdd/2-0.1} 21.5u {vdd/2+0.1} 22.5u {vdd/2-0.1} 23u {vdd/2})
xhold vdd 0 holdp holdn vcms vcms vcms vdd 0 vdd 0 0 vdd 0 holdab holdbl duragc_cmp

.tran 50n {tstop}

.control
set num_threads=1
save v(p2e) v(strobe) v(trippos) v(tripneg) v(inppos) v(innpos) v(inpneg) v(innneg)
+ v(refpspos) v(refnspos) v(refpsneg) v(refnsneg) i(vhp) i(vhn)
run
meas tran fallp avg i(vhp) from=20.6u to=21.4u
meas tran risep avg i(vhp) from=21.6u to=22.4u
meas tran falln avg i(vhn) from=21.6u to=22.4u
meas tran risen avg i(vhn) from=20.6u to=21.4u
let choldp = 1e15 * (fallp - risep) / 0.4e6
let choldn = 1e15 * (falln - risen) / 0.4e6
echo "c_hold_p_ff = $&choldp"
echo "c_hold_n_ff = $&choldn"
set wr_singlescale
set wr_vecnames
wrdata cmp.dat v(p2e) v(strobe) v(trippos) v(tripneg) v(inppos) v(innpos) v(inpneg) v(innneg)
+ v(refpspos) v(refnspos) v(refpsneg) v(refnsneg)
.endc
.end
