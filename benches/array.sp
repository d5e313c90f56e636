duragc array: sampling capacitance of every code against the feedback unit, both sides
* period 0 steps the outputs through the feedback units, period k + 1 steps the buses through units
* 0 to k, and period 17 steps the summing nodes along with the buses

.param per=160n step=0.25

vdd vdd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 100

* summing nodes held at vcm. Their currents are integrated on 1 pF by the simulator's own
* integration, so the charge read from v(qp) and v(qn) does not depend on the time step.
vsp sps 0 pulse({vdd/2} {vdd/2+step} {17*per+80n} 1n 1n 75n 1)
rsp sps sump 100
vsn sns 0 pulse({vdd/2} {vdd/2-step} {17*per+80n} 1n 1n 75n 1)
rsn sns sumn 100
fqp 0 qp vsp 1
cqp qp 0 1p
rqp qp 0 1e12
fqn 0 qn vsn 1
cqn qn 0 1p
rqn qn 0 1e12

vbp bps 0 pulse({vdd/2} {vdd/2+step} {per+80n} 1n 1n 75n {per})
rbp bps busp 100
vbn bns 0 pulse({vdd/2} {vdd/2-step} {per+80n} 1n 1n 75n {per})
rbn bns busn 100
vop ops 0 pulse({vdd/2} {vdd/2+step} 80n 1n 1n 75n 1)
rop ops outp 100
von ons 0 pulse({vdd/2} {vdd/2-step} 80n 1n 1n 75n 1)
ron ons outn 100

* hold configuration in period 0, sampling configuration with autozero open after it
vp1 p1s 0 pulse(0 {vdd} {per+5n} 1n 1n 1 2)
rp1 p1s p1 100
vp1b p1bs 0 pulse({vdd} 0 {per+5n} 1n 1n 1 2)
rp1b p1bs p1b 100
vp2 p2s 0 pulse({vdd} 0 {per+2n} 1n 1n 1 2)
rp2 p2s p2 100
vp2b p2bs 0 pulse(0 {vdd} {per+2n} 1n 1n 1 2)
rp2b p2bs p2b 100
rp1e 0 p1e 100
rp1eb vdd p1eb 100

vsel1 sels1 0 pulse(0 {vdd} {2*per+5n} 1n 1n 1 2)
rsel1 sels1 sel1 100
vsel2 sels2 0 pulse(0 {vdd} {3*per+5n} 1n 1n 1 2)
rsel2 sels2 sel2 100
vsel3 sels3 0 pulse(0 {vdd} {4*per+5n} 1n 1n 1 2)
rsel3 sels3 sel3 100
vsel4 sels4 0 pulse(0 {vdd} {5*per+5n} 1n 1n 1 2)
rsel4 sels4 sel4 100
vsel5 sels5 0 pulse(0 {vdd} {6*per+5n} 1n 1n 1 2)
rsel5 sels5 sel5 100
vsel6 sels6 0 pulse(0 {vdd} {7*per+5n} 1n 1n 1 2)
rsel6 sels6 sel6 100
vsel7 sels7 0 pulse(0 {vdd} {8*per+5n} 1n 1n 1 2)
rsel7 sels7 sel7 100
vsel8 sels8 0 pulse(0 {vdd} {9*per+5n} 1n 1n 1 2)
rsel8 sels8 sel8 100
vsel9 sels9 0 pulse(0 {vdd} {10*per+5n} 1n 1n 1 2)
rsel9 sels9 sel9 100
vsel10 sels10 0 pulse(0 {vdd} {11*per+5n} 1n 1n 1 2)
rsel10 sels10 sel10 100
vsel11 sels11 0 pulse(0 {vdd} {12*per+5n} 1n 1n 1 2)
rsel11 sels11 sel11 100
vsel12 sels12 0 pulse(0 {vdd} {13*per+5n} 1n 1n 1 2)
rsel12 sels12 sel12 100
vsel13 sels13 0 pulse(0 {vdd} {14*per+5n} 1n 1n 1 2)
rsel13 sels13 sel13 100
vsel14 sels14 0 pulse(0 {vdd} {15*per+5n} 1n 1n 1 2)
rsel14 sels14 sel14 100
vsel15 sels15 0 pulse(0 {vdd} {16*per+5n} 1n 1n 1 2)
rsel15 sels15 sel15 100

xdut vdd 0 busp busn sump sumn outp outn vcm sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 p1 p1b p1e p1eb p2 p2b duragc_array

.control
* the read times below follow per = 160n, late enough for the feedback switches' tail at ss_cold
set num_threads=1
save v(qp) v(qn)
tran 10n 2.88u

let t1 = 78e-9
let t2 = 155e-9
meas tran fbp0 find v(qp) at=$&t1
meas tran fbp1 find v(qp) at=$&t2
meas tran fbn0 find v(qn) at=$&t1
meas tran fbn1 find v(qn) at=$&t2
let qfbp = fbp1 - fbp0
let qfbn = fbn1 - fbn0
let cfbp = abs(qfbp) / 0.25 * 1000
let cfbn = abs(qfbn) / 0.25 * 1000
echo "cfb_p_ff = $&cfbp"
echo "cfb_n_ff = $&cfbn"

let worst_ratio = 0
let worst_side = 0
let k = 0
while k < 16
  let t1 = (k + 1) * 160e-9 + 78e-9
  let t2 = t1 + 77e-9
  meas tran p0 find v(qp) at=$&t1
  meas tran p1 find v(qp) at=$&t2
  meas tran n0 find v(qn) at=$&t1
  meas tran n1 find v(qn) at=$&t2
  let n = k + 1
  let ratio_p = (p1 - p0) / qfbp
  let ratio_n = (n1 - n0) / qfbn
  let err_p = abs(ratio_p - n) / n * 100
  let err_n = abs(ratio_n - n) / n * 100
  let side = abs(ratio_p - ratio_n) / n * 100
  let cs_p = ratio_p * cfbp
  let cs_n = ratio_n * cfbn
  echo "cs_p_$&n = $&cs_p"
  echo "cs_n_$&n = $&cs_n"
  if err_p > worst_ratio
    let worst_ratio = err_p
  end
  if err_n > worst_ratio
    let worst_ratio = err_n
  end
  if side > worst_side
    let worst_side = side
  end
  let k = k + 1
end

* all that loads a summing node but the selected units and the opamp's gate
meas tran sump0 find v(qp) at=2.798e-6
meas tran sump1 find v(qp) at=2.875e-6
meas tran sumn0 find v(qn) at=2.798e-6
meas tran sumn1 find v(qn) at=2.875e-6
let csump = abs(sump1 - sump0) / 0.25 * 1000
let csumn = abs(sumn1 - sumn0) / 0.25 * 1000
echo "csum_p_ff = $&csump"
echo "csum_n_ff = $&csumn"
echo "ratio_err_pct = $&worst_ratio"
echo "side_diff_pct = $&worst_side"
.endc
.end
