Drain of the input pair driven to 4.4 V
========================================

With the 48 um² input pair and the slow tail, the cmp bench at tt (saturated outputs, 0.8 V threshold) put dp at 4.45 V, 2.65 V above vdd, for about 2 ns after each strobe. The latch-side node of the high side sat at 1.75 V and the floating tail followed it to 1.07 V. As the strobe pulled the tail down, the device formed a channel of well over 100 fC, and the part of it that the model draws from the drain came from dp, which floats at that moment because it is not precharged and the latch device above it is off. A still slower tail (L = 8 um) left 3.4 V.

Fix: a 50 fF MIM capacitor from dp and from dn to vss. In the same bench dp then peaked at 1.71 V at tt. Because the capacitors slow the inner nodes, the rails logic and the trip latch were checked again for extra transitions (none at the three corners).
