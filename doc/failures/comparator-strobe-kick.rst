Pair's channel charge moved the trip point through the threshold switches
==========================================================================

With two 200 fF sampling units per side and a regular-VT input pair of W = 8 um, L = 6 um, the first scratch runs kept the tail switch of the first cut (W = 1 um, L = 0.15 um). At tt the trip point sat 5.7 mV below vthp - vthn at a 0.2 V threshold and 7.2 mV below at 0.8 V, referred to the held output, with no mismatch. At a threshold of 0 V it was within 0.25 mV, so the error came from the two sides sitting at different voltages.

When the strobe pulls the tail down, the pair forms its channel, and that charge is drawn from the latch-side nodes and through the sampling capacitors from the threshold switches. The plates dipped by 73 mV, and because the p side's switches conduct at vcm + vth/2 and the n side's at vcm - vth/2, their resistances differ and 12 mV of the dip became differential while the pair integrated. Switches four times wider only halved the error (2.7 and 3.2 mV), because the pair's channel charge is about ten times that of the first cut.

Fix: the tail switch is W = 0.42 um, L = 2 um. The tail then falls over a few nanoseconds, the dip current is small against the switches, and the nominal trip point is within 1 mV of the threshold at both thresholds. Near the threshold the decision then takes up to about 50 ns at tt, well inside the strobe.
