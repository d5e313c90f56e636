Summing-node step disturbing the feedback unit's reading
========================================================

The model needs all that loads a summing node, so the array bench was given a step on the summing-node sources. Placed in period 0, ahead of the output step that measures the feedback unit, it moved the feedback capacitance read on the p side to 209.22 fF and on the n side to 211.25 fF. The array rows then read 1.13 % (array_ratio) and 1.00 % (array_sides) at tt, against 0.040 % and 0.035 % before. The charge that the summing-node step had left had not returned when the feedback reading began.

Fix: the summing-node step now comes in an extra period after the last code, where nothing is read afterwards. The buses step with it in that period, so the bench prints the summing-node capacitance less the selected units, and the model adds the code-16 capacitance back. The array rows read 0.040 % and 0.035 % again, and the feedback units 208.96 and 208.94 fF (array bench, tt, extracted layout).
