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

Every ratio of the gain runs agrees within 0.0003 % between the two warm-ups, except r16 of the nominal run with eight periods. Its last sample carries a 0.49 mV error made at the clock edge that ends its hold, a step of the simulator that the truncation-error test let through (doc/failures/edge-step-error.rst). The same deck with trtol = 1 gives r16 = -0.12939 %, equal to the run with four warm-up periods. The gain and main benches therefore warm up for four periods.

The settle and sfdr benches keep six periods, which were checked against twelve with the previous CMFB (refresh capacitors twice the sense capacitors), whose common mode settled more slowly: the settle figure moved by 0.004 mV and the droop by 0.003 mV/ms, and SFDR by 0.002 dB (83.131 and 83.133 dB at tt).

Earlier runs
------------

With the first CMFB, two warm-up periods moved r1 of sample 18 from -0.348 % (six periods) to -0.788 %, and twelve periods moved it to -0.279 % (doc/failures/gain-warmup.rst). The output common mode of that sample was still 1.2 mV from its final value after seven periods, which is what the larger refresh capacitors removed. The first cut's main bench gave the same errors, worst error (1.1464 and 1.1466 mV) and power with eight and sixteen warm-up periods.
