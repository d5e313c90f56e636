Clock generator gates with a stack node kicked below vss
========================================================

In the stress bench at ff_hot (schematic netlists), three gates of duragc_clkgen have a device over 2.08 V, the upper NMOS of the two-device pull-down stack in each:

========  ===============  ======  =========  =============================
Instance  Cell             Device  VDS (V)    Stack node, lowest (V)
========  ===============  ======  =========  =============================
xp1       and2_2           x6      2.169      a_147_75#, -0.188 at 5.134 us
xp1e      and2_2           x6      2.169      a_147_75#, -0.188 at 5.134 us
xst       and2b_2          x1      2.148      a_297_47#, -0.168 at 35.115 us
========  ===============  ======  =========  =============================

In the later runs, with the decoder's registers on an RC clock, the first two read 2.167 to 2.190 V. In each gate the upper device turns off first, which leaves the node between the two devices floating at vss, and when the lower device's gate falls later it couples that node below vss through its overlap. The edge rate is not the cause: in a scratch run of these gates alone at ff_hot, driven by the waveforms of clk, tap1, tap2 and tap3 from the stress run, slowing every input through an RC of about 1.3 ns left all three at 2.14 V.

Proposed fix, in duragc_clkgen: put the signal that falls first on the lower device, so that the stack node is charged from the gate's output before it floats. In the same scratch run, xp1 with A = tap3 and B = tap1 has its worst device at 1.992 V, and xp1e with A = tap3 and B = clk at 2.040 V. The strobe gate can be an and2_2 with A = tap1 and B = tap2 inverted by an inv_1, which gives 2.031 V for the gate and 2.075 V for the inverter, a narrow margin that the stress bench must confirm.

With these three changes in a copy of the stress run's netlist (ff_hot, schematic netlists, the decoder's RC clock included), no clock generator device is over the limit and the worst is the strobe's new inverter at 2.070 V.
