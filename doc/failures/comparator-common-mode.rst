Comparator trip point moved with the common mode
================================================

With its tail switch at vss, the two-pair StrongARM compared mainly inp with refp. At the trip point inn and refn sit at vcm - vth/2 (0.56 V at ss_cold), where the low-VT input devices of 0.42 um are far below threshold, so a 20 mV common-mode difference between the output and the reference moved the trip point by 36 to 44 mV at all three corners in the cell's own scratch bench.

Fix in the first cut: a 0.3 pF capacitor driven from the inverted strobe pushes the tail node to about -0.45 V while the strobe is high, so the low-side devices conduct, and the low-side devices are 0.6 um against 0.42 um on the high side. In that bench the comparator then decides right at vth plus and minus 10 mV with the common mode 20 mV away, at all three corners.

This fix breaks the device stress rule. The tail switch sees vdd plus 0.5 V from gate to source, several latch devices see up to 2.48 V at ff_hot in the stress bench, and the n+ junctions of the tail nodes are forward biased for the 10 ns of the strobe. The stress row stays open in signoff/pending until the comparator is rebuilt without a node below vss.

The comparator has since been rebuilt. It samples the held output onto its own capacitors and applies the threshold through them, so the StrongARM compares two latch-side nodes that both sit within about 30 mV of vcm at the trip point, and its tail switch stays at vss with no boost.
