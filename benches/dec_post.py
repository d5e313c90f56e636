import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import measure  # noqa: E402

LINES = np.arange(1, 16)
CODES = 20
CODE_BEFORE = 2e-9
READ_AFTER = 2.5e-6


def select_errors(codes, selects):
    """Select lines that differ from the thermometer code, one row of selects per code."""
    codes = np.asarray(codes)
    selects = np.asarray(selects, dtype=bool)
    if selects.shape != (codes.size, LINES.size):
        raise measure.MeasureError(f"select table of shape {selects.shape} for {codes.size} codes")
    expected = codes[:, None] >= LINES[None, :]
    return int(np.sum(selects != expected))


def main():
    vdd = measure.environment_vdd()
    table = measure.read_wrdata(os.path.join(measure.run_folder(), "dec.dat"))
    time = measure.column(table, "time")
    edges = measure.crossings(time, measure.column(table, "v(p1)"), vdd / 2, falling=False)
    edges = edges[edges + READ_AFTER < time[-1]]
    if edges.size != CODES:
        raise measure.MeasureError(f"{edges.size} p1 edges, expected {CODES}")

    bits = [measure.value_at(time, measure.column(table, f"v(k{bit}s)"), edges - CODE_BEFORE) > vdd / 2 for bit in range(4)]
    codes = sum(bit.astype(int) << index for index, bit in enumerate(bits))
    selects = np.column_stack([measure.value_at(time, measure.column(table, f"v(sel{line})"), edges + READ_AFTER) > vdd / 2
                               for line in LINES])
    measure.report({"errors": select_errors(codes, selects), "codes": len(set(codes.tolist()))})


if __name__ == "__main__":
    measure.main_guard(main)
