* two levels, one kit capacitor that is not a device of the rule
.subckt leaf vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nf=1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2
xc y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends leaf
.subckt pair vdd vss in out
x1 vdd vss in mid leaf
x2 vdd vss mid out leaf
.ends pair
xdut vdd 0 in out pair
