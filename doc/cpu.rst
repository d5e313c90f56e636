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

Where a period's time goes
--------------------------

``make profile`` on an otherwise idle machine (extracted array, schematic netlists of the other cells, before the CMFB change below) gives 8.9 s of CPU a period at tt, with 408 time points, 2,400 iterations and 25.5 % of the steps rejected. The channel has 565 transistors and 3,031 circuit equations. The kit's transistor models use a body resistance network and drain and source resistances, so each transistor adds five internal nodes, and device evaluation is about two thirds of the time. Raising itl4 from 10 to 20 or 40 leaves every count unchanged, so the rejected steps come from the truncation error and not from failed Newton iterations.

A scratch copy of the profile deck, run for four periods with three or four copies at a time, gave these counts against an unchanged copy started with it:

================================================  ==============================================
Change in the scratch copy                         Effect
================================================  ==============================================
Every clock generator output an ideal 0.3 ns       iterations -33 %, rejected steps 542 to 231,
edge at the measured time                          CPU -37 %
Only the three delay stages ideal, the kit         iterations -5 %
drivers kept
Phase drivers inv_4 in place of inv_2              CPU +18 %, iterations +6 %
Phase drivers inv_1 in place of inv_2              CPU +11 %, iterations +12 %
Decoder replaced by fixed select levels            CPU -47 %, iterations +5 %
Decoder gates removed, select lines fixed         CPU -9 %
Decoder registers removed, their outputs fixed     CPU -18 %
Bench's kit buffers replaced by 100 Ohm            no gain
Comparator removed                                 no gain
Junction areas on every kit-cell transistor        no gain
================================================  ==============================================

A chain of 100 kit inverters and one of 100 inverters drawn from the same transistors with junction areas cost the same per iteration, so the kit cells are dear only by their count. The phase drivers' real edges, which staggers each phase and its complement by a gate delay, cost a third of the iterations, and neither a stronger nor a weaker driver is cheaper. The decoder is a third of the transistors. Its registers and thermometer decode are already the smallest the plan's kit cells allow (four dfxtp_1 and 15 one-stage gates), so the cost of a period stays near 9 s on this machine, against the 5 s asked for.

The same four-period copy took 29 s alone, about 42 s with four copies at once and about 52 s with eight, so on this machine the user CPU of a run grows by about three quarters when eight runs share the eight cores, as they do in CI.

Fewer periods
-------------

The rest of the saving has to come from the number of periods. The gain bench's mismatch samples needed six warm-up periods because the CMFB settled slowly from the operating point (doc/failures/cmfb-slow-warm-up.rst). With the refresh capacitors made six times the sense capacitors, the gain and main benches warm up for four periods, checked against eight (doc/warmup_doubling.rst). That removes 66 periods of the gain bench's 33 runs and 12 of the main bench's three.

The whole CI run on a clean clone of the commit with these changes (``bash .ci/run`` under ``/usr/bin/time``, eight cores, nothing else running) needed 17,371 CPU-seconds of user time and 38 minutes. The run before them needed 19,375 CPU-seconds and 48 minutes with two record runs beside it. About 1,100 channel periods remain, 700 of them in the gain bench's 30 mismatch samples and three corners, which the locked rows set. At the 8.9 s of an idle machine the 1,100 periods need about 9,800 CPU-seconds before any other work, so the budget of 10,000 is out of reach with the plan's kit-cell decoder and clock generator on this machine, and the item stays in signoff/pending. Without the growth of about three quarters measured with eight runs at once, the same work is about 9,900 CPU-seconds, or about 83 minutes on two cores of this speed. That figure is an estimate, and no two-core run was made.

Tolerances
----------

reltol stays at 1e-4 and trtol at its default of 7 in every bench. At these settings the simulator now and then crosses a clock edge in steps too long for it, which leaves an error of up to about 1 mV in one held sample (doc/failures/edge-step-error.rst). trtol = 1 removed it in the one run where it was traced, at 51 % more CPU, which the budget cannot carry.

The model bench, the controller's benches and the flow were added afterwards. In the whole CI run on a clean clone of the commit that added them, the model bench took 159, 160 and 136 s at tt, ss_cold and ff_hot, its planted comparator fault 138, 144 and 129 s, the flow 204 s and the controller's two benches 2 s, about 1,070 s of single-thread runs in all. The whole run needed 17,930 CPU-seconds of user time and 43 minutes on eight cores, against 17,431 CPU-seconds for the run before on the same machine. The difference is smaller than the added runs, because the main, gain, settle and startup benches, whose decks did not change, took less time in this run, so run-to-run spread from the sharing of cores is of the same size as the addition. A second whole run on a clean clone of a later commit, which changed only a test, the model bench's check of its block figures and documents, gave the same figures with 18,208 CPU-seconds and 44 minutes.

Full-wave detector
------------------

In the whole CI run on a clean clone of the commit that added the full-wave detector, the main bench took 846 s at tt against 432 s in the run before, the gain bench 533 s against 273 s, the settle bench 252 s against 119 s and the sfdr bench 1,512 s against 948 s, each a single-thread run with eight runs sharing the cores. The whole run needed 34,841 CPU-seconds of user time and 86 minutes on eight cores, over the ceiling of 30,000 CPU-seconds and 80 minutes, and the item stands in signoff/pending.

Paired runs of the profile deck (``sweeps/profile.sp``, six periods at tt) separate the detector's share from the machine's. Three copies of the commit before the detector and three of the present one were started together, and six scratch copies of the present one, each with one change, were started together in a second run:

===================================================  ===========  ==========  ===============
Channel                                              Time points  Iterations  CPU of a period
===================================================  ===========  ==========  ===============
Before the detector (first run, mean of three)       414          2,388       16.0 s
Present, fw = 1 (first run, mean of three)           479          2,787       21.8 s, +36 %
Present, fw = 1 (second run)                         479          2,787       18.9 s
fw = 0 (second run)                                  454          2,565       17.8 s, -6 %
No xcmpn, duragc_trip kept (second run)              449          2,555       16.7 s, -11 %
Comparator's tail switch W = 1 um, L = 0.15 um       466          2,670       19.1 s, no gain
No capacitors on the comparator's dp, dn, ap and an  465          2,784       18.9 s, no gain
No capacitors in duragc_trip                         463          2,711       19.1 s, no gain
===================================================  ===========  ==========  ===============

The detector therefore costs about a third more per period, against the 10 % that was planned. Its second comparator is about a third of that, and the rest comes from the larger comparator and duragc_trip, whose 75 transistors and 25 MIM capacitors more than before (598 devices in the stress count, against 523) make each iteration dearer. Neither the slow tail switch nor the added capacitors cost time points. The same commit before the detector cost 16.0 s a period here with six runs at once, where the run before needed about 13 s a period with eight, so this machine is also slower than the one of the earlier CI runs, and the two factors together nearly doubled the benches' times. The cut that followed is in the next section.

Cut after the full-wave detector
--------------------------------

The run folders of that whole CI run give each run's time from its deck to its log, a single-thread run with eight runs sharing the cores. Summed over corners and samples:

=======================================  =======  ============
Bench                                    Runs     CPU (s)
=======================================  =======  ============
gain (3 corners and 30 samples)          33       18,803
sfdr                                     3        4,804
main                                     3        2,574
cmp_mm                                   60       1,770
startup                                  3        1,106
fw                                       3        1,042
model                                    3        925
settle                                   3        745
fault trip_reset_one_side (fw)           3        707
fault cmp_threshold_side (model)         3        587
stab                                     3        574
cmp                                      3        378
flow, stress, dec and the rest           9        about 650
=======================================  =======  ============

The gain bench is more than half of the whole. Its 33 runs are set by the locked rows, so only the periods of each run and the cost of a period can be cut.

A three-period copy of the profile deck, run by hand without the sign-off's start-up file, took 42 to 44 s alone and 51 to 58 s each with four, six or eight copies at once. Sharing the cores therefore adds about a quarter to each run, where three quarters were measured above, and it adds the same with four runs at once as with eight, so running fewer at once would save no CPU and would lengthen the run. The sign-off's start-up file sets ngspice's HSPICE compatibility (ngbehavior=hsa), without which the kit's models give other figures (r1 of the gain bench at tt -0.198 % against -0.151 %). In a paired run of the same copy with and without it, the run with it needed 55.7 s of analysis for 8,825 iterations and the run without it 33.7 s for 8,527, so an iteration costs about half as much again under the sign-off's settings as in the hand-run copies of this page.

What was cut:

- The main deck simulated four periods after its last judged hold. Its record now ends 1.5 us after that hold, past the detector read.
- The gain, main and fw benches and the model bench's channel run warm up for two periods instead of four, checked against four and eight periods at tt, in mismatch sample 18 and at the other corners (doc/warmup_doubling.rst). The gain bench's runs fall from 21 to 19 periods, the main bench's from 36 to 29 and the fw bench's from 16 to 14.
- The planted fault of duragc_trip fails the fw bench's row at tt alone (fw_decisions_tt, beside fw_decisions at every corner), so it runs one fw run instead of three. A run of the fault with two warm-up periods failed that row with the same 8 errors as before.

What was tried and not adopted:

- The gain bench holds 0.5 V at every code, on the detector's threshold, so that its comparator resolves an input at its trip point each period. With the threshold at 0.8 V the same run at tt needed 59,045 iterations and 10,094 time points against 57,454 and 9,836, and the held figures moved by up to 0.0008 %. The threshold stays.
- The same change in the startup bench (threshold 0.6 V in place of the 0.4 V it holds) left its time unchanged (332 s against 332 s).
- A clock source edge of 0.2 ns in place of 1 ns before the bench's kit buffer took 3 % of the iterations off a three-period copy of the profile deck, no more than the spread that small changes of a deck give (the threshold change above moved them by 2.8 %), and was not adopted.

The whole CI run on a clean clone of the commit with these cuts (``bash .ci/run`` under ``/usr/bin/time``, eight cores, nothing else running) needed 26,956 CPU-seconds of user time and 65 minutes 47 seconds, within the ceiling of 30,000 CPU-seconds and 80 minutes. The machine was faster in this run than in the one before: the benches that did not change took 12 to 30 % less time (sfdr 4,804 s against 4,109 s in all, cmp_mm 1,770 s against 1,427 s, startup 1,106 s against 911 s, settle 745 s against 659 s, stab 574 s against 399 s, cmp 378 s against 320 s). Summed over its runs, the gain bench fell from 18,803 s to 14,323 s, the main bench from 2,574 s to 1,861 s, the fw bench from 1,042 s to 856 s and the planted duragc_trip fault from 1,077 s to 300 s. Taking the unchanged benches' ratio of about 0.84 as the machine's share, the cuts saved about 3,100 CPU-seconds, and the same work at the speed of the run before would have needed about 32,000 CPU-seconds, over the ceiling. The margin therefore rests on the machine, and the cost of a period (the clock generator, the decoder and the detector) is where a lasting cut has to come from.

Transistor decoder
------------------

duragc_dec is now built from transistors with junction areas (276 devices, 51 MIM capacitors and 5 resistors, against the four dfxtp_1 and 15 kit gates, 174 devices, of before), so that no code change overstresses it. The profile deck at tt was run in pairs, the old and the new decoder at the same time with one thread each:

======================================  ==========  ==================  ==================
Per period                              Kit cells   New, nrd = nrs =    New, every device
                                                    0.29 um / W         nrd = nrs = 0
======================================  ==========  ==================  ==================
CPU (s), first pair                     19.70       25.32
CPU (s), second pair                    16.95                           20.97
Circuit equations                       3,581       4,090               3,538
Accepted time points                    543         560                 557
Newton iterations                       2,943       3,054               3,014
======================================  ==========  ==================  ==================

The decoder's series resistances added two nodes a device for nothing that logic needs, and they were set to zero, as in the kit's cells. What remains, about 24 % more CPU a period, is the cost of evaluating the added transistors in every iteration. The time points and iterations rose by 3 %. The plan expected the rebuilt decoder to cost about the same as the kit cells, because a 20-device flip-flop replaces a 24-device one, but the thermometer decode of NAND gates with ordered stacks and the skewed literals took 160 and 48 devices where the kit gates had about 80.

The whole CI run on a clean clone of the commit with the transistor decoder, the clamps and the overload bench (``bash .ci/run`` under ``/usr/bin/time``, eight cores, nothing else running) needed 34,690 CPU-seconds of user time and 86 minutes, over the plan's ceiling of 30,000 CPU-seconds and 80 minutes. No cut was made for it yet, and the item stands in signoff/pending (ci_cpu).

The next whole CI run on a clean clone, of a commit that changed documents alone and so added no channel period, needed 14,174 CPU-seconds of user time and 34 minutes on another machine, within the ceiling. Every bench took 2.3 to 2.7 times less there (settle 102 s against 276 s at tt, sfdr 677 s against 1,583 s), so the ceiling is met on one machine and missed on the other with the same work. A whole run of the commit after it, which changed documents alone, needed 12,646 CPU-seconds and 31 minutes on the faster machine.
