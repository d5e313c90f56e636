A reset fault hidden by the trip latch
======================================

The planted fault tests/faults/trip_reset_one_side.patch takes the reset of the trip latch from the positive comparator alone. With fw = 1, a sample below -vth then makes the positive comparator reset the latch while the negative one sets it. In the first version of duragc_trip, trip was buffered from qb, which a NOR latch drives low when set and reset are both high, so trip still read 1 and the only trace of the fault was the 0.3 ns before the slower negative comparator decided. With 3 fF on the latch nodes that interval gave a full pulse on trip, which the fw bench counted as an extra transition. Once the latch nodes carried 20 fF (doc/failures/trip-latch-step-flip.rst), trip dipped by 9 mV and the fault passed the bench at tt with errors = 0.

Fix: trip is buffered from q through two inverters. In the correct cell set and reset are never high together, so nothing changes there. Under the fault, trip reads 0 through p1 for every negative sample in full-wave mode and rises when the positive comparator precharges, whatever the timing of the two comparators. The fw bench at tt gives errors = 8 (four wrong decisions, three decisions lost before the next sample and one extra transition).
