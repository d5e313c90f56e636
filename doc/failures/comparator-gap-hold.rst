The output does not hold in the gap after p2
============================================

The plan had the comparator decide in the gap after p2 falls, on the grounds that the opamp's frozen inputs hold the output there. They do not. When p2 ends, the feedback and bus-short switches inject charge onto the feedback plate and the buses, which couple to the floating summing nodes, and the part of that charge that depends on the signal is amplified by the opamp's full open-loop gain. In the main bench at tt, after the mid-rail switches were made low-VT and wider, three decisions were wrong: samples 134 mV and 19 mV above the threshold did not trip.

Fix: duragc_cmp tracks the output on two 200 fF MIM capacitors through low-VT transmission gates during p2 and decides on the stored value in the gap. The cell gains the ports p2 and p2b, and the opamp output no longer carries the comparator's kickback.

The tracking capacitors of this fix floated while the strobe fired, and their switches' charge moved the trip point with the threshold. They were replaced by bottom-plate sampling: the latch-side plates leave vcm on p2e, a few nanoseconds before p2 falls, and the output-side plates are then driven to the references.
