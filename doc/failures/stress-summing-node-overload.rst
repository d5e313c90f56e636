Summing nodes pushed past the rails by a full-swing step in sampling
====================================================================

In the stress bench at ff_hot (schematic netlists), each input steps from one rail to the other in the middle of p1 at code 16. The bottom plates of the 16 selected units then move by 1.98 V within about 4 ns (the bench's 1 kOhm and the 3.2 pF of the bus), which puts 6.3 pC on each summing node far faster than the opamp can take it. The summing nodes reach -0.161 and 2.153 V and the outputs, tied to them by the autozero switch, -0.138 and 2.060 V. Only junctions and reverse channel conduction hold them there. Every switch whose gate sits at the opposite rail then sees more than 2.08 V:

==============  ==============  =========  =============
Cell            Devices         Worst (V)  Terminals
==============  ==============  =========  =============
duragc_array    XMAZPP, XMAZPN  2.153      gate to sump
duragc_array    XMAZNP, XMAZNN  2.141      gate to sump
duragc_array    XMFOPP, XMFOPN  2.118      gate to voutp
duragc_cmfb     XM1, XM5        2.118      gate to voutp
duragc_cmfb     XM10, XM14      2.115      gate to bp
==============  ==============  =========  =============

Outside the three mid-sample steps the outputs stay between 0 and 1.947 V and the CMFB's refresh-capacitor nodes (bp, bn) between 0.196 and 1.696 V, so the CMFB is overstressed only through the outputs.

Fix in duragc_cmfb: the output side of each refresh capacitor (bp, bn) has a PMOS switch alone, in p1 to the output and in p2 to vcm, W = 2 um and L = 0.35 um. Both ends sit at mid-rail when the switch is on, where it has 23 kOhm at ss_cold. With its gate at vss in p1, an output below vss no longer overstresses it, and the switch lets go of bp once the output falls below its threshold. In the same bench the CMFB's worst device is then 2.052 V (XM2).

The array cannot be mended from the CMFB or the opamp. The charge arrives on the summing nodes, and an output clamp in the opamp would have to pull them back through the autozero switch, whose resistance of about 1 kOhm drops a volt at the 1 mA needed, so sump would still go below vss. Such a clamp would also load the output within its swing, because at 85 C its current changes only e-fold per 40 mV.

The summing nodes also leave the rails without the mid-sample steps. When p2 shorts the buses after a sample taken at the rails, sump reaches 2.112 V (55.12 us) and -0.084 V (5.12 us) in the hold, which alone puts XMAZNP and XMAZNN at 2.11 V from gate to drain.

Proposed fix, in duragc_array: a clamp on each summing node toward each rail, an nfet_01v8_lvt from vdd and a pfet_01v8_lvt from vss with their gates at fixed biases, so that the node stays about 0.1 V inside the rails while about 1 mA flows for a few ns. The clamps must act in both phases, so their leakage at vcm in hold must stay well under the 1 pA that sets the droop today. In an operating-point run at ff_hot, an nfet_01v8_lvt of W = 10 um, L = 0.15 um with its gate at the opamp's cascode bias (0.83 V) leaks 14 pA into a node at vcm. Only the difference between the two sides moves the output, but a mismatch of 10 % would already give 7 mV/ms, and each 90 mV less on the gate cuts the leakage tenfold. A gate about 0.3 V lower and a wider device would do. The clamps add a few fF to each summing node. This has not been simulated in the channel.

The feedback plates have a second cause. When p1 rises after a saturated hold, the autozero switch pulls sump from about 1.9 V to the output while fbp is still floating, because p1e and p1 rise within 20 ps of each other. The drop couples through the feedback unit and takes fbp to -0.175 V before XMFVNP holds it, which gives XMFOPP 2.158 V from gate to drain. Raising p1e about 1 ns after p1 in duragc_clkgen (p1e need only lead p1 at the fall) lets the vcm switch hold fbp first.
