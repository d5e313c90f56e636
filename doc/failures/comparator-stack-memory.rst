Rail gates gave the comparator 2.5 mV of hysteresis
===================================================

The strobe input was first added at the bottom of each rail NAND's stack. During precharge the strobe device is off, so the node above it floated and kept the charge of the last decision: near 0 V on the side that had fired and higher on the other. When the strobe rose, that node was discharged through the device whose gate is sp (or sn), and its channel pulled sp 19 mV below sn before the pair had integrated anything. A mismatch run of cmp_mm at tt returned trip points that clustered at plus and minus 2.75 mV, the bisection's outcome for a comparator that leans against its previous decision, with a sigma of 2.1 to 2.7 mV. A fixed sequence confirmed it: after a decision above, inputs of -2, +2 and -1 mV were all decided below, and after a decision below they were all decided above.

Fix: the strobe device sits at the top of each stack, next to the rail. The device whose gate is sp or sn is now at the bottom, its drain node is held at vss through precharge, and sp and sn see the same load when the strobe rises. The same sequence is then decided by the input alone.
