Array bench read its baseline too early
=======================================

The first array bench stepped the buses 20 ns after each change of phase or code and read the charge before the step 18 ns after the change. At ss_cold the codes read up to 0.30 % low even on the schematic (array bench, ss_cold, schematic netlist), and 0.68 % on the extracted netlist. After the hold configuration ends, the feedback plates settle to vcm through the p1 gates with a time constant of about 6.5 ns at ss_cold, and 18 ns later that tail was still moving 0.17 fC into each summing node, which fell into the first code's window.

Fix: 160 ns periods with the baseline read 78 ns after each change and the step 2 ns later. The schematic then gives 0.001 % at tt and at ss_cold.

An earlier version integrated the summing-node source current with .meas over each window. With a 10 ns step limit the trapezoid missed the first, backward-Euler step after each edge, and the side difference read 0.94 % at tt on the extracted netlist against 0.04 % at 0.1 ns steps, which cost 147 s of CPU. The bench now integrates that current on a 1 pF capacitor in the simulator itself and reads node voltages, which keeps the figures within 0.005 % from 0.2 ns to 10 ns steps.
