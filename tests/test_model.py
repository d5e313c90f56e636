from types import SimpleNamespace

import numpy as np
import pytest

import model_bench
from measure import MeasureError
from model import records
from model.channel import (FULL_SCALE, HOLD_TIME, MIM_SIGMA_AREA, UNIT_AREA_UM2, Array, Channel, Opamp,
                           mismatched_sampling, sndr_db)

CU = 200e-15


def linear_opamp(gain=1e4, offset=0.0, gm=300e-6, c_own=0.0, slew=10e-6):
    vod = np.linspace(-1.5, 1.5, 301)
    return Opamp(vod, vod / gain + offset, gm, c_own, slew)


def ideal_array(parasitic=100e-15):
    sampling = CU * np.arange(1, 17)
    return Array(CU, sampling, CU + 16 * CU + parasitic)


def test_static_output_follows_finite_gain():
    array = ideal_array()
    channel = Channel(linear_opamp(1e4), array)
    beta = CU / (17 * CU + 100e-15)
    for code in (1, 8, 16):
        expected = code * 0.5 / code / (1 + 1 / (1e4 * beta))
        assert channel.static_output(array.c_sampling[code - 1], 0.5 / code) == pytest.approx(expected, rel=1e-6)


def test_gain_error_doubles_when_opamp_gain_halves():
    errors = [1 - Channel(linear_opamp(gain), ideal_array()).gain(16) / 16 for gain in (2e4, 1e4)]
    assert errors[1] / errors[0] == pytest.approx(2, rel=1e-3)


def test_opamp_offset_is_removed_and_sign_kept():
    opamp = linear_opamp(1e3, offset=2e-3)
    assert opamp.offset == pytest.approx(2e-3)
    assert opamp.input_needed(0.5) == pytest.approx(0.5e-3)
    assert opamp.input_needed(-0.5) == pytest.approx(-0.5e-3)
    assert opamp.gain(0.3) == pytest.approx(1e3)


def test_opamp_rejects_a_folded_transfer():
    vod = np.linspace(-1, 1, 11)
    with pytest.raises(ValueError):
        Opamp(vod, np.abs(vod), 1e-4, 0, 1e-6)


def test_time_constant_and_slew():
    channel = Channel(linear_opamp(gm=300e-6, slew=10e-6), ideal_array(parasitic=0.0), c_comparator=CU)
    beta = 1 / 17
    load = 1.1e-12 + 2 * CU + CU * (1 - beta)
    assert channel.time_constant() == pytest.approx(load / (beta * 300e-6))
    assert channel.slew_rate() == pytest.approx(2 * 10e-6 / load)


def test_every_comparator_loads_the_outputs():
    one, two = (Channel(linear_opamp(gm=300e-6), ideal_array(), c_comparator=0.4e-12, comparators=count)
                for count in (1, 2))
    assert two.load() - one.load() == pytest.approx(0.4e-12)
    assert two.time_constant() - one.time_constant() == pytest.approx(0.4e-12 / (one.array.beta * 300e-6))


def test_settling_small_step_is_single_pole():
    channel = Channel(linear_opamp(gm=3e-6, slew=1.0), ideal_array())
    tau = channel.time_constant()
    assert channel.settling_error(0.01) == pytest.approx(0.01 * np.exp(-HOLD_TIME / tau))
    assert channel.settling_error(-0.01) == pytest.approx(-0.01 * np.exp(-HOLD_TIME / tau))


def test_settling_large_step_slews_first():
    channel = Channel(linear_opamp(gm=300e-6, slew=0.05e-6), ideal_array())
    tau, rate = channel.time_constant(), channel.slew_rate()
    step = 0.2
    slewing = (step - rate * tau) / rate
    assert 0 < slewing < HOLD_TIME
    assert channel.settling_error(step) == pytest.approx(rate * tau * np.exp(-(HOLD_TIME - slewing) / tau))
    assert channel.settling_error(2.0) == pytest.approx(2.0 - rate * HOLD_TIME)


def test_noise_adds_sampled_charge_and_hold_terms():
    channel = Channel(linear_opamp(), ideal_array(), sampled_charge=3e-16, hold_noise=4e-3)
    assert channel.noise() == pytest.approx(np.hypot(3e-16 / CU, 4e-3))


def test_droop_scales_with_output():
    channel = Channel(linear_opamp(), ideal_array(), leakage=2e-12)
    assert channel.droop(1.0) == pytest.approx(2e-12 / CU)
    assert channel.droop(-0.5) == pytest.approx(-1e-12 / CU)


def test_trip_uses_the_offset():
    channel = Channel(linear_opamp(), ideal_array(), trip_offset_pos=-0.01)
    assert channel.trips(0.495, 0.5)
    assert not channel.trips(0.489, 0.5)


def test_negative_sample_trips_only_in_full_wave_mode():
    channel = Channel(linear_opamp(), ideal_array())
    assert not channel.trips(-0.6, 0.5, fw=0)
    assert channel.trips(-0.6, 0.5, fw=1)
    assert not channel.trips(-0.4, 0.5, fw=1)
    assert channel.trips(0.6, 0.5, fw=0) and channel.trips(0.6, 0.5, fw=1)
    assert list(channel.trips(np.array([0.6, 0.0, -0.6]), 0.5, fw=1)) == [True, False, True]


def test_each_comparator_has_its_own_offset():
    channel = Channel(linear_opamp(), ideal_array(), trip_offset_pos=-0.01, trip_offset_neg=0.02)
    assert channel.trips(0.495, 0.5, fw=1)
    assert not channel.trips(-0.515, 0.5, fw=1)
    assert channel.trips(-0.525, 0.5, fw=1)
    assert not channel.trips(0.485, 0.5, fw=1)


def test_mismatch_draw_has_the_kit_sigma():
    rng = np.random.default_rng(3)
    array = ideal_array()
    ratios = np.array([mismatched_sampling(array, rng)[0] / CU for _ in range(4000)])
    unit = MIM_SIGMA_AREA / np.sqrt(UNIT_AREA_UM2)
    # code 1 is a unit over a feedback unit on each side, averaged over two sides
    assert np.std(ratios) == pytest.approx(unit, rel=0.08)
    assert np.mean(ratios) == pytest.approx(1, abs=1e-4)


def test_sndr_of_a_known_tone_and_noise():
    rng = np.random.default_rng(5)
    n = np.arange(4096)
    tone = 0.5 * np.sin(2 * np.pi * 127 * n / 4096)
    noisy = tone + 1e-3 * rng.standard_normal(n.size)
    assert sndr_db(noisy, 127) == pytest.approx(10 * np.log10(0.125 / 1e-6), abs=0.3)
    distorted = tone + 0.005 * np.sin(2 * np.pi * 3 * 127 * n / 4096)
    assert sndr_db(distorted, 127) == pytest.approx(40, abs=0.1)


def test_target_code_is_highest_below_threshold():
    channel = Channel(linear_opamp(1e9), ideal_array())
    vin = records.tone(400, 0.5 / 2.5)
    assert records.target_code(channel, vin) == 2
    assert records.target_code(channel, 10 * vin) == 0


def test_agc_step_reaches_code_one_and_stays_quiet():
    channel = Channel(linear_opamp(1e9), ideal_array())
    step = records.agc_step(channel, attack=15)
    assert step.target == 1
    assert 0 < step.reach < 1024
    assert step.trips_after == 0
    assert np.all(step.codes[:records.BEFORE_STEP] == 16)


def test_agc_step_with_a_detector_tripping_at_zero():
    channel = Channel(linear_opamp(1e9), ideal_array(), trip_offset_pos=-0.5)
    for fw in (0, 1):
        step = records.agc_step(channel, attack=15, fw=fw)
        assert step.trips_after > 0


def test_agc_step_in_full_wave_mode_reaches_the_same_code():
    channel = Channel(linear_opamp(1e9), ideal_array())
    step = records.agc_step(channel, attack=0, fw=1)
    assert step.target == 1
    assert 0 < step.reach < 1024
    assert step.trips_after == 0


def test_target_code_in_full_wave_mode_sees_negative_peaks():
    channel = Channel(linear_opamp(1e9), ideal_array())
    vin = np.array([0.02, -0.11])
    assert records.target_code(channel, vin, fw=0) == 16
    assert records.target_code(channel, vin, fw=1) == 4


def test_code_settles_after_its_last_change():
    assert records.settled_from(np.array([16, 16, 15, 15, 14, 14, 14])) == 4
    assert records.settled_from(np.array([16, 15, 16, 16])) == 2
    assert records.settled_from(np.full(5, 16)) == 0


def test_asymmetric_record_clips_only_in_half_wave_mode():
    channel = Channel(linear_opamp(1e9), ideal_array())
    half = records.asymmetric(channel, fw=0)
    assert half.trips == 0
    assert half.code == 16 and half.settled == 0
    assert half.over == np.sum(np.abs(half.held) > FULL_SCALE) > 0
    assert half.held.min() == pytest.approx(-1.2, abs=0.01)

    # negative peaks of 1.2 N / 16 stay below 0.5 V from code 6
    full = records.asymmetric(channel, fw=1)
    assert full.trips > 0
    assert full.code == 6
    assert 0 < full.settled < records.ASYMMETRIC_COUNT // 4
    assert full.over == 0
    assert np.all(full.codes[full.settled:] == 6)


def test_asymmetric_record_too_short_to_settle_counts_every_sample():
    channel = Channel(linear_opamp(1e9), ideal_array())
    short = records.asymmetric(channel, fw=1, count=600)
    assert short.settled > 300
    assert short.over == np.sum(np.abs(short.held) > FULL_SCALE) > 0


def step_stand_in(reach, trips_after, target=1):
    return SimpleNamespace(reach=reach, trips_after=trips_after, target=target)


@pytest.mark.parametrize("worst", [(0, 0), (0, 15), (1, 0), (1, 15)])
def test_agc_rows_take_the_worst_case_in_either_order(worst):
    cases = [(fw, attack) for fw in (0, 1) for attack in (0, 15)]
    for order in (cases, cases[::-1]):
        steps = {case: step_stand_in(900, 3) if case == worst else step_stand_in(100, 0) for case in order}
        figures = model_bench.agc_figures(steps)
        assert figures["agc_reach_samples"] == 900
        assert figures["agc_trips_after"] == 3
        fw, attack = worst
        assert figures[f"agc_reach_fw{fw}_attack{attack}"] == 900
    mixed = {(0, 0): step_stand_in(700, 0), (1, 15): step_stand_in(200, 2)}
    assert model_bench.agc_figures(mixed)["agc_reach_samples"] == 700
    assert model_bench.agc_figures(mixed)["agc_trips_after"] == 2


def test_asymmetric_figures_of_both_modes():
    records_by_mode = {0: SimpleNamespace(over=380, trips=0, code=16, settled=0),
                       1: SimpleNamespace(over=0, trips=113, code=6, settled=468)}
    figures = model_bench.asymmetric_figures(records_by_mode)
    assert figures["asym_over_fw1"] == 0 and figures["asym_over_fw0"] == 380
    assert figures["asym_code_fw1"] == 6 and figures["asym_trips_fw1"] == 113
    assert figures["asym_trips_fw0"] == 0 and figures["asym_settled_fw1"] == 468


def test_trip_point_midway_and_at_range_ends():
    offsets = [0.0, -0.5, -0.25, -0.375, -0.3125]
    decisions = [1, 0, 1, 0, 1]
    assert model_bench.trip_point(offsets, decisions) == pytest.approx((-0.375 - 0.3125) / 2)
    assert model_bench.trip_point(offsets[::-1], decisions[::-1]) == pytest.approx((-0.375 - 0.3125) / 2)
    assert model_bench.trip_point([0.1, -0.2], [1, 1]) == pytest.approx(-0.2)
    assert model_bench.trip_point([-0.2, 0.1], [0, 0]) == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        model_bench.trip_point([], [])


def test_trip_point_of_decisions_that_did_not_drive_the_bisection():
    # every decision read high while the inputs rose, as from an output that never latched
    with pytest.raises(MeasureError):
        model_bench.trip_point([0.0, 0.5, 0.75, 0.875], [1, 1, 1, 1])
    with pytest.raises(MeasureError):
        model_bench.trip_point([0.0, -0.5, -0.25], [1, 1, 0])


CELLS = """.subckt duragc_cmp vdd vss inp inn refp refn vcm p2 p2b p2e p2eb pth pthb strobe aboveb belowb
.ends duragc_cmp
"""


def test_comparators_in_hold_follow_the_channel_netlist(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    channel = tmp_path / "chan.spice"
    monkeypatch.setattr(model_bench, "CHANNEL", str(channel))
    body = [".subckt duragc_chan vdd vss voutp voutn fw trip",
            "xcmp vdd vss voutp voutn vthp vthn vcm p2 p2b p2e p2eb pth pthb strobe abp blp duragc_cmp",
            "xcmpn vdd vss voutn voutp vthp vthn vcm p2 p2b p2e p2eb",
            "+ pth pthb strobe_neg abn bln duragc_cmp",
            ".ends duragc_chan"]
    channel.write_text("\n".join(body) + "\n")
    assert model_bench.comparators_in_hold() == 2
    channel.write_text("\n".join(body).replace("vcm p2 p2b p2e p2eb\n", "vcm p2neg p2b p2e p2eb\n") + "\n")
    assert model_bench.comparators_in_hold() == 1
    channel.write_text(body[0] + "\n" + body[-1] + "\n")
    with pytest.raises(MeasureError):
        model_bench.comparators_in_hold()


def test_printed_figures_and_garbled_lines():
    text = "gain = 1.5\nnoise_uv =  3e-2 \nbad = x1\n  ratio=0.2\n"
    assert model_bench.printed(text) == {"gain": 1.5, "noise_uv": 0.03, "ratio": 0.2}


def test_block_run_without_a_needed_figure_fails(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\necho \"value = nan\"\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    with pytest.raises(MeasureError):
        model_bench.simulate("block", str(deck), ["value"])
    with pytest.raises(MeasureError):
        model_bench.simulate("block", str(deck), ["other"])
