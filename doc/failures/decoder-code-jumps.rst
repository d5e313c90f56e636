Decoder stacks overstressed by code jumps
=========================================

The stacks of the transistor-level duragc_dec are ordered for the code changes that agc_ctrl makes on its own, one step at a time and 15 at reset, and for the jumps from 0 to 15 and back. With agc_en low, agc_ctrl copies k_set to k, so any code can follow any other. A scratch run of the decoder alone at ff_hot (schematic netlist, 2 us p1 period, k set 25 ns before each edge) went through all 240 changes between two different codes. Before any stack capacitance was added, 34 devices were over 2.079 V, the worst at 2.424 V from drain to source: the top device of sel[1]'s stack, in the change from 1 to 15.

In that change qb[3] turns off the bottom device while qb[0] keeps the top device off, so the three nodes between them are left at vss, and qb[2] and qb[1], which fall later, kick them to -0.45 V. No order of the devices avoids this, because the upper device never switches. The same happens in every stack of literals and in the upper part of the gates that produce sel[3], t5, g[13] and t11.

Fix: a MIM capacitor on each of those 38 nodes, 3 x 3 um (18 fF) on the three nodes of every four-device stack and 2 x 2 um (8 fF) on the others. With 2 x 2 um everywhere the four-device stacks still reached 2.089 V. In the same run no device is over the limit, and the worst is 2.054 V (the top device of sel[2]'s stack).
