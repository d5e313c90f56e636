import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import measure  # noqa: E402

NTONE = 20
NDC = 4
GAIN_BEFORE, GAIN_AFTER = 8, 9
VTH = 0.4
TOLERANCE_REL, TOLERANCE_ABS = 0.02, 0.016
DETECTOR_GUARD = 0.010
TRIP_DELAY = 1e-6


def judge(sampled_input, held, expected_gain, trip, vth, vdd, full_wave=False):
    """Counts held samples off their expected value and wrong detector decisions. In full-wave
    mode the detector compares |held| with vth."""
    expected = expected_gain * sampled_input
    wrong_value = np.abs(held - expected) > TOLERANCE_REL * np.abs(expected) + TOLERANCE_ABS
    detected = np.where(full_wave, np.abs(held), held)
    judged = np.abs(detected - vth) > DETECTOR_GUARD
    wrong_decision = judged & ((trip > vdd / 2) != (detected > vth))
    return int(wrong_value.sum()), int(wrong_decision.sum()), np.abs(held - expected)


def main():
    vdd = measure.environment_vdd()
    warm = int(measure.deck_parameter(measure.run_folder(), "warm"))
    table = measure.read_wrdata(os.path.join(measure.run_folder(), "main.dat"))
    time = measure.column(table, "time")
    sampled_at, held_at, held = measure.held_samples(table, vdd)
    count = NTONE + NDC + 3
    if held.size < warm + count:
        raise measure.MeasureError(f"{held.size} held samples, expected {warm + count}")
    sampled_at, held_at, held = sampled_at[warm:warm + count], held_at[warm:warm + count], held[warm:warm + count]

    sampled_input = measure.value_at(time, measure.column(table, "v(sig)"), sampled_at)
    gains = np.full(count, GAIN_BEFORE, dtype=float)
    gains[NTONE + NDC + 1:] = GAIN_AFTER
    trip = measure.value_at(time, measure.column(table, "v(trip)"), held_at + TRIP_DELAY)
    vth = measure.value_at(time, measure.column(table, "v(vthp)") - measure.column(table, "v(vthn)"), held_at)
    full_wave = measure.value_at(time, measure.column(table, "v(fw)"), held_at) > vdd / 2
    wrong_values, wrong_decisions, error = judge(sampled_input, held, gains, trip, vth, vdd, full_wave)

    period = np.median(np.diff(held_at))
    current = measure.mean_over(time, -measure.column(table, "i(vdd)"), held_at[0], held_at[0] + round((held_at[-1] - held_at[0]) / period) * period)
    measure.report({
        "errors": wrong_values + wrong_decisions,
        "value_errors": wrong_values,
        "decision_errors": wrong_decisions,
        "worst_error_mv": 1e3 * error.max(),
        "trips": int((trip > vdd / 2).sum()),
        "power_uw": 1e6 * current * vdd,
    })


if __name__ == "__main__":
    measure.main_guard(main)
