* one comparator whose input follows a bisection on its own decisions, around three thresholds, then saturated outputs of alternating polarity (first sign set by pol); trial_neg is xcmpn, with voutn on inp and the bisection on voutn - voutp
.subckt trial vdd vss p2 p2b p2e p2eb pth pthb strobe trip inp inn refps refns vcms shift=0 pol=1
+ th1=0.2 th2=0.4 th3=0.8
xsource vss trip inp inn refps refns refp refn vcms vcm bisection shift={shift} pol={pol} th1={th1} th2={th2} th3={th3}
xcmp vdd vss inp inn refp refn vcm p2 p2b p2e p2eb pth pthb strobe aboveb belowb duragc_cmp
xtrip vdd vss vss strobe strobe_neg aboveb belowb vdd vdd trip duragc_trip
.ends trial

.subckt trial_neg vdd vss p2 p2b p2e p2eb pth pthb strobe trip voutn voutp refps refns vcms shift=0 pol=1
+ th1=0.2 th2=0.4 th3=0.8
xsource vss trip voutn voutp refps refns refp refn vcms vcm bisection shift={shift} pol={pol} th1={th1} th2={th2} th3={th3}
xcmp vdd vss voutn voutp refp refn vcm p2 p2b p2e p2eb pth pthb strobe aboveb belowb duragc_cmp
xtrip vdd vss vss strobe strobe_neg aboveb belowb vdd vdd trip duragc_trip
.ends trial_neg

* sources of the held output and the references; high is the node that rises with the tested value
.subckt bisection vss trip high low refps refns refp refn vcms vcm shift=0 pol=1 th1=0.2 th2=0.4 th3=0.8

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
vth threshold vss pwl(0 {th1} {tcase+nsteps*per} {th1} {tcase+nsteps*per+1n} {th2}
+ {tcase+2*nsteps*per} {th2} {tcase+2*nsteps*per+1n} {th3})
vsat saturated vss pwl(0 0 {tsat} 0 {tsat+1n} 1)
vsign sign vss pwl(0 {pol} {tsat+per} {pol} {tsat+per+1n} {-pol} {tsat+2*per} {-pol} {tsat+2*per+1n} {pol})

bp highs vss v={(1-v(saturated)) * (vdd/2 + shift + (v(threshold) + v(state))/2) + v(saturated) * vdd/2 * (1 + v(sign))}
bn lows vss v={(1-v(saturated)) * (vdd/2 + shift - (v(threshold) + v(state))/2) + v(saturated) * vdd/2 * (1 - v(sign))}
rhigh highs high {rout}
rlow lows low {rout}
chigh high vss 1p
clow low vss 1p
bthp refps vss v={vdd/2 + v(threshold)/2}
bthn refns vss v={vdd/2 - v(threshold)/2}
rrefp refps refp 1k
rrefn refns refn 1k
rvcm vcms vcm 1k
.ends bisection
