import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import measure  # noqa: E402

PERIOD = 10e-6
START = 100e-9
PERIODS = 6
EDGE_WINDOW = 100e-9
COUNTS = {
    "analysis_s": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
    "iterations": r"Transient iterations = ([0-9]+)",
    "accepted": r"Accepted timepoints = ([0-9]+)",
    "rejected": r"Rejected timepoints = ([0-9]+)",
}


def resource_counts(log):
    """The transient's counts from ngspice's rusage listing."""
    counts = {}
    for name, pattern in COUNTS.items():
        found = re.findall(pattern, log)
        if len(found) != 1:
            raise measure.MeasureError(f"{name}: {len(found)} matches in the log")
        counts[name] = float(found[0])
    return counts


def edge_share(time, period, start, window):
    """Share of the time points that lie within the window after either clock edge."""
    phase = np.mod(np.asarray(time) - start, period / 2)
    return float(np.mean(phase < window))


def main():
    folder = measure.run_folder()
    with open(os.path.join(folder, "run.log")) as handle:
        counts = resource_counts(handle.read())
    table = measure.read_wrdata(os.path.join(folder, "profile.dat"))
    time = measure.column(table, "time")
    measure.report({
        "cpu_per_period_s": counts["analysis_s"] / PERIODS,
        "points_per_period": counts["accepted"] / PERIODS,
        "iterations_per_period": counts["iterations"] / PERIODS,
        "rejected_pct": 100 * counts["rejected"] / (counts["accepted"] + counts["rejected"]),
        "edge_share_pct": 100 * edge_share(time, PERIOD, START, EDGE_WINDOW),
    })


if __name__ == "__main__":
    measure.main_guard(main)
