Slow common-mode settling after the operating point
===================================================

Doubling the gain bench's warm-up from six to twelve periods moved r1 of mismatch sample 18 at tt by 0.069 %, more than a tenth of the ratio row's margin. A rerun of that sample with fourteen warm-up periods, saving the CMFB nodes, showed the cause. At the operating point the CMFB's vcmfb node has no DC path, so the transient starts with the output common mode at 0.32 V. Each period the refresh capacitors then removed only about two thirds of the remaining error, so the output common mode was still 1.2 mV from its final value after seven periods and 0.14 mV after nine. The gain of a mismatch sample depends on the output common mode enough that this residue showed in r1.

The refresh capacitors were 200 fF, twice the 100 fF sense capacitors. In the same sample with them enlarged to 400 fF and to 600 fF, the common-mode error after five periods was 0.74 mV and 0.16 mV, and after six 0.15 mV and 0.02 mV.

Fix: the refresh capacitors are 600 fF (17 x 17 um MIM), six times the sense capacitors. They load the outputs only in p1, where the added load lowers the p1 loop's crossover and so raises its phase margin: the stab bench on the extracted array gives 63.8 degrees at ss_cold (was 60.45) and 62.4 degrees at the crossing ss, 1.62 V, -20 C with the passives low (was 58.6). The gain and main benches now warm up for four periods, and their warm-up was checked against eight (doc/warmup_doubling.rst).
