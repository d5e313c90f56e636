import numpy as np
import pytest

import settle_post
import measure

VDD = 1.8
SAMPLE = 5e-6
NORMAL = 4.96e-6
LONG = 49.96e-6
GAP = 20e-9
EDGE = 1e-9


def record(residuals, droops, long_hold=LONG, longs=2):
    """Six zero holds, normal holds of +1 V and -1 V, then the same steps held long.
    Each hold settles from 0 V so that residuals (V) are left at the end of a normal
    hold, and drifts at droops (V/s) from its start."""
    targets = [0.0] * 6 + [1.0, -1.0, 1.0, -1.0][:2 + longs]
    lengths = [NORMAL] * 8 + [long_hold] * longs
    residual = [1.0] * 6 + [residuals[0], residuals[1], residuals[0], residuals[1]][:2 + longs]
    droop = [0.0] * 6 + [droops[0], droops[1], droops[0], droops[1]][:2 + longs]

    breaks_p1e, breaks_p2, holds = [(0.0, VDD)], [(0.0, 0.0)], []
    start = 0.0
    for length in lengths:
        fall_p1e = start + SAMPLE
        rise = fall_p1e + GAP
        fall = rise + length
        breaks_p1e += [(fall_p1e, VDD), (fall_p1e + EDGE, 0.0), (fall + GAP, 0.0), (fall + GAP + EDGE, VDD)]
        breaks_p2 += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
        holds.append((rise + EDGE / 2, fall + EDGE / 2))
        start = fall + GAP + EDGE
    end = start + SAMPLE
    breaks = np.array([point for point, _ in breaks_p1e + breaks_p2])
    time = np.unique(np.concatenate((np.arange(0, end, 10e-9), breaks, [end])))

    vout = np.zeros_like(time)
    for (rise, fall), target, left, slope in zip(holds, targets, residual, droop):
        inside = (time >= rise) & (time <= fall)
        elapsed = time[inside] - rise
        tau = NORMAL / np.log(abs(target / left)) if target else 1e-7
        vout[inside] = target * (1 - np.exp(-elapsed / tau)) + slope * elapsed
    return {
        "time": time,
        "v(voutp)": 0.9 + vout / 2,
        "v(voutn)": 0.9 - vout / 2,
        "v(xdut.p1e)": np.interp(time, *zip(*breaks_p1e)),
        "v(xdut.p2)": np.interp(time, *zip(*breaks_p2)),
    }


@pytest.mark.parametrize("residuals, droops, worst_mv, worst_droop", [
    ((4e-4, -1e-4), (20.0, -6.0), 0.4, 20.0),
    ((1e-4, -4e-4), (-6.0, 20.0), 0.4, 20.0),
    ((2e-4, -5e-5), (-12.0, 3.0), 0.2, 12.0),
])
def test_settling_error_and_droop_of_known_holds(residuals, droops, worst_mv, worst_droop):
    figures = settle_post.settling_figures(record(residuals, droops), VDD)
    assert figures["err_mv"] == pytest.approx(worst_mv, rel=0.01)
    assert figures["droop_mv_per_ms"] == pytest.approx(worst_droop, rel=1e-3)
    assert figures["droop_pos_mv_per_ms"] == pytest.approx(droops[0], rel=1e-3)
    assert figures["droop_neg_mv_per_ms"] == pytest.approx(droops[1], rel=1e-3)


def test_droop_does_not_enter_the_settling_error():
    figures = settle_post.settling_figures(record((1e-5, -1e-5), (20.0, 20.0)), VDD)
    assert figures["err_mv"] == pytest.approx(0.01, rel=0.02)
    assert figures["final_pos_v"] == pytest.approx(1.0 + 20.0 * (NORMAL - 2e-9), abs=1e-6)
    assert figures["final_neg_v"] == pytest.approx(-1.0 + 20.0 * (NORMAL - 2e-9), abs=1e-6)


def test_steps_keep_their_polarity():
    figures = settle_post.settling_figures(record((4e-4, -1e-4), (0.0, 0.0)), VDD)
    assert figures["step_pos_v"] == pytest.approx(1.0 - 4e-4, abs=5e-6)
    assert figures["step_neg_v"] == pytest.approx(-1.0 + 1e-4, abs=5e-6)


def test_missing_long_hold_fails():
    with pytest.raises(measure.MeasureError):
        settle_post.settling_figures(record((1e-4, -1e-4), (0.0, 0.0), longs=1), VDD)


def test_short_long_hold_fails():
    with pytest.raises(measure.MeasureError):
        settle_post.settling_figures(record((1e-4, -1e-4), (0.0, 0.0), long_hold=20e-6), VDD)


def test_missing_phase_fails():
    table = record((1e-4, -1e-4), (0.0, 0.0))
    del table["v(xdut.p2)"]
    with pytest.raises(measure.MeasureError):
        settle_post.settling_figures(table, VDD)
