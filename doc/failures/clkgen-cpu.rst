Clock generator too costly to simulate
======================================

The first duragc_clkgen took every edge from a chain of 74 clkdlybuf4s50 cells. It met its timing at all corners, but with about 600 transistors switching through 74 sequential edges it cost 13 s of CPU per 10 us period in a scratch run of the cell alone at tt, which would have made the 70-period SFDR record take over 20 minutes a corner.

Fix: three delay stages, each an inv_1 into a 2 pF MIM capacitor followed by a restoring inv_1, and the phases as gates of clk and the three taps. The cell has 17 kit cells, and in the same kind of scratch run 3 periods cost 3.3 s of CPU with the model load, with every gap met at tt, ss_cold and ff_hot.

The phase drivers were later cut from four-finger buffers and inverters to one- and two-finger inverters, with each complement taken from its phase, which halved the cell to 62 transistors. In a paired six-period profile at tt this took 23 % off the cost of a channel period (doc/cpu.rst).
