import json
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from cmp_post import sample_instants  # noqa: E402
from model import records  # noqa: E402
from model.channel import Array, Channel, Opamp, parameters  # noqa: E402

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise measure.MeasureError(f"{name} is not set")
    return value


def printed(text):
    """Figures that a deck echoed as 'name = number'."""
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def simulate(name, deck, needs=()):
    """Run one block deck in its own folder below the bench's, with the corner's header and
    the cells that signoff gives the bench, and return what it printed."""
    folder = os.path.join(measure.run_folder(), name)
    os.makedirs(folder, exist_ok=True)
    lines = open(os.path.join(ROOT, deck)).read().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", os.path.abspath(ROOT))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"{lines[0]}\n.include {environment('SIGNOFF_HEADER')}\n")
        handle.write(f".include {environment('SIGNOFF_NETLIST')}\n{body}\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise measure.MeasureError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(errors[:3])}")
    figures = printed(log)
    missing = [figure for figure in needs if not np.isfinite(figures.get(figure, np.nan))]
    if missing:
        raise measure.MeasureError(f"{name}: not printed as a number: {', '.join(missing)}")
    return folder, figures


CODES = (1, 8, 16)
MODES = (0, 1)
ATTACKS = (0, 15)
CHANNEL = os.path.join(ROOT, "netlist", "duragc_chan.spice")
# integrating capacitor of the noise bench's charge probe
NOISE_CHARGE_CAPACITANCE = 3.2e-12


def opamp():
    folder, figures = simulate("ota", "benches/model/ota.sp", ["slew_current_a", "a_1mhz_1p", "a_1mhz_2p"])
    table = measure.read_wrdata(os.path.join(folder, "ota_sweep.dat"))

    # 1 / A(1 MHz) = 2 pi 1 MHz (cload + cown) / gm, at cload of 1 pF and 2 pF
    per_farad = (1 / figures["a_1mhz_2p"] - 1 / figures["a_1mhz_1p"]) / 1e-12
    if per_farad <= 0:
        raise measure.MeasureError("opamp gain does not fall with load")
    gm = 2 * np.pi * 1e6 / per_farad
    c_own = 1 / figures["a_1mhz_1p"] / per_farad - 1e-12
    return Opamp(measure.column(table, "vod"), measure.column(table, "vid"), gm, c_own, figures["slew_current_a"])


def array():
    names = [f"cs_{side}_{code}" for code in range(1, 17) for side in "pn"]
    names += ["cfb_p_ff", "cfb_n_ff", "csum_p_ff", "csum_n_ff"]
    _, figures = simulate("array", "benches/array.sp", names)
    sampling = np.array([(figures[f"cs_p_{code}"] + figures[f"cs_n_{code}"]) / 2 for code in range(1, 17)])
    feedback = (figures["cfb_p_ff"] + figures["cfb_n_ff"]) / 2
    rest = (figures["csum_p_ff"] + figures["csum_n_ff"]) / 2
    # the summing-node step moves the buses with it, so the selected units are added back
    return Array(1e-15 * feedback, 1e-15 * sampling, 1e-15 * (rest + sampling[-1]))


def noise():
    _, figures = simulate("noise", "benches/noise.sp", ["p1_uv", "p2_uv"])
    charge = 1e-6 * figures["p1_uv"] * NOISE_CHARGE_CAPACITANCE
    return charge, 1e-6 * 16 * figures["p2_uv"]


def leakage():
    return simulate("leak", "benches/model/leak.sp", ["leak_a"])[1]["leak_a"]


def comparator(vdd):
    """Trip offsets of xcmp and of the crossed xcmpn, each its trip point less the threshold,
    and the capacitance that one comparator puts on each output in hold."""
    folder, figures = simulate("cmp", "benches/model/cmp.sp", ["c_hold_p_ff", "c_hold_n_ff"])
    table = measure.read_wrdata(os.path.join(folder, "cmp.dat"))
    time = measure.column(table, "time")
    samples, strobes = sample_instants(time, measure.column(table, "v(p2e)"), measure.column(table, "v(strobe)"), vdd)
    read_at = strobes + np.median(np.diff(samples)) / 2
    keep = read_at < time[-1]
    samples, read_at = samples[keep][1:], read_at[keep][1:]
    if samples.size < 10:
        raise measure.MeasureError(f"{samples.size} comparator decisions, expected 14")

    def differential(plus, minus):
        return measure.value_at(time, measure.column(table, plus) - measure.column(table, minus), samples)

    offsets = []
    for side in ("pos", "neg"):
        decisions = measure.value_at(time, measure.column(table, f"v(trip{side})"), read_at) > vdd / 2
        tested = differential(f"v(inp{side})", f"v(inn{side})") - differential(f"v(refps{side})", f"v(refns{side})")
        offsets.append(trip_point(tested, decisions))
    return offsets[0], offsets[1], 1e-15 * (figures["c_hold_p_ff"] + figures["c_hold_n_ff"]) / 2


def trip_point(offsets, decisions):
    """Midway between the highest input decided low and the lowest decided high, or the end
    of the tested range where every decision went one way. The bisection steps down after a
    decision high and up after one low, so a record that does otherwise was read from other
    decisions than those that drove it, and fails."""
    offsets, decisions = np.asarray(offsets, dtype=float), np.asarray(decisions, dtype=bool)
    if offsets.size == 0 or offsets.size != decisions.size:
        raise measure.MeasureError("no comparator decisions to read")
    steps = np.diff(offsets)
    against = (decisions[:-1] & (steps > 0)) | (~decisions[:-1] & (steps < 0))
    if against.any():
        raise measure.MeasureError(f"{against.sum()} bisection steps against the decisions read")
    if decisions.all():
        return offsets.min()
    if not decisions.any():
        return offsets.max()
    return (offsets[~decisions].max() + offsets[decisions].min()) / 2


def logical_lines(text):
    """SPICE lines with their continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def comparators_in_hold():
    """duragc_cmp instances of the channel whose sampling switches run on p2. The crossed
    comparator samples in hold whatever fw is, because fw gates only its strobe."""
    header = [line.split() for line in logical_lines(open(environment("SIGNOFF_NETLIST")).read())]
    ports = next((words[2:] for words in header if words[:2] == [".subckt", "duragc_cmp"]), None)
    if ports is None or "p2" not in ports:
        raise measure.MeasureError("no duragc_cmp with a p2 port in the netlist")
    count = 0
    inside = False
    for line in logical_lines(open(CHANNEL).read()):
        words = [word for word in line.split() if "=" not in word]
        if words[:2] == [".subckt", "duragc_chan"]:
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif inside and words[-1] == "duragc_cmp" and len(words) == len(ports) + 2:
            count += words[1 + ports.index("p2")] == "p2"
    if count == 0:
        raise measure.MeasureError(f"{CHANNEL}: no comparator samples in p2")
    return count


def transistor_gains(vdd):
    folder, _ = simulate("chan", "benches/model/chan.sp")
    warm = int(measure.deck_parameter(folder, "warm"))
    table = measure.read_wrdata(os.path.join(folder, "chan.dat"))
    time = measure.column(table, "time")
    sampled_at, _, held = measure.held_samples(table, vdd)
    source = measure.value_at(time, measure.column(table, "v(sig)"), sampled_at)
    if held.size < warm + 1 + len(CODES):
        raise measure.MeasureError(f"{held.size} held samples, expected {warm + 1 + len(CODES)}")
    zero = held[warm]
    chosen = slice(warm + 1, warm + 1 + len(CODES))
    return (held[chosen] - zero) / source[chosen]


def agc_figures(steps):
    """Figures of the step records, keyed by (fw, attack). The rows judge the worst of them."""
    figures = {
        "agc_reach_samples": max(step.reach for step in steps.values()),
        "agc_trips_after": max(step.trips_after for step in steps.values()),
    }
    for (fw, attack), step in steps.items():
        figures[f"agc_reach_fw{fw}_attack{attack}"] = step.reach
        figures[f"agc_trips_after_fw{fw}_attack{attack}"] = step.trips_after
        figures[f"agc_target_code_fw{fw}_attack{attack}"] = step.target
    return figures


def asymmetric_figures(asymmetric):
    """Figures of the asymmetric records, keyed by fw."""
    figures = {}
    for fw, record in asymmetric.items():
        figures[f"asym_over_fw{fw}"] = record.over
        figures[f"asym_trips_fw{fw}"] = record.trips
        figures[f"asym_code_fw{fw}"] = record.code
        figures[f"asym_settled_fw{fw}"] = record.settled
    return figures


def main():
    vdd = measure.environment_vdd()
    sampled_charge, hold_noise = noise()
    trip_offset_pos, trip_offset_neg, c_comparator = comparator(vdd)
    channel = Channel(opamp(), array(), sampled_charge, hold_noise, leakage(), trip_offset_pos, trip_offset_neg,
                      c_comparator, comparators_in_hold())
    measured = transistor_gains(vdd)
    modelled = np.array([channel.gain(code) for code in CODES])
    differences = 100 * (modelled / measured - 1)

    steps = {(fw, attack): records.agc_step(channel, attack, fw) for fw in MODES for attack in ATTACKS}
    asymmetric = {fw: records.asymmetric(channel, fw) for fw in MODES}
    sndr = {code: records.sndr_curve(channel, code, [-1.0])[0] for code in (1, 16)}

    figures = {"gain_err_pct": np.abs(differences).max()}
    for code, model_gain, transistor_gain in zip(CODES, modelled, measured):
        figures[f"gain{code}_model"] = model_gain
        figures[f"gain{code}_transistors"] = transistor_gain
    figures.update(agc_figures(steps))
    figures.update(asymmetric_figures(asymmetric))
    figures.update({
        "sndr_code1_db": sndr[1],
        "sndr_code16_db": sndr[16],
        "a0_db": 20 * np.log10(channel.opamp.gain(0.0)),
        "a_edge_db": 20 * np.log10(min(channel.opamp.gain(0.5), channel.opamp.gain(-0.5))),
        "gm_us": 1e6 * channel.opamp.gm,
        "tau_ns": 1e9 * channel.time_constant(),
        "slew_v_per_us": 1e-6 * channel.slew_rate(),
        "beta": channel.array.beta,
        "c_comparator_ff": 1e15 * channel.c_comparator,
        "comparators_in_hold": channel.comparators,
        "noise_out_uv": 1e6 * channel.noise(),
        "noise_in16_uv": 1e6 * channel.noise() / channel.gain(16),
        "droop_mv_per_ms": abs(channel.droop(1.0)),
        "offset16_uv": 1e6 * channel.offset(16),
        "trip_offset_pos_mv": 1e3 * channel.trip_offset_pos,
        "trip_offset_neg_mv": 1e3 * channel.trip_offset_neg,
    })
    measure.report(figures)
    save(channel, figures)


def save(channel, figures):
    """Parameters and figures of this run, for the datasheet's plots and the replay cases."""
    saved = parameters(channel)
    saved["generated_by"] = f"benches/model_bench.py at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}"
    saved["figures"] = {name: float(value) for name, value in figures.items()}
    with open(os.path.join(measure.run_folder(), "model.json"), "w") as handle:
        json.dump(saved, handle, indent=1)


if __name__ == "__main__":
    measure.main_guard(main)
