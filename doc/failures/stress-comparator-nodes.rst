Comparator nodes past the rails in the stress bench
===================================================

In the stress bench at ff_hot (array extracted, the other cells from their schematics), both comparators had devices over 2.08 V from three causes, none of them the overload of the outputs. The figures below come from a copy of that run with the previous duragc_cmp, in a tree that already had the summing-node clamps and the phase-line loads of the clock generator:

==========================  ===========  ===============================  =========================
Node                        Furthest     When                             Devices, worst
==========================  ===========  ===============================  =========================
sn or sp, the side at vdd   2.090 V      precharge, 4 ns after strobe     M21, M24, M25, M35, 2.090
                                         falls
setn, resetn                -0.064 to    precharge, as snb or spb falls   M23 of xcmpn, 2.116
                            -0.135 V
belowb of xcmpn             -0.100 V     as strobe_neg falls              M32, M33, M37, 2.080
==========================  ===========  ===============================  =========================

A scratch copy of the cmp bench at ff_hot, with every node saved over its last five periods, gave the same picture on the committed netlists: setn at -0.138 V (M22 at 2.118 V) and the side at vdd at 2.085 V.

Precharge of the StrongARM
--------------------------

When the strobe falls, the side that fired (sp, say) is at vss with its drain node dp, and the other side sn is at vdd. M20 pulls sp up and dp follows through M16. sn is the gate of M16, whose channel rises with sp and dp, and M19, whose gate is sp, gives up its channel charge as sp rises. About 50 fF of gate capacitance therefore pushes sn up while only the minimum precharge device M21 holds it at vdd.

Stronger precharge makes this worse, because the low side then rises faster. In a scratch copy of the cmp bench at ff_hot with a full-wave pair added (xcmpn on strobe_neg), and with the capacitors below already on the stack nodes, the worst device was 2.086 V. M20 and M21 of W = 1.26 um raised it to 2.120 V, and 20 fF on each of sp and sn lowered it only to 2.075 V.

Fix: M38, a minimum PMOS between sp and sn with its gate on strobe. At the start of precharge the two nodes share their charge and then rise together, so the high side is no longer held at vdd while the gate charge arrives. In the same scratch bench the worst device of either comparator is then 2.055 V.

Floating stack nodes and the strobe_neg edge
---------------------------------------------

setn lies between the strobe device M22 and M28, whose gate is snb. Once strobe has fallen M22 is off, and when snb falls later in precharge M28 turns off too and leaves its channel charge on setn. With 1 fF of wire load and two small junctions, setn went up to 0.14 V below vss while aboveb sat at vdd. resetn behaves the same way with spb.

strobe_neg is driven inside duragc_trip and falls in 90 ps (90 to 10 %) against 115 ps for strobe. Its edge couples through the overlap of M23 and M37 onto a low rail while the three-device stack that holds it turns off, and took belowb of xcmpn to -0.100 V. The rails of xcmp stayed above -0.040 V.

Fix: a 9 fF MIM capacitor (W = L = 2 um) on each of setn, resetn, aboveb and belowb, as on the stack nodes of duragc_trip (stress-trip-stack-nodes.rst).

Result
------

In the stress bench at ff_hot (array extracted, with the clamps and the phase-line loads), no device of duragc_cmp, duragc_trip or duragc_bootsw is over the limit. The stack nodes stay above -0.048 V, the rails above -0.046 V and sp and sn below 2.055 V.

===============  ==========================  =========
Cell             Worst device                Value (V)
===============  ==========================  =========
duragc_cmp       M29, M30, M31 (gate sp)     2.055
duragc_trip      M4                          2.054
duragc_bootsw    M9, M3                      1.999
===============  ==========================  =========

In the scratch copy of the cmp bench at ff_hot, with the clock generator as it now stands, the worst comparator device falls from 2.109 V (M22) to 2.038 V, and duragc_trip reads 2.046 V.

In the stress bench the worst comparator devices see sp at 2.055 V in the decision at 10.1 us, when the held output is still far from vcm and the pair's channel charge lifts dp to 1.94 V (comparator-drain-kick.rst). The input switches M1 and M7 read 2.024 V, because the clamps hold the outputs between -0.001 and 1.936 V.

The rows of the cmp bench (schematic netlists) are unchanged or better:

=========  ============  ================  ===============
Corner     trip_err_mv   rail_mv, before   rail_mv, after
=========  ============  ================  ===============
tt         1.241         135.7             98.0
ss_cold    1.241         141.9             92.4
ff_hot     0.985         126.2             104.6
=========  ============  ================  ===============

The mismatch bench cmp_mm at tt (30 samples, mean plus and minus 3 sigma) gives -5.09 to 4.17 mV for cmp_offset and -4.29 to 2.40 mV for cmp_offset_neg at a 0.2 V threshold, against -5.62 to 3.90 mV and -4.69 to 3.34 mV before.
