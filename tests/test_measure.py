import os

import numpy as np
import pytest

import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PERIOD = 10e-6
VDD = 1.8


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def clocked_record(held_values, sig_values, step=20e-9):
    """A record with one sample per period: p1e falls at 5 us, p2 high from 5.01 us
    to 9.97 us, and the differential output holds each value through its p2."""
    time = np.arange(0, PERIOD * len(held_values) + 50e-9, step)
    phase = np.mod(time, PERIOD)
    p1e = np.where(phase < 5e-6, VDD, 0.0)
    p2 = np.where((phase > 5.01e-6) & (phase < 9.97e-6), VDD, 0.0)
    index = np.minimum((time // PERIOD).astype(int), len(held_values) - 1)
    vout = np.asarray(held_values)[index]
    sig = np.asarray(sig_values)[index]
    return {"time": time, "v(voutp)": 0.9 + vout / 2, "v(voutn)": 0.9 - vout / 2,
            "v(sig)": sig, "v(xdut.p2)": p2, "v(xdut.p1e)": p1e}


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "record.dat"
    write_table(path, {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.array([0.1, 0.2, 0.3])})
    table = measure.read_wrdata(str(path))
    assert list(table) == ["time", "v(a)"]
    assert table["v(a)"][2] == pytest.approx(0.3)


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "absent.dat"])
def test_read_wrdata_refuses_bad_input(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, name))


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError):
        measure.column({"time": np.zeros(2)}, "v(voutp)")


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 1, 1001)
    signal = np.sin(2 * np.pi * time)
    rising = measure.crossings(time, signal, 0.5, falling=False)
    falling = measure.crossings(time, signal, 0.5, falling=True)
    assert rising == pytest.approx([1 / 12], abs=1e-4)
    assert falling == pytest.approx([5 / 12], abs=1e-4)


def test_mean_over_known_average():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 2.0])
    assert measure.mean_over(time, signal, 0.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, signal, 1.0, 5.0)


def test_held_samples_pick_the_hold_values():
    held = [0.1, -0.25, 0.4]
    table = clocked_record(held, [0, 0, 0])
    sampled, holds, values = measure.held_samples(table, VDD)
    assert values == pytest.approx(held, abs=1e-9)
    assert sampled == pytest.approx([5e-6, 15e-6, 25e-6], abs=25e-9)
    assert np.all(holds > sampled)


def test_held_samples_without_phases_fail():
    table = clocked_record([0.1, 0.2], [0, 0])
    table["v(xdut.p2)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.held_samples(table, VDD)


def test_netlist_text_joins_cells_and_deck(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt cell a b\n.ends\n")
    (tmp_path / "run.sp").write_text("title\nxdut a b cell\n")
    text = measure.netlist_text(str(tmp_path))
    assert text.index(".subckt cell") < text.index("xdut a b cell")


def test_netlist_text_without_the_deck_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt cell a b\n.ends\n")
    with pytest.raises(measure.MeasureError):
        measure.netlist_text(str(tmp_path))


def test_deck_parameter_reads_the_warm_up(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param per=10u t0=100n warm=4 ntone=20\n.param nwarm=1\n")
    assert measure.deck_parameter(str(tmp_path), "warm") == 4


def test_deck_parameter_missing_or_twice_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param warm=4\n.param warm=8\n")
    with pytest.raises(measure.MeasureError):
        measure.deck_parameter(str(tmp_path), "warm")
    with pytest.raises(measure.MeasureError):
        measure.deck_parameter(str(tmp_path), "ntone")
