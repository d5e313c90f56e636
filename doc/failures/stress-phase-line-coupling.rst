Phase lines kicked past the rails by their neighbours in the drawn array
=========================================================================

With the summing-node clamps in place, the stress bench at ff_hot still put the clock generator's drivers of p1b, p1eb and p2 over 2.08 V (xd2, xd4 and xd6, up to 2.29 V from drain to source). Their outputs, not any stack node, left the rails: p1eb reached -0.31 V as p1e fell and 2.22 V as p2 rose, p2 reached -0.14 and 2.12 V, and p1b -0.10 and 2.10 V.

The extracted array runs the six phase lines side by side. The largest couplings between them are:

=============  ===========
Lines          Capacitance
=============  ===========
p2, p2b        20.9 fF
p1e, p1eb      15.6 fF
p1, p1b        12.8 fF
p1eb, p2       12.0 fF
p1b, p1e       11.2 fF
=============  ===========

The phase order makes some of these edges arrive while the neighbour is held at a rail and pushes it outward: p1e falls while p1b is still low, p1eb falls while p2 is low, and p2 rises while p1eb is high. p1e was driven by an inv_2 into about 20 fF, so it fell in 0.13 ns, and p1eb was held by an inv_1. The charge through 15.6 fF in that time drops about 0.3 V across the holding device.

Fix, in duragc_clkgen: a MIM load of 8 x 8 um (about 140 fF) on each of the six lines, and p1eb driven by an inv_2. In a 26 us copy of the stress run at ff_hot (code steps, no overload) every phase line then stays between -0.051 and 2.031 V, and no driver is over the limit. Drivers of size 4 on the same loads gave -0.045 to 2.032 V and were not kept.

After the loads went in, the whole CI run read a settling error of 5.37 mV and a droop of 119.7 mV/ms at ss_cold (limits 1 mV and 20 mV/ms), and the figures were first put down to the loads, because reruns of that deck with the clock generator of before, or with the new one less its six loads, read within the limits. That cause is withdrawn. The settle bench reads each held value 2 ns before p2's midpoint. In a run of the ss_cold deck with p2b, p2e and clk saved as well (extracted array, other cells schematic), p2b reaches 10 % of vdd 0.6 ns before that read and vdd/2 0.5 ns after it, and the output has moved about 3 mV by the read as the hold-phase switches begin to open. Up to 1 ns before clk rises the held output is flat, and read there the settling error is 0.0023 mV and the droop 0.048 mV/ms. The swaps changed the phase lines' loads and with them the timing of p2b's edge against the read. Those reruns saved neither p2b nor the output before clk rises, so they show no change in the held value. The held output is defined until clk rises (datasheet, Timing), the loads stay in the design, and the settle and droop rows stand in signoff/pending until the bench reads before clk rises.
