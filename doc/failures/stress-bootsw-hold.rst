Bootstrapped switch's hold node following p1b past the rails
=============================================================

The node hold of duragc_bootsw drives the bottom-plate reset (M2), the gate pull-down (M10) and the cascode pull-up (M11). It was first built as clkb passed by a PMOS whose gate is clk, with an NMOS to vss on clk, so that hold rose only after both phase edges. That passed the level of p1b as well as its timing. In the stress bench at ff_hot (array extracted, the other cells from their schematics), p1b rose to 2.20 V as p1 rose, through the coupling of the phase lines in the clock generator and the array (stress-phase-line-coupling.rst). M12 still conducted at that moment, because its gate p1 had only reached 0.7 V, and hold followed p1b to 2.107 V:

======  =========  =============================
Device  Worst (V)  Terminals
======  =========  =============================
M2      2.107      gate to source, bottom at vss
M13     2.107      drain to source
M10     2.106      gate to source, bottom at vss
M11     2.104      gate to drain, cascode at vss
======  =========  =============================

As p1 fell, hold was left floating for the delay of the p1b driver between the turn-off of M13 and the rise of p1b, and the falling gate edge pulled it to -0.05 V.

Fix: hold is p1 inverted from vdd (the source of M12 is on vdd). The port clkb stays on the cell but is no longer used. In the same bench with the summing-node clamps and the phase-line loads of the clock generator, hold then stays between -0.003 and 1.988 V, and the cell's worst device is M9 at 1.999 V, set by the boosted gate. The same bench with the previous cell gave 2.013 V on hold and 2.018 V on M10 and M11, because p1b still reached 2.016 V with the phase-line loads.

In the same bench hold now rises 0.14 ns after p1 falls instead of 1.03 ns, and the gate of the main switch falls about 1 ns earlier. p1e falls 10.2 ns before p1, so the sampling order is kept. With this cell, in the same tree, the main bench at tt has no held sample off its expected value and no wrong decision (worst error 1.58 mV, 1.57 mV in the last full run), and the settle bench at ff_hot gives a settling error of 0.0027 mV and a droop of 13.8 mV/ms.
