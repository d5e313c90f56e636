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

The loads broke the settle bench at ss_cold. In the whole CI run of the commit that added them the settling error at ss_cold read 5.37 mV and the droop 119.7 mV/ms (limits 1 mV and 20 mV/ms). Reruns of that ss_cold deck with one cell swapped at a time give 0.0054 mV and 0.012 mV/ms with the clock generator of before, and 0.059 mV and 0.002 mV/ms with the new clock generator less the six loads (p1eb on an inv_1). The bootstrapped switch of before, the clamps turned off and the comparator of before each leave the failure unchanged. Why the loads act at ss_cold alone has not been found, and the loads are still in the design. The settle and droop rows stand in signoff/pending.
