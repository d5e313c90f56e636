Warm-up doubling
================

The switched-capacitor CMFB has no DC path, so every transient bench starts from an operating point whose output common mode is far from its final value, and measures only after some warm-up periods. Each bench's warm-up is checked against a run with it doubled. The gain, main and sfdr post scripts read the warm-up from the deck's ``warm`` parameter, so a doubled run needs only a copy of the deck.

Present design
--------------

The CMFB's refresh capacitors are six times its sense capacitors (doc/failures/cmfb-slow-warm-up.rst). These runs used the extracted array and the schematic netlists of the other cells, at tt, with copies of the gain and main decks whose ``warm`` was 8, run beside the benches themselves by ``signoff sim`` through a scratch configuration that included signoff/duragc.toml. Mismatch sample 18 was rerun by hand from both decks with MC_MM_SWITCH = 1 and seed 18, the settings that the gain bench's 18th sample gets.

.. list-table::
   :header-rows: 1

   * - Bench and run
     - Warm-up 4
     - Warm-up 8
   * - gain, tt
     - r1 -0.14526 %, r16 -0.12946 %, vos_mv -0.0053952
     - r1 -0.14532 %, r16 -0.22671 %, vos_mv -0.0053956
   * - gain, sample 18 at tt
     - r1 -0.16333 %, r16 -0.10061 %, vos_mv -0.015396
     - r1 -0.16327 %, r16 -0.10055 %, vos_mv -0.015414
   * - main, tt
     - errors 0, worst error 1.5304 mV, power 191.56 uW
     - errors 0, worst error 1.5342 mV, power 191.56 uW

Every ratio of the gain runs agrees within 0.0003 % between the two warm-ups, except r16 of the nominal run with eight periods. Its last sample carries a 0.49 mV error made at the clock edge that ends its hold, a step of the simulator that the truncation-error test let through (doc/failures/edge-step-error.rst). The same deck with trtol = 1 gives r16 = -0.12939 %, equal to the run with four warm-up periods. The gain and main benches therefore warmed up for four periods, until the cut of the next section.

The settle and sfdr benches keep six periods, which were checked against twelve with the previous CMFB (refresh capacitors twice the sense capacitors), whose common mode settled more slowly: the settle figure moved by 0.004 mV and the droop by 0.003 mV/ms, and SFDR by 0.002 dB (83.131 and 83.133 dB at tt).

Two warm-up periods
-------------------

After the full-wave detector, the whole CI run went over its CPU ceiling (doc/cpu.rst), and the warm-up of the gain, main and fw benches and of the model bench's channel run was cut from four periods to two. The runs below reran the decks of that CI run (extracted array, schematic netlists of the other cells) by hand with ngspice and the sign-off's start-up file, with only ``warm`` changed, and their post scripts. Mismatch sample 18 is the sample whose ratios moved most with the first CMFB (doc/failures/gain-warmup.rst). The four-period figures equal those of the CI run to every printed digit.

.. list-table::
   :header-rows: 1

   * - Bench and run
     - Warm-up 2
     - Warm-up 3
     - Warm-up 4
     - Warm-up 8
   * - gain, tt
     - r1 -0.150654 %, r8 -0.087098 %, vos_mv -0.0043710
     - r1 -0.151242 %, r8 -0.087371 %, vos_mv -0.0042837
     - r1 -0.151315 %, r8 -0.087394 %, vos_mv -0.0042779
     - r1 -0.151366 %, r8 -0.087427 %, vos_mv -0.0042682
   * - gain, sample 18 at tt
     - r1 -0.156964 %, r8 -0.142485 %, vos_mv -0.010959
     - r1 -0.158091 %, r8 -0.143283 %, vos_mv -0.010711
     - r1 -0.158265 %, r8 -0.143391 %, vos_mv -0.010668
     - r1 -0.158261 %, r8 -0.143392 %, vos_mv -0.010676
   * - gain, ss_cold
     - r1 -0.149790 %, r8 -0.106148 %, vos_mv -0.0032541
     -
     - r1 -0.149931 %, r8 -0.106115 %, vos_mv -0.0032552
     -
   * - gain, ff_hot
     - r1 -0.166290 %, r8 -0.078666 %, vos_mv -0.0050119
     -
     - r1 -0.167272 %, r8 -0.079315 %, vos_mv -0.0048086
     -
   * - main, tt (record ending 1.5 us after the last judged hold)
     - errors 0, worst error 1.57242 mV, power 191.773 uW
     -
     - errors 0, worst error 1.57251 mV, power 191.777 uW
     -
   * - main, ss_cold and ff_hot
     - errors 0 and 0, worst error 1.59196 and 1.72973 mV
     -
     - errors 0 and 0, worst error 1.59257 and 1.72927 mV (CI run)
     -
   * - fw, tt, ss_cold and ff_hot
     - errors 0, 0 and 0
     -
     - errors 0, 0 and 0 (CI run)
     -

With two periods all sixteen ratios lie within 0.0013 % of their values with four (sample 18; 0.00066 % at tt, 0.00014 % at ss_cold, 0.00098 % at ff_hot), and the offset within 0.0003 mV; three periods already agree within 0.0002 %. The largest difference is under a two-hundredth of the ratio row's 0.3 % and about a twentieth of the smallest sigma of the thirty samples in the CI run (0.033 % at code 16). The main bench keeps its worst error within 0.001 mV, and the main and fw benches keep every decision. The gain, main and fw benches and the model bench's channel run therefore warm up for two periods. r16 of the nominal run with eight periods again carries the step error of doc/failures/edge-step-error.rst (-0.160 %).

The whole CI runs before and after the cut compare all thirty samples, each gain run with four and then two warm-up periods and otherwise the same deck. Sample 18 was not the one that moved most: the largest change of any ratio within a sample was 0.014 % (sample 9, with its offset 0.0043 mV), the median over the samples 0.0038 %, and one code of sample 11 moved by 0.030 %, a single held sample as in doc/failures/edge-step-error.rst. The statistics moved accordingly: the worst ratio sigma from 0.09997 % to 0.1043 % (code 2) and the offset's mean and 3 sigma from -0.117 to +0.090 mV to -0.121 to +0.094 mV, both a few percent of themselves and wider, against limits of 0.3 % and 2 mV. The samples' common mode therefore still settles in some samples during the third and fourth periods, and the two-period figures carry that residue; three periods would cut it to about a seventh, by the runs above, at one more period in each of the 33 gain runs.

The main deck had also simulated four periods beyond its last judged hold. Its record now ends 1.5 us after that hold, past the detector read 1 us after it, which with the shorter warm-up cuts the deck from 36 periods to 29.

Earlier runs
------------

With the first CMFB, two warm-up periods moved r1 of sample 18 from -0.348 % (six periods) to -0.788 %, and twelve periods moved it to -0.279 % (doc/failures/gain-warmup.rst). The output common mode of that sample was still 1.2 mV from its final value after seven periods, which is what the larger refresh capacitors removed. The first cut's main bench gave the same errors, worst error (1.1464 and 1.1466 mV) and power with eight and sixteen warm-up periods.
