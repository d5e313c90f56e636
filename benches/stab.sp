duragc stability: loop gains of the p1, p2 and cmfb loops, opamp gain against swing
.include $ROOT/benches/static_channel.spice

vdd vdd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 1k
ibias vdd ibias 10u
rinp vcms vinp 1k
rinn vcms vinn 1k
vsel sel 0 {vdd}

* phases, altered per configuration
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

xs vdd 0 vinp vinn voutp voutn vcm ibias p1 p1b p1e p1eb p2 p2b sel sump sumn busp busn oinp oinn vcmfb cmfbota ibn
+ voutp voutn duragc_static
cloadp voutp 0 1p
cloadn voutn 0 1p

* loop breaks at the opamp gates. the summing nodes are far stiffer than the opamp gates, so
* a voltage injection alone gives the differential loop gain. the cmfb caps and the sink
* gates are alike, so the common-mode loop takes voltage and current injection
vip oinp sumn dc 0 ac 0
vin oinn sump dc 0 ac 0
vcmi cmfbota vcmfb dc 0 ac 0
icmi 0 cmfbota dc 0 ac 0

* dc fixtures, open above a few khz: the switched-capacitor loop's steady state for
* vcmfb, and dc paths for the nodes that float in hold
bfix fix 0 v=v(ibn)+(v(voutp)+v(voutn))/2-v(vcm)
rfix fix cmfbota 1g
rdcp voutp sump 1g
rdcn voutn sumn 1g
rbusp busp vcm 1g
rbusn busn vcm 1g

* opamp alone in resistive feedback for gain against swing, with the same cm fixture
ibias2 vdd ibias2 10u
xbias2 vdd 0 ibias2 ibn2 ibcas2 duragc_bias
xota2 vdd 0 ainp ainn aoutp aoutn acmfb ibn2 ibcas2 duragc_ota
vdiff dsrc 0 0
bsrcp srcp 0 v={vdd/2}+v(dsrc)/2
bsrcn srcn 0 v={vdd/2}-v(dsrc)/2
rin1 srcp ainn 1meg
rin2 srcn ainp 1meg
rfb1 aoutp ainn 100meg
rfb2 aoutn ainp 100meg
bfix2 fix2 0 v=v(ibn2)+(v(aoutp)+v(aoutn))/2-{vdd/2}
rfix2 fix2 acmfb 1k

.control
set num_threads=1
let vsup = @vdd[dc]

* hold phase
alter @vip[acmag] = 0.5
alter @vin[acmag] = -0.5
ac dec 20 1k 1g
let loop = -(v(sumn)-v(sump))/(v(oinp)-v(oinn))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_p2 when loop_db=0 fall=1
meas ac ph_p2 find loop_ph at=f_p2
let pm = 180 + ph_p2
echo "pm_p2_deg = $&pm"
echo "f_p2_hz = $&f_p2"
set margin_p2 = "$&pm"
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vcmi[acmag] = 1
ac dec 20 1k 1g
let tv = -v(vcmfb)/v(cmfbota)
set voltage_plot = $curplot
alter @vcmi[acmag] = 0
alter @icmi[acmag] = 1
ac dec 20 1k 1g
let ti = i(vcmi)/(1 - i(vcmi))
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_cm2 when loop_db=0 fall=1
meas ac ph_cm2 find loop_ph at=f_cm2
let pm = 180 + ph_cm2
echo "pm_cm2_deg = $&pm"
set margin_cm2 = "$&pm"
alter @icmi[acmag] = 0

* sampling phase
alter @vp1[dc] = vsup
alter @vp1b[dc] = 0
alter @vp1e[dc] = vsup
alter @vp1eb[dc] = 0
alter @vp2[dc] = 0
alter @vp2b[dc] = vsup
alter @vcmi[acmag] = 1
ac dec 20 1k 1g
let tv = -v(vcmfb)/v(cmfbota)
set voltage_plot = $curplot
alter @vcmi[acmag] = 0
alter @icmi[acmag] = 1
ac dec 20 1k 1g
let ti = i(vcmi)/(1 - i(vcmi))
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_cm1 when loop_db=0 fall=1
meas ac ph_cm1 find loop_ph at=f_cm1
let pm = 180 + ph_cm1
echo "pm_cm1_deg = $&pm"
set margin_cm1 = "$&pm"
alter @icmi[acmag] = 0
alter @vip[acmag] = 0.5
alter @vin[acmag] = -0.5
ac dec 20 1k 1g
let loop = -(v(sumn)-v(sump))/(v(oinp)-v(oinn))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac f_p1 when loop_db=0 fall=1
meas ac ph_p1 find loop_ph at=f_p1
let pm = 180 + ph_p1
echo "pm_p1_deg = $&pm"
echo "f_p1_hz = $&f_p1"
set margin_p1 = "$&pm"

compose margins values $margin_p1 $margin_p2 $margin_cm1 $margin_cm2
let pm_deg = vecmin(margins)
echo "pm_deg = $&pm_deg"

* opamp gain against output swing
dc vdiff -0.0125 0.0125 0.0001
let vod = v(aoutp)-v(aoutn)
let gain = deriv(vod)/deriv(v(ainp)-v(ainn))
let gain_db = db(abs(gain)+1e-9)
meas dc a0_meas find gain_db when vod=0
meas dc a25p find gain_db when vod=0.5
meas dc a25n find gain_db when vod=-0.5
meas dc a50p find gain_db when vod=1
meas dc a50n find gain_db when vod=-1
compose edges values $&a25p $&a25n
let a25_db = vecmin(edges)
compose outer values $&a50p $&a50n
let a50_db = vecmin(outer)
let droop_pct = 100*(1 - 10^((a25_db - a0_meas)/20))
echo "a0_db = $&a0_meas"
echo "a25_db = $&a25_db"
echo "a50_db = $&a50_db"
echo "droop_pct = $&droop_pct"
.endc
.end
