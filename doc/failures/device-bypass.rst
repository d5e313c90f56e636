Device bypass distorts the SFDR record
======================================

ngspice's device bypass (option bypass=1) skips the evaluation of a transistor whose terminal voltages moved by less than the convergence tolerance since the last iteration. It cut the cost of a channel period by about 14 %, but the sfdr bench at tt (schematic netlists, reltol 1e-4, 250 ns step limit) then gave 82.8 dB with the spur at the third harmonic, against 91.5 dB without bypass in the same conditions. With bypass and the old 50 ns step limit it gave 81.0 dB, so the error comes from the bypass and not from the step limit.

Fix: bypass stays off. The cost of a period is cut by the step limit, the decoder and the clock generator instead.
