Simulation cost
===============

Every channel bench spends its time in 10 us periods of the whole channel, and about 1,190 such periods run in CI, most of them in the gain bench's 30 mismatch samples. The cost of one period is measured by ``make profile``, which runs the main bench's drive for six periods at tt and prints ngspice's own counts.

Profile of a period
-------------------

Both columns come from one paired run of ``sweeps/profile.sp`` at tt with six other simulations sharing the eight cores, so the absolute seconds are those of a loaded machine. The first column used the first cut's netlists (schematic array with estimated wire loads) and its 50 ns step limit, the second the present netlists with the extracted array.

=================================  ==========  =======
Per period                         First cut   Present
=================================  ==========  =======
CPU (s)                            24.5        18.3
Accepted time points               604         409
Newton iterations                  3,397       2,364
Rejected steps (% of all steps)    21.5        25.4
Points within 100 ns of a clock    66 %        86 %
edge
=================================  ==========  =======

Nearly every time point now sits at the two clock edges, where the delay stages, the phase drivers, the decoder's registers, the comparator and the switches settle one after another. The cost of an iteration follows the number of transistors, and the kit's logic cells at transistor level were most of it.

What was tried
--------------

Each change was measured in a scratch run of three or six periods of the same drive at tt, paired with a reference run started at the same time.

======================================================  ==========================================
Change                                                  Effect on the CPU of a period
======================================================  ==========================================
Step limit of 250 ns in place of 50 ns                  -16 %, adopted
Decoder of inverting gates (190 transistors, was 234)   -7 %, adopted
Clock generator drivers of one or two fingers           -23 %, adopted
(62 transistors, was 124)
Extracted array in place of the schematic               +14 %, required
Device bypass                                           -14 %, dropped (doc/failures/device-bypass.rst)
Gear integration                                        +1 %, more rejected steps, dropped
KLU solver                                              over three times slower, dropped
abstol 1e-10 or vntol 1e-5                              iterations within 4 %, not adopted
trtol 15 in place of 7                                  -21 %, not adopted, because it widens the
                                                        truncation error that reltol bounds
======================================================  ==========================================

The last whole CI run on a clean clone (``bash .ci/run`` under ``/usr/bin/time``) needed 19,375 CPU-seconds of user time and 48 minutes on eight cores, two record runs sharing the machine for its first 35 minutes. An earlier whole run with the gain bench warmed up for two periods needed 21,478 CPU-seconds. Both are about twice the budget of 10,000 CPU-seconds, and the gain bench's 30 mismatch samples are half of the total.

reltol stays at 1e-4 in every bench. Two scratch runs show where the rest of the cost lies: with the decoder's outputs tied to fixed levels a period cost half as much, and with the clock generator also replaced by ideal phases it cost a further 64 % less. The logic that switches twice a period, rather than the analog core, sets the cost.

A warm-up of two periods instead of six in the gain bench would have removed 132 of its 759 periods in CI, but it left the CMFB unsettled in the mismatch samples (doc/failures/gain-warmup.rst), so the gain bench keeps six.
