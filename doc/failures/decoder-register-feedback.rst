Register feedback nodes rang past the rails
===========================================

The registers of the transistor-level duragc_dec hold through a transmission gate, driven by a feedback inverter whose output (mf in the master, sf in the slave) goes nowhere else. With minimum devices that node carries about 1 fF. When the master took a new code at the falling edge of p1, mf fell within a single time step, and the trapezoidal integration rang it to -0.103 V. In a scratch run of the decoder alone at ff_hot (1 us p1 period) the master's hold gate then saw 2.092 V from gate to drain.

A feedback inverter of L = 1 um, tried to slow that edge, was worse. Its channel coupled the latch output into mf and sf, which were kicked to 2.63 V and -0.59 V.

Fix: minimum feedback inverters and 2 fF of wire load on mf and sf. In the decoder's code-walk run at ff_hot (10 us period) the worst register device is the master inverter's NMOS at 2.050 V from gate to source, set by k edges that reach the master node through its open input gate.
