Decoder literal held at 2.68 V by a resistor's operating point
==============================================================

One of the literal drivers tried in the transistor-level duragc_dec set the fall of each literal with a res_xhigh_po_0p35 between the source of its NMOS and vss. In a scratch run of the decoder alone at tt (10 us p1 period, k at 15 when the run starts), the operating point put the node between that NMOS and the resistor of q[3] at 149 V and q[3] itself at 2.68 V. Nothing in the transient moved them, so every code from 1 to 7 set the select lines from 9 up as well, 126 wrong lines over the run. The same drivers had started correctly at ff_hot and at tt from code 0.

The kit's model scales the resistor body by 1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2) with bp2 = -0.1228, which turns negative once some tens of volts stand across the body. A node whose only other connection is a reverse-biased junction can therefore settle at such a voltage, and the operating point search found it.

Fix: no resistor in duragc_dec has a junction on either side. The literal delays are RCs whose far node carries only a MIM capacitor and MOS gates, so the resistor's current must be zero at the operating point, which leaves it a single solution.
