Sampled noise taken from node voltages
======================================

The first noise bench referred the sampled noise to the input as the summing-node voltage times an assumed capacitance ratio, less the bus voltage. It gave 143 to 147 uV at tt (noise bench, schematic netlists), and most of it lay above 100 MHz. Above the opamp's bandwidth the summing node follows the bus through the units, and the estimate did not cancel that motion, because the bus voltage is not the voltage of each unit's bottom plate.

Fix: the charge frozen on a summing node can only arrive through its autozero switch. The bench measures the current from the opamp into the array's output pins in sampling and integrates it on 3.2 pF, which gives the sampled charge referred to the input.

A second fault in the same bench read the hold-phase term from the first run's integrated-noise plot, so the hold term printed as the sampling term over 16 (4 uV at tt). After a .noise run the integrated plot is already the current one, and the deck now reads each total right after its run. The hold term is 37 uV at tt in the same bench.
