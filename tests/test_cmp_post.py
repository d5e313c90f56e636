import numpy as np
import pytest

import cmp_post
import measure

STEP = 0.4e-3


def ramp(trip_offset, threshold=0.4, count=36):
    inputs = threshold + STEP * (np.arange(count) - count / 2 + 0.5)
    return inputs, np.full(count, threshold), inputs > threshold + trip_offset


def test_trip_error_of_a_known_offset():
    inputs, thresholds, decisions = ramp(2.0e-3)
    assert cmp_post.trip_error(inputs, thresholds, decisions) == pytest.approx(2.2e-3)


def test_trip_error_below_the_threshold():
    inputs, thresholds, decisions = ramp(-3.0e-3)
    assert cmp_post.trip_error(inputs, thresholds, decisions) == pytest.approx(3.0e-3)


def test_trip_error_at_the_threshold_is_one_step():
    inputs, thresholds, decisions = ramp(0.0)
    assert cmp_post.trip_error(inputs, thresholds, decisions) == pytest.approx(STEP / 2)


def test_trip_error_catches_an_inverted_sense():
    inputs, thresholds, decisions = ramp(0.0)
    assert cmp_post.trip_error(inputs, thresholds, ~decisions) > 6e-3


@pytest.mark.parametrize("flip", [4, 30])
def test_trip_error_takes_a_stray_decision(flip):
    inputs, thresholds, decisions = ramp(0.0)
    decisions[flip] = not decisions[flip]
    assert cmp_post.trip_error(inputs, thresholds, decisions) == pytest.approx(abs(inputs[flip] - 0.4))


def test_trip_error_needs_both_decisions():
    inputs, thresholds, _ = ramp(0.0)
    with pytest.raises(measure.MeasureError):
        cmp_post.trip_error(inputs, thresholds, np.ones(inputs.size, dtype=bool))
    with pytest.raises(measure.MeasureError):
        cmp_post.trip_error(inputs, thresholds, np.zeros(inputs.size, dtype=bool))


def pulse_train(edges, end, level=1.8, step=1e-9):
    """A logic waveform that toggles at each edge."""
    time = np.arange(0, end, step)
    value = np.zeros_like(time)
    for edge in edges:
        value = np.where(time >= edge, level - value, value)
    return time, value


def test_no_runt_for_clean_decisions():
    samples = np.array([10e-9, 110e-9, 210e-9, 310e-9])
    time, trip = pulse_train([15e-9, 215e-9], 400e-9)
    assert cmp_post.runts(time, trip, samples, 1.8) == 0


@pytest.mark.parametrize("edges", [[15e-9, 20e-9], [15e-9, 120e-9, 122e-9, 124e-9]])
def test_runts_count_extra_crossings(edges):
    samples = np.array([10e-9, 110e-9, 210e-9])
    time, trip = pulse_train(edges, 300e-9)
    extra = {2: 1, 4: 2}[len(edges)]
    assert cmp_post.runts(time, trip, samples, 1.8) == extra


def test_sample_instants_pair_each_sample_with_its_strobe():
    time = np.linspace(0, 40e-9, 4001)
    p2e = np.where((time % 20e-9) < 10e-9, 1.8, 0.0)
    strobe = np.where(((time - 12e-9) % 20e-9) < 5e-9, 1.8, 0.0)
    samples, strobes = cmp_post.sample_instants(time, p2e, strobe, 1.8)
    assert samples == pytest.approx([10e-9, 30e-9], abs=2e-11)
    assert strobes == pytest.approx([12e-9, 32e-9], abs=2e-11)


def test_sample_instants_without_phases_fail():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        cmp_post.sample_instants(time, np.zeros(100), np.zeros(100), 1.8)


def write_extremes(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("\n".join(["Circuit: cmp"] + lines) + "\n")
    return str(path)


@pytest.mark.parametrize("high, low, worst", [(1.803, -0.005, 5e-3), (1.805, -0.003, 5e-3), (1.79, 0.01, -0.01)])
def test_rail_excess_takes_the_worst_node_and_rail(tmp_path, high, low, worst):
    path = write_extremes(tmp_path, [f"extreme x.a {high} 0.9", f"extreme x.b 0.9 {low}"])
    extremes = cmp_post.read_extremes(path)
    assert cmp_post.rail_excess(extremes, ["x.a", "x.b"], 1.8) == pytest.approx(worst)


def test_rail_excess_needs_every_node(tmp_path):
    extremes = cmp_post.read_extremes(write_extremes(tmp_path, ["extreme x.a 1.7 0.1"]))
    with pytest.raises(measure.MeasureError):
        cmp_post.rail_excess(extremes, ["x.a", "x.b"], 1.8)


@pytest.mark.parametrize("lines", [[], ["extreme x.a 1.7"], ["extreme x.a high 0.1"]])
def test_read_extremes_refuses_garbled_lines(tmp_path, lines):
    with pytest.raises(measure.MeasureError):
        cmp_post.read_extremes(write_extremes(tmp_path, lines))


def test_read_extremes_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        cmp_post.read_extremes(str(tmp_path / "none.log"))


def test_comparator_nodes_reach_into_cells():
    text = "\n".join([
        ".subckt inv a y vdd vss",
        "x1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "x2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
        ".ends",
        ".subckt pair in out vdd vss",
        "xa in mid vdd vss inv",
        "xb mid out vdd vss inv",
        ".ends",
    ])
    assert cmp_post.comparator_nodes(text, "pair", "xtop.xcmp") == ["xtop.xcmp.mid"]
    with pytest.raises(measure.MeasureError):
        cmp_post.comparator_nodes(text, "triple", "xtop.xcmp")
