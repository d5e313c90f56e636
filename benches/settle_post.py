import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import measure  # noqa: E402

WARM = 6


def settling_error(held, first):
    """Worst difference between the two steps held for a normal period and the
    same two steps held for 50 us."""
    if held.size < first + 4:
        raise measure.MeasureError(f"{held.size} held samples, expected {first + 4}")
    normal, long = held[first:first + 2], held[first + 2:first + 4]
    return np.abs(normal - long).max(), normal, long


def main():
    vdd = measure.environment_vdd()
    table = measure.read_wrdata(os.path.join(measure.run_folder(), "settle.dat"))
    _, _, held = measure.held_samples(table, vdd)
    error, normal, long = settling_error(held, WARM)
    measure.report({
        "err_mv": 1e3 * error,
        "step_pos_v": normal[0],
        "step_neg_v": normal[1],
        "final_pos_v": long[0],
        "final_neg_v": long[1],
    })


if __name__ == "__main__":
    measure.main_guard(main)
