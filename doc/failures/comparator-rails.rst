Comparator nodes outside the rails during switching
===================================================

The rebuilt comparator keeps its latch-side nodes inside the rails with the outputs at the rails and a 0.8 V threshold. In the cmp bench (schematic netlists) lp and ln stay at least 97 mV inside at tt, 68 mV at ss_cold and 130 mV at ff_hot, and no node sits outside the rails between edges. The row cmp_rails still fails, because it takes every node inside duragc_cmp at every time point, and several nodes leave the rails for a fraction of a nanosecond at the clock edges.

The first SR latch was built from the kit's nand2 and nand2b cells. The kit's netlists of these cells carry no junction areas, so their series nodes had almost no capacitance and followed the gate edges through the overlap capacitance, to 0.36 V below vss and 0.71 V above vdd. At ff_hot that put up to 2.72 V across a device of the latch. The latch gates are now drawn from devices with junction areas and a 1 fF wire load on each series node, which brought the figure from 317 to 129 mV at tt, from 367 to 135 mV at ss_cold and from 713 to 137 mV at ff_hot. What remains:

- The series nodes of the latch gates dip 0.10 to 0.14 V below vss.
- trip, tripb, setb and resetb overshoot by 50 to 90 mV as the gates switch, and the StrongARM's own nodes by up to 52 mV above vdd and 44 mV below vss.
- The output-side plates (ap, an) are left at a rail by the input switches when the held output is saturated, and the threshold switches' gate edges then push them 7 to 50 mV past it before the switches conduct.

None of these excursions lasts long enough to forward-bias a junction, and none is a node held below vss like the boosted tail of the first cut. They are not fixed. The same edges set the comparator's stress at ff_hot: in a run of the cmp bench at ff_hot with every node saved over its last five periods, four NMOS devices of the latch gates see 2.10 to 2.12 V from drain to source, against 2.08 V.

Why the row cannot reach zero
-----------------------------

A node that a gate holds at a rail is pushed past that rail whenever the gate's input switches, because the input edge couples through the overlap capacitance before the device on the other side conducts. The charge Cgd·ΔVin returns to the rail through the holding device, so the excursion is about that device's resistance times Cgd·dVin/dt. For a kit-sized latch device (about 0.3 fF of overlap, 1.8 V in 0.1 ns, 5 kOhm in triode) that is about 27 mV for a few tenths of a nanosecond. Larger node capacitance and slower edges shrink it, and they cost speed in the latch, but no sizing makes it zero, and the row counts every time point of every node. The rebuilt comparator's excursions (130 to 145 mV for under a nanosecond) are far below the 0.5 V or so at which a junction starts to conduct, unlike the first cut's tail, which sat 0.5 V below vss for 10 ns each period. The row stays listed as unmet with these figures.
