Bootstrapped switch pulling its input down at turn-off
======================================================

With the summing-node clamps in the channel, the settle bench at ff_hot met the droop row at its nominal point (14.1 mV/ms) but not in mismatch samples. Six fixed-seed samples gave 19.7 to 54.9 mV/ms. The same seeds with the clamps' gates tied off gave 13.4 to 15.4 mV/ms, so the clamps' leakage and its mismatch between the sides made the difference.

The clamps leak little with the summing nodes at vcm, but in hold they sat at 0.70 to 0.78 V, not at vcm. At 0.78 V each low clamp leaks about 30 pA at ff_hot instead of about 1 pA at 0.99 V, and a mismatch of a few percent between the two sides is then several mV/ms.

The cause was the turn-off of duragc_bootsw. When p1 falls, hold rises and M2 pulls the bottom plate of the boost capacitor to vss. The gate of the main switch follows the top plate through M4, and its pull-down (M9, M10) also ends on the bottom plate, so the gate can only fall as fast as the bottom plate. Until it has fallen, M5 (W = 2 um) still ties the bottom plate to the input. M2 and M5 then form a path from the input to vss through the 1 kOhm source, which pulled the input and the bus, still connected through the main switch, down by about 0.3 V after the sample had been taken at the fall of p1e. The floating summing nodes followed the buses, so the hold phase started with their common mode 0.2 to 0.3 V low. With an input at the rail the same path held the gate up for 12 ns and pulled the input down by 0.5 V, and the other bus, floating at the opposite rail, was carried to -0.17 V. That put 71 array switches at 2.146 V in the stress bench.

Attempts, in copies of the settle run (mismatch sample 2 and the nominal run) and the stress run at ff_hot:

====================================================  ==================================================
Change                                                Result
====================================================  ==================================================
M10 W = 2 um, M2 W = 0.42 um                          hold common mode 0.855 V instead of 0.698 V
M10 W = 2 um, M2 W = 0.42 um, L = 0.5 um              0.911 V, droop of sample 2 14.1 mV/ms. With an
                                                      input at vdd M2 cannot overcome M5, and the switch
                                                      stays on into the hold until the input moves
M2 in series with a device on a delayed hold          the gate does not fall during the delay, because it
                                                      is tied to the boost capacitor's top plate, and
                                                      the input is pulled down once the delay ends
====================================================  ==================================================

Fix: M5 at the minimum width (0.42 um) with M2 unchanged (W = 1 um) and M10 as wide as M9 (W = 2 um). M2 now overcomes M5 at once, the gate falls 0.6 ns after p1, and the input dips for a fraction of a nanosecond. In the nominal settle run at ff_hot the summing nodes start the hold at 0.934 V, 0.05 V below their level in sampling, and in the stress run at ff_hot no array device is over the limit.
