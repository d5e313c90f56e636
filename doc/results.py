"""Writes the key-parameter and bench tables of the README and the datasheet from the last whole sign-off run."""
import csv
import glob
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RUNS = {"duragc": "build/signoff/duragc", "duragc_array": "build/signoff/duragc_array"}
CORNERS = ("tt", "ss_cold", "ff_hot")
NETLISTS = {"duragc": "extracted array, other cells schematic", "duragc_array": "extracted layout"}
SOURCES = {"model": "Python model with block runs of the extracted array and schematic cells", "ctrl": "RTL, Icarus",
           "reset": "RTL, Icarus", "flow": "routed layout, OpenROAD"}

KEY_ROWS = [
    ("Held or detector errors at code 8", "duragc", ["main"], "0", "main"),
    ("Gain error, worst of 16 codes (%)", "duragc", ["gain"], "2", "gain"),
    ("Settling error, 1 V step at code 16 (mV)", "duragc", ["settle"], "1", "settle"),
    ("Droop of the held output at code 16 (mV/ms)", "duragc", ["droop"], "20", "settle"),
    ("SFDR, 1 Vpp at code 1 (dB)", "duragc", ["sfdr"], "66 min, 72 stretch", "sfdr"),
    ("Input-referred noise at code 16, estimate (uV)", "duragc", ["noise"], "120", "noise"),
    ("Power (uW)", "duragc", ["power"], "500 at tt", "main"),
    ("Offset, mean and 3 sigma of 30 samples (mV)", "duragc", ["offset"], "2, stretch 1", "gain"),
    ("Gain ratio sigma, worst code, 30 samples (%)", "duragc", [f"ratio_n{code}" for code in range(1, 17)], "0.3", "gain"),
    ("Phase margin, worst loop (deg)", "duragc", ["stability"], "60 min", "stab"),
    ("Samples from the supply ramp to a valid output", "duragc", ["startup"], "10", "startup"),
    ("Comparator trip point against the threshold (mV)", "duragc", ["cmp_trip"], "5", "cmp"),
    ("Comparator nodes outside the rails (mV)", "duragc", ["cmp_rails"], "0", "cmp"),
    ("Comparator trip point under mismatch, mean and 3 sigma of 30 samples, both comparators at 0.2 and 0.8 V (mV)", "duragc",
     ["cmp_offset", "cmp_offset_neg"], "10", "cmp_mm"),
    ("Wrong decisions and extra trip transitions, both detector modes, code 1", "duragc", ["fw_decisions"], "0", "fw"),
    ("Largest device voltage above vdd (%)", "duragc", ["stress"], "5 at ff_hot", "stress"),
    ("Held sample after an overload at the rails against the same sample before, code 16 (mV)", "duragc", ["overload"], "1", "overload"),
    ("Summing nodes inside the rails during the overload (V)", "duragc", ["overload_rails"], "0.05 min", "overload"),
    ("Array code ratio error, worst code and side (%)", "duragc_array", ["array_ratio"], "0.3", "array"),
    ("Array p against n, worst code (%)", "duragc_array", ["array_sides"], "0.1", "array"),
    ("Array area (um2)", "duragc_array", ["array_area"], "reported", "array"),
    ("Model against transistors, gain at codes 1, 8 and 16 (%)", "duragc", ["model_gain"], "0.5", "model"),
    ("Samples from a 20 dB step to the settled code, worst of both modes and attack 0 and 15", "duragc", ["agc_reach"], "1024", "model"),
    ("Trips after the code has settled, worst of both modes and attack 0 and 15", "duragc", ["agc_quiet"], "0", "model"),
    ("Samples beyond full scale after the code has settled, asymmetric record, full-wave", "duragc", ["agc_asym"], "0", "model"),
    ("agc_ctrl codes differing from the model's", "duragc", ["ctrl_bench"], "0", "ctrl"),
    ("agc_ctrl unknown output bits after reset", "duragc", ["ctrl_reset"], "0", "reset"),
    ("agc_ctrl route and DRC violations", "duragc", ["ctrl_route"], "0", "flow"),
    ("agc_ctrl worst setup slack, slow and fast, 5 % derate (ns)", "duragc", ["ctrl_setup"], "0 min", "flow"),
    ("agc_ctrl worst hold slack, slow and fast, 5 % derate (ns)", "duragc", ["ctrl_hold"], "0 min", "flow"),
]


BENCHES = [
    ("main", "duragc", "Whole channel at code 8 in full-wave mode: tone, held samples at the threshold plus and minus 20 mV, late code step",
     "main_tt, main, power"),
    ("gain", "duragc", "Zero sample at code 16 and one sample at every code, 30 mismatch samples at tt", "gain, offset, ratio_n1 to ratio_n16"),
    ("settle", "duragc", "1 V steps at code 16 against the same samples held for 25 and 50 us", "settle, droop"),
    ("sfdr", "duragc", "Code 1, 1 Vpp, coherent 64-sample record", "sfdr, sfdr_stretch"),
    ("noise", "duragc", ".noise of the sampling and hold configurations, with kT/C", "noise"),
    ("stab", "duragc", "Loop gain of the p1, p2 and CMFB loops, opamp gain against swing", "stability"),
    ("startup", "duragc", "Supply ramp from all nodes at 0 V", "startup"),
    ("stress", "duragc", "Rail-to-rail inputs and code steps at ff_hot, every device's VGS, VGD and VDS", "stress"),
    ("overload", "duragc", "Code 16, half-scale samples before and after five samples with the inputs at opposite rails, both polarities", "overload, overload_rails, overload_rails_tt"),
    ("cmp", "duragc", "Comparator with the clock generator's phases: trip point, rails, runt pulses", "cmp_trip, cmp_rails, cmp_runts"),
    ("cmp_mm", "duragc", "Two comparators alone, one wired for negative peaks, bisection to 0.25 mV over about 31 mV at 0.2 and 0.8 V, "
     "30 mismatch samples at tt (time of one of the 60 runs)", "cmp_offset, cmp_offset_neg"),
    ("fw", "duragc", "Whole channel at code 1 in both detector modes: samples about the threshold, a polarity reversal, fw changes",
     "fw_decisions, fw_decisions_tt"),
    ("dec", "duragc", "Decoder alone through every code", "dec_codes"),
    ("array", "duragc_array", "Extracted array alone: each code's capacitance against the feedback unit", "array_ratio, array_sides"),
    ("model", "duragc", "Block runs for the model's parameters, transistors at codes 1, 8 and 16, AGC records in the model in both modes",
     "model_gain, agc_reach, agc_quiet, agc_asym"),
    ("ctrl", "duragc", "agc_ctrl in Icarus replaying the model's trip sequences", "ctrl_bench"),
    ("reset", "duragc", "agc_ctrl reset test in Icarus", "ctrl_reset"),
    ("flow", "duragc", "agc_ctrl through the OpenROAD flow on sky130hd, timed at slow and fast", "ctrl_route, ctrl_setup, ctrl_hold"),
]


def run_seconds(config, bench, corner):
    """Elapsed time of one single-thread run, from its deck to its log (a command's script to its log)."""
    folder = os.path.join(ROOT, RUNS[config], "spec", bench, corner)
    if not os.path.isdir(folder):
        # a bench with mismatch samples alone has no nominal run, so its first sample stands for it
        first = sorted(glob.glob(f"{folder}_*sample_1"))
        folder = first[0] if first else folder
    deck, log = os.path.join(folder, "run.sp"), os.path.join(folder, "run.log")
    if not os.path.isfile(deck):
        deck, log = os.path.join(folder, "command.log.cmd"), os.path.join(folder, "command.log")
    if not (os.path.isfile(deck) and os.path.isfile(log)):
        return ""
    return f"{os.path.getmtime(log) - os.path.getmtime(deck):.0f}"


def bench_table():
    lines = ["| Bench | Purpose | Rows | tt (s) | ss_cold (s) | ff_hot (s) |", "|---|---|---|---|---|---|"]
    for bench, config, purpose, rows in BENCHES:
        times = " | ".join(run_seconds(config, bench, corner) for corner in CORNERS)
        lines.append(f"| {bench} | {purpose} | {rows} | {times} |")
    return "\n".join(lines)


def read_values(config):
    path = os.path.join(ROOT, RUNS[config], "spec", "values.csv")
    if not os.path.isfile(path):
        sys.exit(f"{path}: no such file; run make check first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def number(text):
    value = float(text)
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def key_rows(values):
    table = []
    for label, config, rows, limit, bench in KEY_ROWS:
        chosen = [entry for entry in values[config] if entry["row"] in rows]
        if not chosen:
            sys.exit(f"no values for {label}")
        cells = []
        for corner in CORNERS:
            found = [entry for entry in chosen if entry["where"].split(",")[0].strip() == corner]
            if not found:
                cells.append("")
                continue
            worst = max(found, key=lambda entry: abs(float(entry["value"])))
            cells.append(number(worst["value"]))
        sampled = [entry for entry in chosen if "samples" in entry["where"]]
        if sampled and all("3sigma" in entry["where"] for entry in sampled):
            spread = sorted(float(entry["value"]) for entry in sampled)
            cells[0] = f"{spread[0]:.3g} to {spread[-1]:.3g}"
        elif sampled:
            worst = max(sampled, key=lambda entry: float(entry["value"]))
            cells[0] = f"{number(worst['value'])} ({worst['row'].replace('ratio_n', 'code ')})"
        elif not any(cells):
            cells[0] = number(chosen[0]["value"])
        table.append([label, limit] + cells + [f"{bench}, {SOURCES.get(bench, NETLISTS[config])}"])
    return table


HEADER = ["Parameter", "Limit", "tt", "ss_cold", "ff_hot", "Bench, netlist"]


def markdown_table(table):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in table])


def rst_table(table):
    lines = ["", ".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER] + table:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def replace_between(text, name, table, opening="<!-- ", closing=" -->"):
    start, end = re.escape(opening), re.escape(closing)
    pattern = re.compile(rf"({start}{name}: generated by make results{end}\n)(?:.*?\n)?({start}end of {name}{end})", re.S)
    if not pattern.search(text):
        sys.exit(f"no {name} markers")
    return pattern.sub(lambda match: match.group(1) + table + "\n" + match.group(2), text)


def main():
    values = {config: read_values(config) for config in RUNS}
    readme = os.path.join(ROOT, "README.md")
    with open(readme) as handle:
        text = handle.read()
    table = key_rows(values)
    text = replace_between(text, "key parameters", markdown_table(table))
    text = replace_between(text, "benches", bench_table())
    with open(readme, "w") as handle:
        handle.write(text)

    datasheet = os.path.join(ROOT, "doc", "datasheet.rst")
    with open(datasheet) as handle:
        text = handle.read()
    text = replace_between(text, "key parameters", rst_table(table), ".. ", "")
    with open(datasheet, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
