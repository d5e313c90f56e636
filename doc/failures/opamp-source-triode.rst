Opamp current sources in triode
===============================

The first sizing of duragc_ota gave 68 to 70 dB at zero output and 54 dB at 0.25 V per side at tt, in a hand-run DC sweep of a SPICE copy of the opamp in resistive feedback. The operating point showed the 25 uA PMOS sources at 0.17 V across with a saturation voltage of 0.175 V, because the cascode gate diode was too wide and held the folding nodes within 0.17 V of vdd.

Fix: a narrower cascode gate diode (2.5/1) puts the folding nodes about 0.21 V below vdd, the sources were widened to 60/2, and the NMOS cascodes and sinks went to L = 2. The same sweep then gave 76 to 77 dB at 0.25 V per side at all three corners and 74 dB at the crossing of 85 C and 1.62 V. The stab bench, on the schematic netlist, gives 78.1 to 79.0 dB at 0.25 V per side at the three corners.
