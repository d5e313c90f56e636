duragc model block run: leakage into the summing nodes in hold, code 16, outputs at 1 V differential

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vbus bus 0 {vdd/2}
vsel sel 0 {vdd}

* hold phase
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

vsump sump 0 {vdd/2}
vsumn sumn 0 {vdd/2}
voutp outp 0 {vdd/2+0.5}
voutn outn 0 {vdd/2-0.5}
xdut vdd 0 bus bus sump sumn outp outn vcm sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ p1 p1b p1e p1eb p2 p2b duragc_array

.control
set num_threads=1
op
let leak = i(vsump) - i(vsumn)
echo "leak_a = $&leak"
.endc
.end
