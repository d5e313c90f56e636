import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import measure  # noqa: E402
from cmp_post import runts  # noqa: E402

FW_PLAN = (1, 1, 1, 1, 1, 0, 0, 0, 0, 1, 0, 1)
DETECTOR_GUARD = 0.010
TRIP_DELAY = 1e-6
EDGE_GUARD = 1e-9


def deciding_strobes(time, strobe, held_at, vdd):
    """The first rise of the strobe after each fall of p2."""
    rises = measure.crossings(time, strobe, vdd / 2, falling=False)
    found = []
    for instant in held_at:
        later = rises[rises > instant]
        if later.size == 0:
            raise measure.MeasureError("a held sample has no strobe after it")
        found.append(later[0])
    return np.array(found)


def fw_at_strobes(time, fw, strobes, vdd):
    """Level of fw in force at each strobe. An fw edge too close to a strobe leaves the mode
    undefined, so the bench cannot judge that decision."""
    edges = np.concatenate((measure.crossings(time, fw, vdd / 2, falling=False),
                            measure.crossings(time, fw, vdd / 2, falling=True)))
    for strobe in strobes:
        if edges.size and np.min(np.abs(edges - strobe)) < EDGE_GUARD:
            raise measure.MeasureError(f"fw changes within {EDGE_GUARD * 1e9:g} ns of the strobe at {strobe * 1e6:.4f} us")
    return measure.value_at(time, fw, strobes) > vdd / 2


def expected_decisions(held, vth, full_wave):
    """trip for each held sample: |held| > vth in full-wave mode, held > vth otherwise."""
    held, vth, full_wave = np.asarray(held), np.asarray(vth), np.asarray(full_wave, dtype=bool)
    if np.any(np.abs(np.abs(held) - vth) < DETECTOR_GUARD):
        raise measure.MeasureError(f"a held sample is within {DETECTOR_GUARD * 1e3:g} mV of the threshold")
    return np.where(full_wave, np.abs(held) > vth, held > vth)


def judge(held, vth, full_wave, decided, kept):
    """Wrong decisions, and decisions that trip does not keep until the next sample's p2 ends."""
    decided, kept = np.asarray(decided, dtype=bool), np.asarray(kept, dtype=bool)
    expected = expected_decisions(held, vth, full_wave)
    return int(np.sum(decided != expected)), int(np.sum(kept != decided))


def mode_windows(time, fw, edges, vdd):
    """Periods between consecutive edges over which fw stays at one level, sorted by that level."""
    high = fw > vdd / 2
    windows = {True: [], False: []}
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= end)
        levels = np.unique(high[inside])
        if levels.size == 1:
            windows[bool(levels[0])].append((start, end))
    return windows


def mean_power(time, current, windows, vdd):
    if not windows:
        raise measure.MeasureError("no whole period in this mode")
    duration = sum(end - start for start, end in windows)
    weighted = sum(measure.mean_over(time, current, start, end) * (end - start) for start, end in windows)
    return weighted / duration * vdd


def main():
    folder = measure.run_folder()
    vdd = measure.environment_vdd()
    warm = int(measure.deck_parameter(folder, "warm"))
    count = int(measure.deck_parameter(folder, "nsample"))
    if count != len(FW_PLAN):
        raise measure.MeasureError(f"the deck holds {count} samples, the plan of fw {len(FW_PLAN)}")
    table = measure.read_wrdata(os.path.join(folder, "fw.dat"))
    time = measure.column(table, "time")
    _, held_at, held = measure.held_samples(table, vdd)
    if held.size < warm + count:
        raise measure.MeasureError(f"{held.size} held samples, expected {warm + count}")
    held_at, held = held_at[warm:warm + count], held[warm:warm + count]

    trip = measure.column(table, "v(trip)")
    fw = measure.column(table, "v(fw)")
    strobes = deciding_strobes(time, measure.column(table, "v(xdut.strobe)"), held_at, vdd)
    full_wave = fw_at_strobes(time, fw, strobes, vdd)
    if tuple(full_wave.astype(int)) != FW_PLAN:
        raise measure.MeasureError(f"fw at the strobes is {tuple(full_wave.astype(int))}, the bench plans {FW_PLAN}")
    vth = measure.value_at(time, measure.column(table, "v(vthp)") - measure.column(table, "v(vthn)"), held_at)
    decided = measure.value_at(time, trip, strobes + TRIP_DELAY) > vdd / 2
    kept_until = np.append(held_at[1:], time[-1])
    kept = measure.value_at(time, trip, kept_until) > vdd / 2
    wrong, dropped = judge(held, vth, full_wave, decided, kept)
    extra = runts(time, trip, held_at, vdd)

    # a negative strobe with fw low would be dynamic current the half-wave mode must not draw
    strobe_neg = measure.column(table, "v(xdut.strobe_neg)")
    negative_strobes = measure.crossings(time, strobe_neg, vdd / 2, falling=False)
    negative_fw0 = int(np.sum(measure.value_at(time, fw, negative_strobes) < vdd / 2))

    current = -measure.column(table, "i(vdd)")
    windows = mode_windows(time, fw, held_at, vdd)
    measure.report({
        "errors": wrong + dropped + extra,
        "wrong_decisions": wrong,
        "dropped_decisions": dropped,
        "extra_transitions": extra,
        "negative_strobes_fw0": negative_fw0,
        "trips": int(decided.sum()),
        "power_fw1_uw": 1e6 * mean_power(time, current, windows[True], vdd),
        "power_fw0_uw": 1e6 * mean_power(time, current, windows[False], vdd),
    })


if __name__ == "__main__":
    measure.main_guard(main)
