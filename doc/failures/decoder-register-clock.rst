Kit flops overstressed by the p1 edge
=====================================

In the stress bench at ff_hot (schematic netlists), all four code registers of duragc_dec had devices over 2.08 V, although k was constant. The registers were clocked by p1 directly, whose edges from the clock generator's buf_4 are about 0.15 ns. Inside sky130_fd_sc_hd__dfxtp_1 the clock inverters and the latch nodes cannot follow that edge, so the gate overlaps kick the slave node (a_891_413#) to 2.115 V, the master node (a_466_413#) to -0.109 V and the inner clock (a_193_47#) to 2.082 V. The worst device was the slave's inverter at 2.115 V from gate to source. In a scratch run of the cell alone at ff_hot, every other kit flop tried (dfxtp_2, dfxtp_4, dfrtp_1) and a clkbuf_1 or buf_1 placed in front of the clock pin showed the same, 2.12 to 2.15 V, while clock edges of 0.5 ns or slower kept dfxtp_1 under 2.07 V.

Fix: the registers take p1 through a res_high_po_0p35 of L = 12 um into a 5 x 5 um MIM capacitor, which slows the clock edge to about 1.3 ns and delays it by about 0.43 ns at ff_hot, far inside the 5 ns that k stays stable after p1 rises. In the stress bench the decoder's worst device is then 2.054 V and none is over the limit.
