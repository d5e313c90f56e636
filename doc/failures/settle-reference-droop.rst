Settling reference moved by droop
=================================

The first settle bench took the final value of each 1 V step from the same step held for 50 us. At ff_hot (schematic netlists) those long holds were 0.30 mV smaller than the normal ones in both polarities, so the settling figure of 0.30 mV was almost all droop over the extra 45 us of hold.

Fix: the settle bench reads each long hold 25 us after it starts and at its end, and extrapolates the line through those two values back to the end of a normal hold. The slope is printed as the droop (settle.droop_mv_per_ms, the worse polarity) and judged by the row droop at 20 mV/ms, which is 0.1 mV over the 5 us hold. On the schematic netlists, with the decoder's RC clock and the CMFB's PMOS refresh switches:

=======  =====================  ===================
Corner   Settling error (mV)    Droop (mV/ms)
=======  =====================  ===================
tt       0.0026                 0.024
ss_cold  0.0123                 0.147
ff_hot   0.0021                 4.60
=======  =====================  ===================

The droop at ff_hot moves each output toward vcm, so it grows with the signal. In an operating-point run of the autozero devices alone at ff_hot, with the summing node at vcm and the output 0.5 V above it, the off PMOS half of the autozero switch (pfet_01v8_lvt, W = 4 um, L = 0.35 um, gate at vdd) conducts 1.08 pA into the summing node, while the off NMOS half passes about 2 fA with the output 0.5 V below. That current on the 200 fF feedback unit gives 5.4 mV/ms on one side. The junctions of the two halves, with the simulator's gmin, take 1.96 pA out of each summing node and put 1.22 pA into it, alike on both sides, so they cancel in the differential output, and the opamp's input gates draw no current in the models. With XMAZPP and XMAZPN removed from a copy of the ff_hot settle run, the droop falls from 6.61 to 0.006 mV/ms (netlists before the CMFB change). The CMFB change lowered the output common mode at ff_hot from 0.985 to 0.973 V and the high output with it, and the droop fell from 6.61 to 4.60 mV/ms, as expected of subthreshold conduction from that output.

The autozero switch is in duragc_array. Its NMOS half alone would serve, because the summing node and the output both sit at vcm in p1, where that NMOS has 8.7 kOhm at ss_cold against the 12 kOhm that the p1 pole allows. The PMOS half also holds the summing node down when a full-swing step pushes it above vdd. In a copy of the stress run at ff_hot without XMAZPP and XMAZPN, sump reached 2.55 V and the opamp's input devices 2.33 V from gate to source, so the PMOS half can go only together with the clamps proposed in doc/failures/stress-summing-node-overload.rst.
