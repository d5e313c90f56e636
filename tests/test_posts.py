import numpy as np
import pytest

import gain_post
import main_post
import sfdr_post
import startup_post
import measure


def tone_record(size=64, tone_bin=7, spurs=()):
    index = np.arange(size)
    samples = 0.5 * np.sin(2 * np.pi * tone_bin * index / size + 0.3)
    for spur_bin, level_db in spurs:
        samples += 0.5 * 10 ** (level_db / 20) * np.sin(2 * np.pi * spur_bin * index / size + 1.1)
    return samples


def test_sfdr_of_a_known_spur():
    sfdr, spur_bin, amplitude = sfdr_post.spectrum_figures(tone_record(spurs=[(21, -70)]), 7)
    assert sfdr == pytest.approx(70, abs=0.01)
    assert spur_bin == 21
    assert amplitude == pytest.approx(0.5, rel=1e-6)


def test_sfdr_catches_a_factor_of_two():
    sfdr, _, _ = sfdr_post.spectrum_figures(tone_record(spurs=[(21, -70 + 20 * np.log10(2))]), 7)
    assert sfdr == pytest.approx(70 - 6.02, abs=0.01)


@pytest.mark.parametrize("spurs, worst_bin", [([(14, -80), (21, -66)], 21), ([(14, -66), (21, -80)], 14)])
def test_sfdr_takes_the_larger_spur_in_either_order(spurs, worst_bin):
    sfdr, spur_bin, _ = sfdr_post.spectrum_figures(tone_record(spurs=spurs), 7)
    assert spur_bin == worst_bin
    assert sfdr == pytest.approx(66, abs=0.01)


def test_sfdr_refuses_a_record_without_tone():
    with pytest.raises(measure.MeasureError):
        sfdr_post.spectrum_figures(np.zeros(64), 7)
    with pytest.raises(measure.MeasureError):
        sfdr_post.spectrum_figures(np.ones(4), 7)


def test_gains_and_offset_of_known_samples():
    codes = np.arange(1, 17)
    offset_out = 0.016
    source = np.concatenate(([0.0], 0.5 / codes))
    true_gain = codes * (1 - 0.01)
    held = np.concatenate(([offset_out], true_gain * source[1:] + offset_out))
    held = np.concatenate((np.zeros(3), held))
    source = np.concatenate((np.zeros(3), source))
    gain, offset = gain_post.gains(held, source, 3)
    assert gain == pytest.approx(true_gain, rel=1e-9)
    assert offset == pytest.approx(0.001)


def test_gains_with_a_short_record_fail():
    with pytest.raises(measure.MeasureError):
        gain_post.gains(np.zeros(10), np.ones(10), 3)


def test_first_valid_sample():
    expected = np.full(8, 0.4)
    held = np.array([0.0, 0.1, 0.3, 0.4, 0.2, 0.401, 0.399, 0.4])
    assert startup_post.first_valid(held, expected) == 6
    assert startup_post.first_valid(np.full(8, 0.4), expected) == 1
    assert startup_post.first_valid(np.zeros(8), expected) == 0


def test_main_judge_counts_values_and_decisions():
    sampled = np.array([0.05, 0.0525, 0.0475, -0.05])
    gains = np.full(4, 8.0)
    held = gains * sampled
    held[0] += 0.03
    trip = np.array([1.8, 0.0, 0.0, 0.0])
    wrong_values, wrong_decisions, _ = main_post.judge(sampled, held, gains, trip, np.full(4, 0.4), 1.8)
    assert wrong_values == 1
    assert wrong_decisions == 1


def test_main_judge_skips_decisions_near_threshold():
    sampled = np.array([0.0505])
    held = 8 * sampled
    _, wrong_decisions, _ = main_post.judge(sampled, held, np.array([8.0]), np.array([0.0]), np.array([0.4]), 1.8)
    assert wrong_decisions == 0
