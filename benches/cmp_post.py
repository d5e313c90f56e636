import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import measure  # noqa: E402
from measure import stress  # noqa: E402

INSTANCES = (1, 2)
WARM = 1
STEPS = 7
CASES = 3
SATURATED = 3
CELL = "duragc_cmp"
PATH = "xhigh.xcmp"
LATCH = "duragc_trip"
LATCH_PATH = "xhigh.xtrip"
OUTPUTS = ("trip1", "xhigh.aboveb", "xhigh.belowb", "xhigh.strobe_neg")


def sample_instants(time, p2e, strobe, vdd):
    """Sampling instants (falls of p2e), each with the strobe that decides it."""
    samples = measure.crossings(time, p2e, vdd / 2, falling=True)
    strobes = measure.crossings(time, strobe, vdd / 2, falling=False)
    if samples.size < 2 or strobes.size < 2:
        raise measure.MeasureError("no clock phases in the record")
    deciding = []
    for instant in samples:
        later = strobes[strobes > instant]
        if later.size == 0:
            break
        deciding.append(later[0])
    return samples[:len(deciding)], np.array(deciding)


def trip_error(inputs, thresholds, decisions):
    """Distance from the threshold of the two inputs that bracket the trip point:
    the highest decided 0 and the lowest decided 1."""
    inputs, thresholds, decisions = map(np.asarray, (inputs, thresholds, decisions))
    high = decisions.astype(bool)
    if high.all() or not high.any():
        raise measure.MeasureError("the samples do not bracket the trip point")
    offset = inputs - thresholds
    return max(abs(offset[~high].max()), abs(offset[high].min()))


def runts(time, trip, samples, vdd):
    """Trip crossings beyond one between consecutive sampling instants, each of which is followed
    by one strobe. A strong overdrive can move trip before the strobe reaches vdd/2, so the
    strobe edges do not bound the count."""
    crossings = np.concatenate((measure.crossings(time, trip, vdd / 2, falling=False),
                                measure.crossings(time, trip, vdd / 2, falling=True)))
    edges = np.append(samples, np.inf)
    counts = np.histogram(crossings[crossings >= samples[0]], bins=edges)[0]
    return int(np.maximum(counts - 1, 0).sum())


def read_extremes(path):
    """Largest and smallest voltage of each node, from the deck's 'extreme' lines."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"{path}: no such file")
    extremes = {}
    for line in open(path):
        fields = line.split()
        if fields[:1] != ["extreme"]:
            continue
        if len(fields) != 4:
            raise measure.MeasureError(f"unreadable line: {line.strip()}")
        try:
            extremes[fields[1].lower()] = (float(fields[2]), float(fields[3]))
        except ValueError:
            raise measure.MeasureError(f"not a number: {line.strip()}") from None
    if not extremes:
        raise measure.MeasureError(f"{path}: no node extremes")
    return extremes


def rail_excess(extremes, nodes, vdd):
    """Furthest excursion of any node beyond vdd or below vss (0 V), negative inside."""
    missing = sorted(set(nodes) - set(extremes))
    if missing:
        raise measure.MeasureError(f"no extremes for {', '.join(missing)}")
    return max(max(extremes[node][0] - vdd, -extremes[node][1]) for node in nodes)


def comparator_nodes(text, cell, path):
    """Nodes inside one comparator instance, those of every MOS device below it that are not its ports."""
    subckts = stress.parse_subckts(text)
    if cell not in subckts:
        raise measure.MeasureError(f"no subcircuit {cell}")
    devices = stress.flatten(subckts, path, subckts[cell][0], cell)
    return sorted({node for device in devices for node in device[1:] if node.startswith(path + ".")})


def main():
    folder = measure.run_folder()
    vdd = measure.environment_vdd()
    table = measure.read_wrdata(os.path.join(folder, "cmp.dat"))
    time = measure.column(table, "time")
    samples, strobes = sample_instants(time, measure.column(table, "v(p2e)"), measure.column(table, "v(strobe)"), vdd)
    period = np.median(np.diff(samples))
    read_at = strobes + period / 2
    count = WARM + CASES * STEPS + SATURATED
    if np.sum(read_at < time[-1]) < count:
        raise measure.MeasureError(f"{np.sum(read_at < time[-1])} decided samples, expected {count}")
    samples, strobes, read_at = samples[:count], strobes[:count], read_at[:count]

    def differential(plus, minus):
        return measure.value_at(time, measure.column(table, plus) - measure.column(table, minus), samples)

    errors = []
    runt_count = 0
    saturated_errors = 0
    for k in INSTANCES:
        trip = measure.column(table, f"v(trip{k})")
        decisions = measure.value_at(time, trip, read_at) > vdd / 2
        inputs = differential(f"v(inp{k})", f"v(inn{k})")
        thresholds = differential(f"v(refps{k})", f"v(refns{k})")
        for case in range(CASES):
            chosen = slice(WARM + case * STEPS, WARM + (case + 1) * STEPS)
            errors.append(trip_error(inputs[chosen], thresholds[chosen], decisions[chosen]))
        last = slice(count - SATURATED, count)
        if np.any(np.abs(inputs[last]) < 0.9 * vdd):
            raise measure.MeasureError("outputs not saturated in the last samples")
        saturated_errors += int(np.sum(decisions[last] != (inputs[last] > thresholds[last])))
        runt_count += runts(time, trip, samples[WARM:], vdd)

    text = measure.netlist_text(folder)
    extremes = read_extremes(os.path.join(folder, "run.log"))
    nodes = comparator_nodes(text, CELL, PATH) + comparator_nodes(text, LATCH, LATCH_PATH) + list(OUTPUTS)
    sampling = [f"{PATH}.{name}" for name in ("lp", "ln", "ap", "an")]

    measure.report({
        "trip_err_mv": 1e3 * max(errors),
        "rail_mv": 1e3 * rail_excess(extremes, nodes, vdd),
        "rail_sampling_mv": 1e3 * rail_excess(extremes, sampling, vdd),
        "runts": runt_count,
        "saturated_errors": saturated_errors,
    })


if __name__ == "__main__":
    measure.main_guard(main)
