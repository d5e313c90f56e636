Select jumper vias too close in the first draw
==============================================

The first GDS of duragc_array failed DRC with 90 metal 2 spacing errors (m2.2) and 30 via 2 spacing errors (via2.2), all at the select jumpers under each pair of slices, and one metal 3 area error (m3.6). Each inverter took its select and complement through its own vias to the jumpers, 0.30 to 0.33 um from the vias of the transmission-gate lines of the same nets. The area error was a channel track whose drop and rise fell on the same x (bp5), which left 0.38 um of metal 3.

Fix: the inverter sits 0.3 um further left, so its input line continues the sel line of the p-side vcm gate, and its output joins the selb line of the n-side vcm gate through a short metal 2 jog below the jumpers. Every channel track is at least 0.9 um long.
