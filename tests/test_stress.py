import os

import numpy as np
import pytest

from measure import stress
from measure import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def devices():
    text = open(os.path.join(CASES, "stress_netlist.spice")).read()
    top = [line for line in stress.logical_lines(text) if line.split()[0] == "xdut"][0]
    _, nodes, cell = stress.instance_parts(top)
    return stress.flatten(stress.parse_subckts(text), "xdut", nodes, cell)


def test_flatten_names_nodes_as_ngspice_does():
    found = {path: nodes for path, *nodes in devices()}
    assert set(found) == {"xdut.x1.xn", "xdut.x1.xp", "xdut.x2.xn", "xdut.x2.xp"}
    assert found["xdut.x1.xn"] == ["xdut.mid", "in", "0", "0"]
    assert found["xdut.x2.xp"] == ["out", "xdut.mid", "vdd", "vdd"]


def waves(mid_peak, out_peak):
    time = np.linspace(0, 1, 11)
    return {"time": time, "v(vdd)": np.full(11, 1.8), "v(in)": np.zeros(11),
            "v(xdut.mid)": np.linspace(0, mid_peak, 11), "v(out)": np.linspace(0, out_peak, 11)}


@pytest.mark.parametrize("mid_peak, out_peak, worst_path, worst", [
    (2.1, 1.0, "xdut.x1.xn", 2.1),
    (1.0, -0.4, "xdut.x2.xp", 2.2),
])
def test_worst_device_in_either_order(mid_peak, out_peak, worst_path, worst):
    results = stress.worst_stress(devices(), waves(mid_peak, out_peak))
    path, *values = max(results, key=lambda row: max(row[1:]))
    assert path == worst_path
    assert max(values) == pytest.approx(worst)


def test_vgs_vgd_vds_are_told_apart():
    results = {row[0]: row[1:] for row in stress.worst_stress(devices(), waves(2.1, 1.0))}
    vgs, vgd, vds = results["xdut.x1.xn"]
    assert vgs == pytest.approx(0.0)
    assert vgd == pytest.approx(2.1)
    assert vds == pytest.approx(2.1)


def test_missing_waveform_fails():
    table = waves(1.0, 1.0)
    del table["v(out)"]
    with pytest.raises(MeasureError):
        stress.worst_stress(devices(), table)


def test_port_count_mismatch_fails():
    text = open(os.path.join(CASES, "stress_netlist.spice")).read()
    with pytest.raises(MeasureError):
        stress.flatten(stress.parse_subckts(text), "xdut", ["vdd", "0", "in"], "pair")


ROWS = [("a", 2.0, 2.1, 1.0), ("b", 2.3, 0.0, 0.0), ("c", 1.0, 1.0, 2.09), ("d", 2.07, 2.07, 2.07)]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_devices_over_the_limit_worst_first(rows):
    assert [row[0] for row in stress.over_limit(rows, 2.079)] == ["b", "a", "c"]


def test_one_device_over_from_a_record():
    results = stress.worst_stress(devices(), waves(1.0, -0.4))
    over = stress.over_limit(results, 2.079)
    assert [row[0] for row in over] == ["xdut.x2.xp"]
    assert over[0][3] == pytest.approx(2.2)
