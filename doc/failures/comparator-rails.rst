Comparator nodes outside the rails during switching
===================================================

The rebuilt comparator keeps its latch-side nodes inside the rails with the outputs at the rails and a 0.8 V threshold. In the cmp bench (schematic netlists) lp and ln stay at least 137 mV inside at tt, 93 mV at ss_cold and 184 mV at ff_hot, and no node sits outside the rails between edges. The row cmp_rails still fails, because it takes every node inside duragc_cmp and duragc_trip at every time point, and several nodes leave the rails for a fraction of a nanosecond at the clock edges.

The first SR latch was built from the kit's nand2 and nand2b cells. The kit's netlists of these cells carry no junction areas, so their series nodes had almost no capacitance and followed the gate edges through the overlap capacitance, to 0.36 V below vss and 0.71 V above vdd. At ff_hot that put up to 2.72 V across a device of the latch. The latch gates are now drawn from devices with junction areas and a 1 fF wire load on each series node, which brought the figure from 317 to 129 mV at tt, from 367 to 135 mV at ss_cold and from 713 to 137 mV at ff_hot.

The rail gates that replaced the SR latch left 136 mV at tt, 142 mV at ss_cold and 126 mV at ff_hot, set by their stack nodes setn and resetn and by sp and sn in precharge. Both were mended for the stress row (stress-comparator-nodes.rst) with an equalizing device between sp and sn and 9 fF on setn, resetn and the rails, which gives 98.0 mV at tt, 92.4 mV at ss_cold and 104.6 mV at ff_hot in the same bench. What remains:

- The row is now set by sn2, the node inside the three-device stack that drives strobe_neg in duragc_trip, 92 to 105 mV below vss.
- Inside duragc_cmp, setm and resetm dip 42 to 62 mV below vss, and dp, dn, sp and sn go up to 77 mV above vdd at ff_hot as the pair's channel charge lifts dp and dn.
- The output-side plates (ap, an) are left at a rail by the input switches when the held output is saturated, and the threshold switches' gate edges then push them up to 13 mV past it before the switches conduct.

None of these excursions lasts long enough to forward-bias a junction, and none is a node held below vss like the boosted tail of the first cut. They are not fixed.

Why the row cannot reach zero
-----------------------------

A node that a gate holds at a rail is pushed past that rail whenever the gate's input switches, because the input edge couples through the overlap capacitance before the device on the other side conducts. The charge Cgd·ΔVin returns to the rail through the holding device, so the excursion is about that device's resistance times Cgd·dVin/dt. For a kit-sized latch device (about 0.3 fF of overlap, 1.8 V in 0.1 ns, 5 kOhm in triode) that is about 27 mV for a few tenths of a nanosecond. Larger node capacitance and slower edges shrink it, and they cost speed in the latch, but no sizing makes it zero, and the row counts every time point of every node. The rebuilt comparator's excursions (up to 105 mV for under a nanosecond) are far below the 0.5 V or so at which a junction starts to conduct, unlike the first cut's tail, which sat 0.5 V below vss for 10 ns each period. The row stays listed as unmet with these figures.
