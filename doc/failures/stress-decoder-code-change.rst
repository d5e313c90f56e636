Decoder gates overstressed when the code changes
================================================

The stress bench holds k at 15, and its decoder figure depends on the state in which the registers come out of the operating point. In the runs on the project's netlists they start at 1111 and never switch. In a copy of the stress run at ff_hot whose clock generator had been changed, they started at 0000 and switched at the first p1 edge, and 30 decoder devices went over 2.08 V, the worst at 2.325 V from drain to source (x1.x8, an or4_1, at 0.119 us).

A scratch run of duragc_dec alone at ff_hot, its registers clocked through their RC and k stepped through 16 codes (0 to 15 and back, 7 to 8, and others) 30 ns before each p1 edge, shows the same in every gate with stacked devices:

======================================  =========================
Gates                                   Worst VDS (V)
======================================  =========================
or3_1, and4_1 (x2, x17)                 2.48, 2.43
and3_1, a31o_1, or4_1, o211a_1          2.30 to 2.35
the other decode gates                  2.23 to 2.29
dfxtp_1 registers                       2.33 to 2.34
buf_2 (x9, one input)                   2.02
======================================  =========================

When the inputs of a stack switch together in one direction, the device nearest the output can turn off before the one nearest the rail. The node between them is then left floating at the rail, and the later gate edge couples it past the rail through the overlap. The kit's SPICE netlists of the cells carry no junction areas, so those nodes have no diffusion capacitance or diode in the simulation, but with areas of W x 0.29 um added to every device the same run still gives 2.13 to 2.41 V.

Not mended. Slower edges do not help, because the kick on a floating node does not depend on the edge rate. In the decode gates a fix must make the device nearest the rail switch first in every stack, for example by skewing the register outputs through RCs of kit passives and choosing each gate's pin order for that skew. The registers' own worst device (x0, on the slave's feedback stack) is inside the kit cell, where no pin order reaches, so registers that meet the limit through code changes would have to be built from transistors. The same holds for agc_ctrl and for any kit logic that switches at ff_hot. The stress bench should then step k, so that the decoder is judged whatever state its registers start in.
