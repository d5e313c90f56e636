import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import measure  # noqa: E402
from main_post import TOLERANCE_ABS, TOLERANCE_REL  # noqa: E402

GAIN = 8


def first_valid(held, expected):
    """1-based count of the sample from which every held sample is within the main
    function's tolerance, or 0 if the last one is not."""
    valid = np.abs(held - expected) <= TOLERANCE_REL * np.abs(expected) + TOLERANCE_ABS
    if valid.size == 0 or not valid[-1]:
        return 0
    bad = np.nonzero(~valid)[0]
    return 1 if bad.size == 0 else int(bad[-1]) + 2


def main():
    vdd = measure.environment_vdd()
    table = measure.read_wrdata(os.path.join(measure.run_folder(), "startup.dat"))
    time = measure.column(table, "time")
    sampled_at, _, held = measure.held_samples(table, vdd)
    expected = GAIN * measure.value_at(time, measure.column(table, "v(sig)"), sampled_at)
    samples = first_valid(held, expected)
    if samples == 0:
        raise measure.MeasureError(f"the output never became valid ({held.size} samples)")
    measure.report({"samples": samples, "last_held_v": held[-1]})


if __name__ == "__main__":
    measure.main_guard(main)
