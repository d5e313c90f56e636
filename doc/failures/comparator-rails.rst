Comparator nodes outside the rails during switching
===================================================

The rebuilt comparator keeps its latch-side nodes inside the rails with the outputs at the rails and a 0.8 V threshold. In the cmp bench (schematic netlists) lp and ln stay at least 95 mV inside at tt, 67 mV at ss_cold and 135 mV at ff_hot, and no node sits outside the rails between edges. The row cmp_rails still fails (317 mV at tt, 363 mV at ss_cold, 301 mV at ff_hot), because it takes every node inside duragc_cmp at every time point, and several nodes leave the rails for a fraction of a nanosecond at the clock edges:

- The series nodes inside the kit's nand2 and nand2b cells of the SR latch reach 0.26 to 0.36 V below vss. The kit's netlists of these cells carry no junction areas, so those nodes have almost no capacitance and follow the gate edges through the overlap capacitance. These nodes set the figure at every corner.
- trip, tripb, setb and resetb overshoot by 55 to 105 mV as the gates switch, and the StrongARM's own nodes by up to 55 mV above vdd and 46 mV below vss.
- The output-side plates (ap, an) are left at a rail by the input switches when the held output is saturated, and the threshold switches' gate edges then push them 60 to 100 mV below vss before the switches conduct. The wide low-VT PMOS of these switches makes the push larger.

None of these excursions lasts long enough to forward-bias a junction, and none is a node held below vss like the boosted tail of the first cut. They are not fixed. The same edges also set the comparator's stress at ff_hot: in a run of the cmp bench at ff_hot with every node saved over its last periods, five devices of each comparator pass 2.08 V, four in the kit cells of the SR latch (up to 2.28 V from drain to source) and the p-side input switch's PMOS (2.080 V from gate to source, with ap below vss).
