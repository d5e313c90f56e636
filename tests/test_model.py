import numpy as np
import pytest

import model_bench
from measure import MeasureError
from model import records
from model.channel import (HOLD_TIME, MIM_SIGMA_AREA, UNIT_AREA_UM2, Array, Channel, Opamp,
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
    channel = Channel(linear_opamp(gm=300e-6, slew=10e-6), ideal_array(parasitic=0.0))
    beta = 1 / 17
    load = 1.3e-12 + CU * (1 - beta)
    assert channel.time_constant() == pytest.approx(load / (beta * 300e-6))
    assert channel.slew_rate() == pytest.approx(2 * 10e-6 / load)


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
    channel = Channel(linear_opamp(), ideal_array(), trip_offset=-0.01)
    assert channel.trips(0.495, 0.5)
    assert not channel.trips(0.489, 0.5)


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
    channel = Channel(linear_opamp(1e9), ideal_array(), trip_offset=-0.5)
    step = records.agc_step(channel, attack=15)
    assert step.trips_after > 0


def test_half_wave_does_not_trip_on_negative_peaks():
    channel = Channel(linear_opamp(1e9), ideal_array())
    trips, over, held = records.half_wave(channel)
    assert trips == 0
    assert over > 0
    assert held.min() == pytest.approx(-1.2, abs=0.01)


def test_trip_point_midway_and_at_range_ends():
    offsets = [0.0, -0.5, -0.25, -0.375, -0.3125]
    decisions = [1, 0, 1, 0, 1]
    assert model_bench.trip_point(offsets, decisions) == pytest.approx((-0.375 - 0.3125) / 2)
    assert model_bench.trip_point(offsets[::-1], decisions[::-1]) == pytest.approx((-0.375 - 0.3125) / 2)
    assert model_bench.trip_point([0.1, -0.2], [1, 1]) == pytest.approx(-0.2)
    assert model_bench.trip_point([0.1, -0.2], [0, 0]) == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        model_bench.trip_point([], [])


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
