Warm-up doubling
================

The switched-capacitor CMFB has no DC path, so every transient bench measures only after some warm-up periods. Each bench's warm-up is checked once against a run with it doubled or more.

.. list-table::
   :header-rows: 1

   * - Bench, corner, netlist
     - Warm-up
     - Figures
   * - main, tt, schematic (first cut)
     - 8 periods
     - errors 0, worst error 1.1464 mV, power 191.54 uW
   * - main, tt, schematic (first cut)
     - 16 periods
     - errors 0, worst error 1.1466 mV, power 191.54 uW
   * - gain, tt, schematic (first-cut comparator and clock generator, the present decoder)
     - 2 periods
     - err_pct 0.14565, vos_mv -0.00035, r1 to r16 from -0.1457 to -0.1295 %
   * - gain, tt, same netlists
     - 6 periods
     - err_pct 0.14871, vos_mv 0.00021, r1 to r16 from -0.1487 to -0.1261 %

   * - gain, sample 18 of the mismatch run at tt, extracted array
     - 2 periods
     - r1 -0.788 %, r16 -0.554 %, vos_mv 0.200
   * - gain, same sample and netlists
     - 6 periods
     - r1 -0.348 %, r16 -0.100 %, vos_mv 0.059
   * - gain, same sample and netlists
     - 12 periods
     - r1 -0.279 %, r16 -0.128 %, vos_mv 0.069
   * - settle, tt, extracted array
     - 6 periods
     - err_mv 0.0084, droop 0.039 mV/ms
   * - settle, tt, same netlists
     - 12 periods
     - err_mv 0.0043, droop 0.042 mV/ms
   * - sfdr, tt, extracted array
     - 6 periods
     - sfdr_db 83.131
   * - sfdr, tt, same netlists
     - 12 periods
     - sfdr_db 83.133

The longer runs were made with copies of the bench deck and its post script whose warm-up was changed, outside CI, and the mismatch sample was rerun from its own deck. At tt without mismatch two periods looked enough, but a mismatch sample starts further from the CMFB's final state, and two periods moved its figures by up to 0.44 % (doc/failures/gain-warmup.rst). The gain bench therefore warms up for six periods again, but doubling that to twelve still moved r1 of that sample by 0.069 %, which is more than a tenth of the ratio row's margin, so the gain bench's warm-up is not settled yet. The settle bench's figures move by 0.004 mV and 0.003 mV/ms with its warm-up doubled, far inside a tenth of their margins. The sfdr bench moves by 0.002 dB with its warm-up doubled.
