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


def trip_offset(vdd):
    """Trip point less the threshold, from the bisection's decisions: midway between the
    highest input decided low and the lowest decided high, or the end of the tested range
    where every decision went one way."""
    folder, _ = simulate("cmp", "benches/model/cmp.sp")
    table = measure.read_wrdata(os.path.join(folder, "cmp.dat"))
    time = measure.column(table, "time")
    samples, strobes = sample_instants(time, measure.column(table, "v(p2e)"), measure.column(table, "v(strobe)"), vdd)
    read_at = strobes + np.median(np.diff(samples)) / 2
    keep = read_at < time[-1]
    samples, read_at = samples[keep][1:], read_at[keep][1:]
    if samples.size < 10:
        raise measure.MeasureError(f"{samples.size} comparator decisions, expected 14")
    decisions = measure.value_at(time, measure.column(table, "v(trip)"), read_at) > vdd / 2

    def differential(plus, minus):
        return measure.value_at(time, measure.column(table, plus) - measure.column(table, minus), samples)

    return trip_point(differential("v(inp)", "v(inn)") - differential("v(refps)", "v(refns)"), decisions)


def trip_point(offsets, decisions):
    offsets, decisions = np.asarray(offsets, dtype=float), np.asarray(decisions, dtype=bool)
    if offsets.size == 0 or offsets.size != decisions.size:
        raise measure.MeasureError("no comparator decisions to read")
    if decisions.all():
        return offsets.min()
    if not decisions.any():
        return offsets.max()
    return (offsets[~decisions].max() + offsets[decisions].min()) / 2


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


def main():
    vdd = measure.environment_vdd()
    sampled_charge, hold_noise = noise()
    channel = Channel(opamp(), array(), sampled_charge, hold_noise, leakage(), trip_offset(vdd))
    measured = transistor_gains(vdd)
    modelled = np.array([channel.gain(code) for code in CODES])
    differences = 100 * (modelled / measured - 1)

    steps = {attack: records.agc_step(channel, attack) for attack in (0, 15)}
    halfwave_trips, halfwave_over, _ = records.half_wave(channel)
    sndr = {code: records.sndr_curve(channel, code, [-1.0])[0] for code in (1, 16)}

    figures = {"gain_err_pct": np.abs(differences).max()}
    for code, model_gain, transistor_gain in zip(CODES, modelled, measured):
        figures[f"gain{code}_model"] = model_gain
        figures[f"gain{code}_transistors"] = transistor_gain
    # the rows judge the worse of the two attack settings
    figures["agc_reach_samples"] = max(step.reach for step in steps.values())
    figures["agc_trips_after"] = max(step.trips_after for step in steps.values())
    for attack, step in steps.items():
        figures[f"agc_reach_attack{attack}"] = step.reach
        figures[f"agc_trips_after_attack{attack}"] = step.trips_after
        figures[f"agc_target_code_attack{attack}"] = step.target
    figures.update({
        "halfwave_trips": halfwave_trips,
        "halfwave_over_full_scale": halfwave_over,
        "sndr_code1_db": sndr[1],
        "sndr_code16_db": sndr[16],
        "a0_db": 20 * np.log10(channel.opamp.gain(0.0)),
        "a_edge_db": 20 * np.log10(min(channel.opamp.gain(0.5), channel.opamp.gain(-0.5))),
        "gm_us": 1e6 * channel.opamp.gm,
        "tau_ns": 1e9 * channel.time_constant(),
        "slew_v_per_us": 1e-6 * channel.slew_rate(),
        "beta": channel.array.beta,
        "noise_out_uv": 1e6 * channel.noise(),
        "noise_in16_uv": 1e6 * channel.noise() / channel.gain(16),
        "droop_mv_per_ms": abs(channel.droop(1.0)),
        "offset16_uv": 1e6 * channel.offset(16),
        "trip_offset_mv": 1e3 * channel.trip_offset,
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
