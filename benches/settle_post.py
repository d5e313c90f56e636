import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import measure  # noqa: E402

WARM = 6
EARLY = 25e-6
SETTLE_BEFORE = 2e-9


def hold_starts(table, vdd, falls):
    """Rising edge of p2 that opens each hold ending at falls."""
    time = measure.column(table, "time")
    rises = measure.crossings(time, measure.column(table, "v(xdut.p2)"), vdd / 2, falling=False)
    starts = []
    for fall in falls:
        before = rises[rises < fall]
        if before.size == 0:
            raise measure.MeasureError(f"no rising edge of p2 before {fall:.4g} s")
        starts.append(before[-1])
    return np.array(starts)


def extrapolated_final(time, vout, start, end, normal_length):
    """Value of a long hold read EARLY after its start and at its end, extrapolated
    linearly back to the end of a normal hold, with the droop in V/s."""
    early = start + EARLY
    late = end - SETTLE_BEFORE
    target = start + normal_length - SETTLE_BEFORE
    if not target < early < late:
        raise measure.MeasureError(f"hold of {1e6 * (end - start):.3g} us is too short to extrapolate")
    value_early, value_late = measure.value_at(time, vout, [early, late])
    droop = (value_late - value_early) / (late - early)
    return value_early + droop * (target - early), droop


def settling_figures(table, vdd, first=WARM):
    """Normal holds of the two steps (first, first + 1) against the same steps held
    long (first + 2, first + 3), each long hold extrapolated back along its droop."""
    time = measure.column(table, "time")
    vout = measure.column(table, "v(voutp)") - measure.column(table, "v(voutn)")
    _, falls, held = measure.held_samples(table, vdd, SETTLE_BEFORE)
    if held.size < first + 4:
        raise measure.MeasureError(f"{held.size} held samples, expected {first + 4}")
    starts = hold_starts(table, vdd, falls)
    normal = held[first:first + 2]
    finals, droops = [], []
    for index in (first, first + 1):
        final, droop = extrapolated_final(time, vout, starts[index + 2], falls[index + 2],
                                          falls[index] - starts[index])
        finals.append(final)
        droops.append(droop)
    # droop in V/s is numerically mV/ms
    finals, droops = np.array(finals), np.array(droops)
    return {
        "err_mv": 1e3 * np.abs(normal - finals).max(),
        "droop_mv_per_ms": np.abs(droops).max(),
        "droop_pos_mv_per_ms": droops[0],
        "droop_neg_mv_per_ms": droops[1],
        "step_pos_v": normal[0],
        "step_neg_v": normal[1],
        "final_pos_v": finals[0],
        "final_neg_v": finals[1],
    }


def main():
    vdd = measure.environment_vdd()
    table = measure.read_wrdata(os.path.join(measure.run_folder(), "settle.dat"))
    measure.report(settling_figures(table, vdd))


if __name__ == "__main__":
    measure.main_guard(main)
