import filecmp
import os
import sys

import numpy as np
import pytest

from model import agc

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
sys.path.insert(0, CASES)

import make_ctrl_cases  # noqa: E402
from model.channel import load  # noqa: E402


def agc_at(code):
    controller = agc.Controller()
    controller.step(0, 0, code, 0, 0)
    return controller


def changes(controller, trips, attack=0, release=255):
    codes = [controller.step(trip, 1, 0, attack, release) for trip in trips]
    return [edge for edge in range(1, len(codes)) if codes[edge] != codes[edge - 1]], codes


def quiet_edges(count):
    return [0] * count


def test_reset_gives_15():
    controller = agc_at(3)
    assert controller.reset() == 15
    assert controller.step(0, 1, 0, 0, 0) == 15


def test_disabled_follows_k_set_and_ignores_trips():
    controller = agc.Controller()
    for code in [0, 7, 15, 4]:
        assert controller.step(1, 0, code, 0, 0) == code


@pytest.mark.parametrize("attack, window", [(0, 2), (1, 2), (2, 3), (7, 8), (15, 16)])
def test_trips_ignored_for_the_window_after_each_fall(attack, window):
    controller = agc_at(12)
    assert controller.step(1, 1, 0, attack, 255) == 11
    edges, codes = changes(controller, [1] * 60, attack)
    assert edges[0] == window
    assert np.all(np.diff(edges) == window + 1)


def test_taking_over_opens_no_window():
    controller = agc_at(9)
    assert controller.step(1, 1, 0, 15, 0) == 8
    assert controller.step(1, 1, 0, 15, 0) == 8


def test_saturates_at_0():
    controller = agc_at(1)
    _, codes = changes(controller, [1] * 200, attack=0)
    assert codes[0] == 0
    assert set(codes) == {0}


def test_saturates_at_15():
    controller = agc_at(15)
    _, codes = changes(controller, quiet_edges(5 * agc.FRAME), release=0)
    assert set(codes) == {15}


def test_release_0_rises_after_one_quiet_frame():
    controller = agc_at(10)
    _, codes = changes(controller, quiet_edges(3 * agc.FRAME), release=0)
    assert codes[126] == 10
    assert codes[127] == 11
    assert codes[254] == 11
    assert codes[255] == 12


@pytest.mark.parametrize("release", [1, 5])
def test_release_counts_release_plus_one_frames(release):
    controller = agc_at(10)
    _, codes = changes(controller, quiet_edges((release + 2) * agc.FRAME), release=release)
    last = (release + 1) * agc.FRAME - 1
    assert codes[last - 1] == 10
    assert codes[last] == 11


def test_release_255_rises_after_256_frames():
    controller = agc_at(10)
    edges, _ = changes(controller, quiet_edges(257 * agc.FRAME), release=255)
    assert edges == [256 * agc.FRAME - 1]


@pytest.mark.parametrize("edge, rises", [(agc.FRAME - 1, [255, 383]), (agc.FRAME, [127, 383])])
def test_trip_counts_in_its_own_frame(edge, rises):
    trips = quiet_edges(4 * agc.FRAME)
    trips[edge] = 1
    edges, _ = changes(agc_at(0), trips, release=0)
    assert edges[:2] == rises


def test_trip_restarts_the_quiet_count():
    controller = agc_at(10)
    trips = quiet_edges(7 * agc.FRAME)
    trips[2 * agc.FRAME + 50] = 1
    edges, codes = changes(controller, trips, attack=0, release=2)
    assert codes[2 * agc.FRAME + 50] == 9
    assert edges == [2 * agc.FRAME + 50, 6 * agc.FRAME - 1]


def test_trip_inside_the_window_blocks_the_rise():
    rows = make_ctrl_cases.burst_in_window(agc.ideal, agc.above(0.5)).rows
    codes = [row[6] for row in rows]
    trips = [index for index, row in enumerate(rows) if row[1]]
    takeover = 10
    first_end = takeover + agc.FRAME - 1
    assert codes[first_end - 1] == 7 and codes[first_end] == 8
    assert trips == list(range(first_end + 6, first_end + 16))
    assert codes[first_end + agc.FRAME] == 8
    assert codes[first_end + 2 * agc.FRAME] == 9


def test_reset_restarts_the_frame():
    controller = agc_at(10)
    changes(controller, quiet_edges(70), release=0)
    controller.reset()
    edges, codes = changes(controller, [1] + quiet_edges(2 * agc.FRAME), release=0)
    assert codes[0] == 14
    assert edges == [2 * agc.FRAME - 1]


def test_trip_acts_on_the_second_sample_after():
    vin = np.zeros(40)
    vin[10] = 1.0
    result = agc.run(vin, detect=agc.above(0.5), attack=0, release=255)
    assert result.trips[10] == 1
    assert result.rows[11][1] == 1
    assert result.k[11] == 15
    assert result.k[12] == 14


def test_runner_uses_the_channel_it_is_given():
    result = agc.run(np.full(20, 0.1), channel=lambda k, vin: -1.0)
    assert set(result.k) == {15}
    result = agc.run(np.full(20, 0.1), channel=lambda k, vin: 1.0, attack=0)
    assert result.k[-1] < 15


def test_runner_rejects_a_short_schedule():
    with pytest.raises(ValueError):
        agc.run(np.zeros(10), k_set=[3] * 9)


def test_committed_cases_are_current(tmp_path):
    make_ctrl_cases.write_cases(str(tmp_path), load(make_ctrl_cases.PARAMETERS))
    written = sorted(os.listdir(tmp_path))
    committed = sorted(name for name in os.listdir(CASES) if name.startswith("ctrl_") and name.endswith(".txt"))
    assert written == committed
    for name in written:
        assert filecmp.cmp(os.path.join(tmp_path, name), os.path.join(CASES, name), shallow=False), name


def test_runner_uses_the_detector_it_is_given():
    negative = agc.run(np.full(20, 0.1), channel=lambda k, vin: -1.0, detect=lambda held: -held > 0.5, attack=0)
    assert negative.trips[0] == 1
    assert negative.k[-1] < 15
