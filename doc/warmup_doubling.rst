Warm-up doubling
================

The switched-capacitor CMFB has no DC path, so every transient bench measures only after some warm-up periods. Each bench's warm-up is to be checked once against a run with it doubled.

.. list-table::
   :header-rows: 1

   * - Bench, corner, netlist
     - Warm-up
     - Figures
   * - main, tt, schematic
     - 8 periods
     - errors 0, worst error 1.1464 mV, power 191.54 uW
   * - main, tt, schematic
     - 16 periods
     - errors 0, worst error 1.1466 mV, power 191.54 uW

The doubled run was made with a copy of benches/main.sp and benches/main_post.py whose warm-up was set to 16, outside CI. The gain, settle, sfdr and startup benches have not been checked yet.
