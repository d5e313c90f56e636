import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(header) < 2 or len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {', '.join(table)}")
    return table[name]


def crossings(time, signal, level, falling):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    start, end = signal[index], signal[index + 1]
    return time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])


def value_at(time, signal, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("instant outside the record")
    return np.interp(instants, time, signal)


def mean_over(time, signal, start, end):
    """Time average of a non-uniformly sampled signal between start and end."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("averaging window outside the record")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, signal)
    return np.trapezoid(values, points) / (end - start)


def held_samples(table, vdd, settle_before=2e-9):
    """Held differential output at each falling edge of p2, with the instant of the
    sample (falling edge of p1e) that it holds."""
    time = column(table, "time")
    p2_falls = crossings(time, column(table, "v(xdut.p2)"), vdd / 2, falling=True)
    p1e_falls = crossings(time, column(table, "v(xdut.p1e)"), vdd / 2, falling=True)
    if p2_falls.size == 0 or p1e_falls.size == 0:
        raise MeasureError("no clock phases in the record")
    vout = column(table, "v(voutp)") - column(table, "v(voutn)")
    # a hold phase in progress at time zero holds no sample
    p2_falls = p2_falls[p2_falls > p1e_falls[0]]
    sampled = [p1e_falls[p1e_falls < fall][-1] for fall in p2_falls]
    held = value_at(time, vout, p2_falls - settle_before)
    return np.array(sampled), p2_falls, held


def environment_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such folder")
    return folder


def netlist_text(folder):
    """The run's deck, in which signoff has placed the levels above the cells, and the cells."""
    text = ""
    for name in ("cells.spice", "run.sp"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
        text += open(path).read() + "\n"
    return text


def deck_parameter(folder, name):
    """A number set on a .param line of the run's deck, such as the warm-up its post script skips."""
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = []
    for line in open(path):
        if line.lower().startswith(".param"):
            found += re.findall(rf"(?<![\w.]){re.escape(name)}\s*=\s*([-+0-9.eE]+)(?=\s|$)", line)
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} numeric settings of {name}, expected one")
    return float(found[0])


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main_guard(function):
    try:
        function()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
