Threshold switches too slow and unequal
=======================================

With 0.42 um devices in the switches that drive the output-side plates to vthp and vthn, the cmp bench at ss_cold (schematic netlists) put the trip point 3.8 mV above the threshold with the output common mode 50 mV above vcm and 5.8 mV below it with the common mode 50 mV below, at a 0.2 V threshold. Both references then sit near mid-rail, where both devices of each transmission gate are weak at 1.62 V and -20 C, and the plates had not reached the references when the strobe fired one delay stage after pth. The residual follows the common-mode step that each plate makes, so it changed sign with the common mode.

Widening both devices to 1.5 um cured ss_cold (1.37 mV worst) but left a trip point that moved with the threshold, 2.4 to 2.8 mV low at 0.8 V at tt and up to 4 mV low at ff_hot. With vthp and vthn far apart, the p-side gate conducts through its PMOS and the n-side gate through its NMOS, and the low-VT NMOS is several times stronger, so the two latch-side nodes saw different impedances while the strobe's common-mode kick arrived, and part of the kick became differential. A standard-VT PMOS of 0.15 um was slower still at ss_cold and left the trip point outside the bisection range.

Fix: the NMOS stays at 0.42 um and the low-VT PMOS is 1.5 um (L = 0.35 um), which gives both sides about the same resistance. In scratch runs of the cmp bench the worst trip error was then 0.67 mV at tt and 0.24 mV at ss_cold, with no trend in the threshold or the common mode.
