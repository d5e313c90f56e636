Strobe edge kicked the StrongARM's inner nodes above vdd
========================================================

The rebuilt comparator first precharged all four StrongARM nodes. When the strobe rose, the gate-to-drain overlap of the precharge devices coupled the edge onto dp and dn, which have only a few femtofarads, and in a scratch run at tt (duragc_cmp and duragc_clkgen schematics, outputs at the rails, 0.8 V threshold) they reached 1.91 V against a 1.80 V supply.

Fix: dp and dn have no precharge devices. During precharge they charge through the latch devices to about a threshold below vdd, the same on both sides. In the same run their peak fell to 29 mV above vdd.
