duragc noise estimate: .noise of the sampling and hold configurations held static, code 16
.include $ROOT/benches/static_channel.spice


vdd vdd 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 1k
ibias vdd ibias 10u
vsrc vinp vinps dc 0 ac 1
rinp vcms vinps 1k
rinn vcms vinn 1k
vsel sel 0 {vdd}

vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

xs vdd 0 vinp vinn voutp voutn vcm ibias p1 p1b p1e p1eb p2 p2b sel sump sumn busp busn sumn sump vcmfb vcmfb ibn
+ arrayp arrayn duragc_static
cloadp voutp 0 1p
cloadn voutn 0 1p

* noiseless dc paths for the nodes that float in one phase or the other
bfix fix 0 v=v(ibn)+(v(voutp)+v(voutn))/2-v(vcm)
rfix fix vcmfb 1g noisy=0
rdcp voutp sump 1g noisy=0
rdcn voutn sumn 1g noisy=0
rbusp busp vcm 1g noisy=0
rbusn busn vcm 1g noisy=0

* current from the opamp into the array's output pins, which in sampling is the current
* through the autozero switches. its integral on 3.2 pF (the 16 selected units) is the
* charge frozen on the summing nodes, referred to the input
vmeasp voutp arrayp 0
vmeasn voutn arrayn 0
fchgp charge 0 vmeasp -1
fchgn charge 0 vmeasn 1
cchg charge 0 3.2p
rchg charge 0 1g noisy=0

.control
set num_threads=1
let vsup = @vdd[dc]

* after a noise run the integrated-noise plot is the current one
noise v(charge) vsrc dec 20 10 1g
let p1_uv = 1e6*onoise_total
echo "p1_uv = $&p1_uv"
set p1_value = $&p1_uv

alter @vp1[dc] = 0
alter @vp1b[dc] = vsup
alter @vp1e[dc] = 0
alter @vp1eb[dc] = vsup
alter @vp2[dc] = vsup
alter @vp2b[dc] = 0
noise v(voutp,voutn) vsrc dec 20 10 1g
let p2_uv = 1e6*onoise_total/16
let vin_uv = sqrt($p1_value^2 + p2_uv^2)
echo "p2_uv = $&p2_uv"
echo "vin_uv = $&vin_uv"
.endc
.end
