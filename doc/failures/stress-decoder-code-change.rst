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

Slower edges do not help, because the kick on a floating node does not depend on the edge rate.

Fix: duragc_dec is built from transistors with junction areas. Its registers hold through transmission gates, every literal rises with the register and falls 2 to 7 ns later in the order bit 3, 2, 1, 0, and each NMOS stack has the higher bit nearer vss, so its lower device always turns off first. A MIM capacitor on each stack node covers the jumps of k_set that no order can (decoder-code-jumps.rst). In a scratch run of the new decoder alone at ff_hot (schematic netlist, 10 us p1 period, codes 0 to 15 and back with 0 to 15, 15 to 0 and 7 to 8 to 7, k set 25 ns before and 5 ns after the p1 edges, registers starting at 0 or at 15) no device is over 2.079 V, and the worst is 2.056 V. Over all 240 code changes (2 us period) the worst is 2.054 V. The same problem remains in agc_ctrl and in any kit logic that switches at ff_hot. The stress bench now steps k through 15, 0, 15, 7 and 8, so that the decoder is judged whatever state its registers start in.

In the channel's stress bench the new decoder's faster select edges then kicked the array's select inverters (inside the drawn array) to 2.092 V, once the decoder's devices had lost their series resistances (nrd = nrs = 0, doc/cpu.rst). The output inverters of sel[15:9] now have L = 0.3 um. The stress bench at ff_hot then has no device over the limit (worst 2.061 V, in the comparator), and the 240 code changes of the decoder alone at ff_hot give 2.054 V at worst.
