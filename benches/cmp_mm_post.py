import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import cmp_post  # noqa: E402
import measure  # noqa: E402

WARM = 1
STEPS = 6
INSTANCES = {"pos_mv": 1, "neg_mv": 2}


def trip_point(inputs, thresholds, decisions):
    """Midpoint between the highest input decided below and the lowest decided above, less the threshold."""
    inputs, thresholds, decisions = map(np.asarray, (inputs, thresholds, decisions))
    above = decisions.astype(bool)
    if above.all() or not above.any():
        raise measure.MeasureError("the samples do not bracket the trip point")
    offset = inputs - thresholds
    highest_below = offset[~above].max()
    lowest_above = offset[above].min()
    if highest_below >= lowest_above:
        raise measure.MeasureError(
            f"decisions out of order: {1e3 * highest_below:.3f} mV decided below, {1e3 * lowest_above:.3f} mV above")
    return (highest_below + lowest_above) / 2


def main():
    folder = measure.run_folder()
    vdd = measure.environment_vdd()
    table = measure.read_wrdata(os.path.join(folder, "cmp_mm.dat"))
    time = measure.column(table, "time")
    samples, strobes = cmp_post.sample_instants(
        time, measure.column(table, "v(p2e)"), measure.column(table, "v(strobe)"), vdd)
    count = WARM + STEPS
    read_at = strobes + np.median(np.diff(samples)) / 4
    if np.sum(read_at < time[-1]) < count:
        raise measure.MeasureError(f"{np.sum(read_at < time[-1])} decided samples, expected {count}")
    chosen = slice(WARM, count)

    def at_samples(name):
        return measure.value_at(time, measure.column(table, name), samples[chosen])

    figures = {}
    for figure, k in INSTANCES.items():
        decisions = measure.value_at(time, measure.column(table, f"v(trip{k})"), read_at[chosen]) > vdd / 2
        inputs = at_samples(f"v(inp{k})") - at_samples(f"v(inn{k})")
        thresholds = at_samples(f"v(refps{k})") - at_samples(f"v(refns{k})")
        figures[figure] = 1e3 * trip_point(inputs, thresholds, decisions)
    measure.report(figures)


if __name__ == "__main__":
    measure.main_guard(main)
