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

Proposed fix, in duragc_array: clamps on sump and sumn that are active in p1 only. An nfet_01v8_lvt of about W = 10 um, L = 0.15 um from vdd to the summing node, with its gate at about 0.75 V in p1 and at vss in p2, begins to conduct near 0.35 V and carries about 1 mA with 0.3 V of overdrive, and a pfet_01v8_lvt mirrors it at the top. In p1 the summing node sits at vcm, so the clamps are off in normal operation, and in p2 they are cut off hard, so they add only junction leakage (common mode) and a few fF to the summing node. This has not been simulated.

The feedback plates have a second cause. When p1 rises after a saturated hold, the autozero switch pulls sump from about 1.9 V to the output while fbp is still floating, because p1e and p1 rise within 20 ps of each other. The drop couples through the feedback unit and takes fbp to -0.175 V before XMFVNP holds it, which gives XMFOPP 2.158 V from gate to drain. Raising p1e about 1 ns after p1 in duragc_clkgen (p1e need only lead p1 at the fall) lets the vcm switch hold fbp first.
