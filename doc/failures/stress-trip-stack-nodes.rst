duragc_trip stack nodes kicked above vdd
========================================

In the stress bench at ff_hot, the first duragc_trip with its latch capacitors had four devices over 2.08 V, each the device at the output end of a two-device PMOS stack:

======  =====================  ========  ===========================================
Device  Gate                   VDS (V)   Stack node, highest (V)
======  =====================  ========  ===========================================
M36     qb of the trip latch   2.127     qbm, 2.12 at 50.129 us, as set rises
M26     reset (AOI21)          2.106     resm, 2.11 at 25.101 us, as belowb_pos rises
M27     reset (AOI21)          2.106     resm, as for M26
M32     q of the trip latch    2.092     qm, 2.09 at 0.131 us, as reset rises
======  =====================  ========  ===========================================

In each case the device at the output end is already off, so the node inside the stack floats once the rail device turns off, and the rising gate of the rail device couples it 0.11 to 0.14 V above vdd through the device's overlap and channel charge. The node carried 1 fF of wire load and the junctions of two small devices. Reordering a stack would not help, because set and reset each rise while the latch already holds either state, so either device can be the one that turns off last.

Fix: a 9 fF MIM capacitor (W = L = 2 um) on each of qm, qbm and resm. In the stress bench at ff_hot no duragc_trip device is then over the limit, and the fw bench still passes at tt, ss_cold and ff_hot.
