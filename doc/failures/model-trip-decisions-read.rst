Trip point read from decisions that did not drive the bisection
===============================================================

When duragc_cmp gave up its SR latch for two decision rails (aboveb and belowb, both high while the strobe is low), the comparator trial still took the first rail as trip. The model bench reads each decision half a period after its strobe, where the rail had long returned high, so every decision read high. The bisection itself had seen the rail low during its update window and had stepped up to 1 V above the threshold. With every decision high, the trip point was taken as the lowest input tested, the first sample at the threshold, and the model bench reported a trip offset of 0.055 mV for a comparator whose decisions it had not read at all.

Fix: the trip point is refused when any step of the bisection goes against the decision read for its sample (up after a decision high, down after one low), so a record read from the wrong node fails the model bench. The trial now holds duragc_trip, whose latched output is read, and tests/test_model.py checks that a rising record decided high throughout is refused.
