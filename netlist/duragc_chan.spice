* duragc_chan: the whole channel above the leaf cells

.subckt duragc_chan vdd vss vinp vinn voutp voutn vcm vthp vthn ibias clk k3 k2 k1 k0 fw trip

* clocks and code
xclk vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb pth pthb strobe duragc_clkgen
xdec vdd vss k3 k2 k1 k0 p1 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 duragc_dec

* input switches
xswp vdd vss p1 p1b vinp busp duragc_bootsw
xswn vdd vss p1 p1b vinn busn duragc_bootsw

* capacitor array with its switches
xarray vdd vss busp busn sump sumn voutp voutn vcm sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1
+ p1 p1b p1e p1eb p2 p2b duragc_array

* amplifier, common-mode loop and bias
* sump controls voutp inversely, so it drives the inverting input
xota vdd vss sumn sump voutp voutn vcmfb ibn ibcas duragc_ota
xcmfb vdd vss voutp voutn vcm vcmfb ibn p1 p1b p2 p2b duragc_cmfb
xbias vdd vss ibias ibn ibcas duragc_bias

* overload clamps on the summing nodes
xclamp vdd vss sump sumn ibn duragc_clamp

* level detector
* xcmpn sees the outputs crossed, so it decides voutn - voutp > vthp - vthn
xcmp vdd vss voutp voutn vthp vthn vcm p2 p2b p2e p2eb pth pthb strobe abp blp duragc_cmp
xcmpn vdd vss voutn voutp vthp vthn vcm p2 p2b p2e p2eb pth pthb strobe_neg abn bln duragc_cmp
xtrip vdd vss fw strobe strobe_neg abp blp abn bln trip duragc_trip

.ends duragc_chan
