Summing nodes with unequal ground capacitance
=============================================

With the first drawn array in the channel, the gain bench missed its row at tt with 2.85 % (code 1) and an offset of -1.02 mV (gain bench, tt, extracted array, other cells from their schematics), against 0.15 % and 0.000 mV with the schematic array. The zero-input output at code 16 was -16 mV. The extraction gave sump 61.0 fF to vss and sumn 40.7 fF, because sump has four of the seven strips and the longer spine. In the hold phase the shorted buses sit near 0.68 to 0.72 V rather than at vcm (the input switches' charge as they open), so the bottom plates take a common-mode step of about 0.2 V, the summing nodes follow it in part, and the 20 fF difference turned that into a differential output that grows with the number of selected units.

Fix: the sumn spine continues above the array to a 43 um metal 4 plate over the dummy ring's metal 3, which brings sumn to 61.0 fF to vss. A hand-run transient of the channel at tt (five periods at code 16, zero input, extracted array) then holds -0.08 mV at the output, against -16 mV before. The gain bench then gives 0.146 % and an offset of -0.005 mV at tt (extracted array, other cells from their schematics).
