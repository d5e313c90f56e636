Feedback unit larger than a sampling unit
=========================================

In the first drawn array every code's ratio read 0.65 % low (array bench at tt, ratio_err_pct 0.67 %, extracted netlist). The extraction gave the feedback unit 1.37 fF more effective capacitance than unit 0. Most of it, 1.19 fF between outp and sump, came from the two autozero gates, whose source and drain strips run side by side, and from the sump strap that ran between two outp straps up to the band's top. The feedback plate's own wiring added about 0.2 fF.

Fix: the sump and sumn straps change to metal 4 just above the transmission-gate nfets, which leaves 1.09 fF. The rest is cancelled across the sides rather than removed. Each feedback plate reaches 10 um along the other side's summing strip on metal 3 (fbp under a sumn strip, fbn under a sump strip), and a differential output step puts that coupling against the autozero coupling. The extracted feedback units then lie within 0.01 fF of unit 0 on the p side and 0.08 fF on the n side, and the array bench gives a ratio error of 0.04 % at tt (extracted netlist). The trim is a fixed wiring capacitance, so it does not follow the MIM corner, which is why the row is checked at ss_cold and ff_hot as well.
