Autozero switch leakage in the extracted array
==============================================

With the schematic array the droop row was met at every corner (9.6 mV/ms at ff_hot). With the extracted array the first whole sign-off run gave 31.0 mV/ms at ff_hot against the row's 20 mV/ms, while tt and ss_cold stayed near 0.1 mV/ms. The held output decayed toward zero in both polarities, so the charge came through the off autozero switch, whose two ends sit 0.5 V apart when the output holds full scale. The drawn switch is two fingers in parallel, each W = 1 um for the low-VT NMOS and W = 2 um for the low-VT PMOS, and the extracted netlist simulates each finger in the model bin of its own width. The leakage was traced to the low-VT PMOS fingers: with both made standard-VT PMOS, the settle bench at ff_hot on the extracted array gave 0.04 mV/ms. But the standard-VT PMOS barely conducts at mid-rail at ss_cold, and the p1 loop's phase margin there fell to 54.4 degrees (stab bench, extracted array), under the 60-degree row.

Fix: each side's autozero PMOS is one low-VT and one standard-VT finger. The settle bench at ff_hot gives 15.9 mV/ms and the stab bench at ss_cold 60.45 degrees in the p1 loop, both on the extracted array. Both rows are met with little margin. With the later CMFB (doc/failures/cmfb-slow-warm-up.rst) the same benches give 13.6 mV/ms and 63.8 degrees. A switch that keeps its off leakage low without a low-VT device (for example a series pair with the middle node held at vcm in the hold phase) would widen both margins.
