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

Proposed fix, in duragc_array with its biases: a clamp on each summing node toward each rail, acting in both phases. The gates sit at fixed biases from replica diodes, so that a clamp carries some hundreds of uA with its summing node at the rail and next to nothing with it at vcm. A gate at the opamp's cascode bias would be too high. In an operating-point run at ff_hot, an nfet_01v8_lvt of W = 10 um, L = 0.15 um with its gate at 0.83 V leaks 14 pA into a node at vcm, and only the difference between the two sides moves the output, but a mismatch of 10 % would already give 7 mV/ms.

A trial in a copy of the final stress run at ff_hot (schematic netlists) used these devices, added to the channel:

============================  ===========================================================
Device                        Connection
============================  ===========================================================
nfet_01v8_lvt 40/0.15, nf 4   vdd to sump and to sumn, gate gcn
pfet_01v8_lvt 80/0.35, nf 8   vss to sump and to sumn, gate gcp
nfet_01v8_lvt 1/0.15          diode at gcn (0.61 V), fed from a mirror of ibn
pfet_01v8_lvt 2/0.35          diode at gcp (1.56 V), fed from a mirror of ibn
============================  ===========================================================

The summing nodes then stay between 0.156 and 1.857 V, the outputs between -0.001 and 1.932 V and fbp above -0.077 V. No device of duragc_array is over the limit (worst 2.058 V, XMFOPN), and two of the comparator's 20 devices come under it. In the same trial on the ff_hot settle run, the settling error rises from 0.0021 to 0.0154 mV and the droop from 4.60 to 6.07 mV/ms, both well inside their rows. The three bias branches of the trial draw 34 uA more, and the other corners have not been run.

The feedback plates have a second cause. When p1 rises after a saturated hold, the autozero switch pulls sump from about 1.9 V to the output while fbp is still floating, because p1e and p1 rise within 20 ps of each other. The drop couples through the feedback unit and takes fbp to -0.175 V before XMFVNP holds it, which gives XMFOPP 2.158 V from gate to drain. Raising p1e about 1 ns after p1 in duragc_clkgen (p1e need only lead p1 at the fall) would let the vcm switch hold fbp first. With the clamps above sump no longer sits at 1.9 V in the hold, and fbp stays above -0.077 V without this change.

The clamps as built
-------------------

duragc_clamp is a leaf of its own beside the drawn array, with the trial's clamp devices and smaller replicas. An nmos of 3/2 um copies 1.5 uA from the ibn unit into a pfet_01v8_lvt diode of 0.42/0.5 um (gcp), and a pmos of the same size copies it into an nfet_01v8_lvt diode of 0.42/0.5 um (gcn). The replica branches draw 3 uA at ibias = 10 uA. At ff_hot gcn sits at 0.56 V and gcp at 1.55 V, and in an operating-point sweep of one summing node a low clamp carries 1.7 mA at vss and 0.19 mA at 0.15 V, a high clamp 0.9 mA at vdd and 0.23 mA at 0.18 V below it. The net leakage of the two clamps on a node is 0.1 pA at 0.99 V and 3 pA at 0.9 V. Twenty fixed-seed samples of the same sweep give a sigma of 0.03 pA between the two summing nodes at 0.99 V and 0.16 pA at 0.9 V.

The clamps' leakage first showed in the settle bench's mismatch samples, because the bootstrapped switches started the hold with the summing nodes 0.2 to 0.3 V below vcm (bootsw-turn-off-crowbar.rst). With that mended, the droop at ff_hot reads 9.7 mV/ms in the nominal run.
