Decoder literals that fell together
===================================

The transistor-level duragc_dec orders every NMOS stack by making each literal (q[n] and qb[n]) rise early and fall late, the higher bits first. The first literal drivers were inverters whose NMOS was longer for the lower bits (L = 0.15, 0.3, 0.5 and 0.8 um for bits 3 to 0). The loads differ too much for that to work: qb[3] drives 13 gate inputs and qb[0] four, so in the change from 0 to 15 qb[3], qb[2] and qb[1] crossed the threshold within about 50 ps of one another. In a scratch run of the decoder alone at ff_hot (schematic netlist, 1 us p1 period, k stepped through the codes 25 ns before each p1 edge) the nodes of the four-device stacks went down to -0.36 V as their gates fell together, and 107 devices were over 2.079 V.

Two starved pull-downs were tried next. An always-on NMOS of L = 2 to 16 um below the switching device puts its gate capacitance on the node between them, up to 57 fF for bit 0, and qb[0] dropped to 0.4 V as soon as the switch closed. With the long device above the switch instead, the charge that forms its channel came out of the literal and pushed qb[0] to 2.51 V.

Fix: each literal is a NAND of the register output and a copy of it delayed through a res_xhigh_po_0p35 into a 5 x 5 um MIM capacitor (L = 7.5, 15, 22 and 30 um for bits 3 to 0). At ff_hot the literals rise within 0.6 ns of the register clock and fall 2.2 to 7.3 ns after it, each bit 1.4 to 1.8 ns after the one above, whatever its load. A 4 x 4 um MIM capacitor on every literal keeps its edges at 0.6 to 1 ns. With the faster edges of an unloaded NAND, the literals and the gates they drive went up to 0.14 V above vdd.
