import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import measure  # noqa: E402

# each sample after an overload against the reference sample of the same input
PAIRS = {9: 3, 10: 2, 16: 2, 17: 3}
SAMPLES = 18


def main():
    folder = measure.run_folder()
    vdd = measure.environment_vdd()
    table = measure.read_wrdata(os.path.join(folder, "overload.dat"))
    time = measure.column(table, "time")
    sampled_at, held_at, held = measure.held_samples(table, vdd)
    if held.size < SAMPLES:
        raise measure.MeasureError(f"{held.size} held samples, expected {SAMPLES}")

    sampled_input = measure.value_at(time, measure.column(table, "v(sig)"), sampled_at[:SAMPLES])
    for after, before in PAIRS.items():
        if abs(sampled_input[after] - sampled_input[before]) > 1e-9 or abs(sampled_input[after]) > 0.1:
            raise measure.MeasureError(f"sample {after} does not repeat the half-scale input of sample {before}")
    errors = {after: held[after] - held[before] for after, before in PAIRS.items()}
    for after, error in errors.items():
        print(f"sample {after}: held {held[after]:+.5f} V, {1e3 * error:+.4f} mV from sample {PAIRS[after]}", file=sys.stderr)

    sump = measure.column(table, "v(xdut.sump)")
    sumn = measure.column(table, "v(xdut.sumn)")
    measure.report({
        "error_mv": 1e3 * max(abs(error) for error in errors.values()),
        "sum_min_v": min(sump.min(), sumn.min()),
        "sum_max_v": max(sump.max(), sumn.max()),
        "sum_inside_v": min(sump.min(), sumn.min(), vdd - sump.max(), vdd - sumn.max()),
    })


if __name__ == "__main__":
    measure.main_guard(main)
