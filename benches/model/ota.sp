duragc model block run: opamp transfer against swing, gm over load, slew current

vdd vdd 0 {vdd}

* opamp in resistive feedback, gain 100, output common mode held at vdd/2 by an ideal fixture
ibias vdd ibias 10u
xbias vdd 0 ibias ibn ibcas duragc_bias
xota vdd 0 ainp ainn aoutp aoutn acmfb ibn ibcas duragc_ota
vdiff dsrc 0 0 ac 1
bsrcp srcp 0 v={vdd/2}+v(dsrc)/2
bsrcn srcn 0 v={vdd/2}-v(dsrc)/2
rin1 srcp ainn 1meg
rin2 srcn ainp 1meg
rfb1 aoutp ainn 100meg
rfb2 aoutn ainp 100meg
bfix fix 0 v=v(ibn)+(v(aoutp)+v(aoutn))/2-{vdd/2}
rfix fix acmfb 1k
cloadp aoutp 0 1p
cloadn aoutn 0 1p

* second opamp with its outputs held at vdd/2 and a large input step, for the slew current
ibias2 vdd ibias2 10u
xbias2 vdd 0 ibias2 ibn2 ibcas2 duragc_bias
xota2 vdd 0 sinp sinn soutp soutn scmfb ibn2 ibcas2 duragc_ota
vsinp sinp 0 {vdd/2+0.1}
vsinn sinn 0 {vdd/2-0.1}
vsoutp soutp 0 {vdd/2}
vsoutn soutn 0 {vdd/2}
bscm scmfb 0 v=v(acmfb)

.control
set num_threads=1

* transfer: output against input, both differential
set wr_singlescale
set wr_vecnames
dc vdiff -0.0125 0.0125 0.00025
let vod = v(aoutp)-v(aoutn)
let vid = v(ainp)-v(ainn)
wrdata ota_sweep.dat vod vid
destroy all

* op at zero input: slew current and input offset
op
let slew = abs(i(vsoutp)-i(vsoutn))/2
echo "slew_current_a = $&slew"
destroy all

* gm over the output capacitance at two loads; A(f) = gm / (2 pi f (cload + cown))
ac lin 1 1meg 1meg
let a1 = abs((v(aoutp)-v(aoutn))/(v(ainp)-v(ainn)))
let a1v = a1
echo "a_1mhz_1p = $&a1v"
destroy all
alter cloadp 2p
alter cloadn 2p
ac lin 1 1meg 1meg
let a2 = abs((v(aoutp)-v(aoutn))/(v(ainp)-v(ainn)))
let a2v = a2
echo "a_1mhz_2p = $&a2v"
.endc
.end
