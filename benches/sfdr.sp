duragc sfdr: code 1, 1 Vpp differential output, tone at 7 fs/64, 64 held samples
.include $ROOT/netlist/duragc_chan.spice

.param per=10u t0=100n warm=6
.param ftone={7/(64*per)} apk=0.5

vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
vcmsrc vcms 0 {vdd/2}
rvcm vcms vcm 1k
vthpsrc vthps 0 {vdd/2+0.25}
vthnsrc vthns 0 {vdd/2-0.25}
rthp vthps vthp 1k
rthn vthns vthn 1k
ibias vdd ibias 10u

vsig sig 0 sin(0 {apk} {ftone})
bp inps 0 v={vdd/2+v(sig)/2}
bn inns 0 v={vdd/2-v(sig)/2}
rinp inps vinp 1k
rinn inns vinn 1k

vclk clks 0 pulse(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
xbclk clks 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
vkzero kzs 0 0
xbk kzs 0 0 vddb vddb kzero sky130_fd_sc_hd__buf_2
vfw fws 0 {vdd}
xbfw fws 0 0 vddb vddb fw sky130_fd_sc_hd__buf_2

xdut vdd 0 vinp vinn voutp voutn vcm vthp vthn ibias clk kzero kzero kzero kzero fw trip duragc_chan
cloadp voutp 0 1p
cloadn voutn 0 1p

.control
set num_threads=1
save v(voutp) v(voutn) v(sig) v(xdut.p2) v(xdut.p1e)
tran 50n 700.2u 0 250n
set wr_singlescale
set wr_vecnames
wrdata sfdr.dat v(voutp) v(voutn) v(sig) v(xdut.p2) v(xdut.p1e)
.endc
.end
