from dataclasses import dataclass

import numpy as np

from model import agc
from model.channel import FULL_SCALE, UNITS, mismatched_sampling, record, sndr_db

SAMPLE_RATE = 100e3
TONE = 1e3
VTH = 0.5
BEFORE_STEP = 512
AFTER_STEP = 4096
STEP_DB = 20
START_PEAK = 0.9 * VTH
RELEASE_LONGEST = 255
ASYMMETRIC_COUNT = 2048


def tone(count, amplitude, phase=0.3):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * TONE / SAMPLE_RATE * n + phase)


def held_peak(channel, code, vin, fw=0):
    """Largest held sample, or in full-wave mode the largest of either polarity."""
    held = channel.held(code, vin)
    return float(np.max(np.abs(held) if fw else held))


def target_code(channel, vin, vth=VTH, fw=0):
    """Highest code whose held peak stays below the threshold, 0 if none does."""
    below = [code for code in range(1, UNITS + 1) if held_peak(channel, code, vin, fw) < vth]
    return max(below, default=0)


def detector(channel, fw, vth=VTH):
    """The channel's detector on one held sample, half-wave (fw = 0) or full-wave."""
    return lambda held: bool(channel.trips(held, vth, fw))


def sampled(channel, rng):
    """The channel as the controller's loop sees it: code k to held output, noise drawn per sample."""
    def held(k, vin):
        return float(channel.held(k + 1, vin) + channel.noise() * rng.standard_normal())
    return held


@dataclass
class StepRecord:
    fw: int
    attack: int
    target: int
    reach: int
    trips_after: int
    codes: np.ndarray
    held: np.ndarray
    trips: np.ndarray
    rows: list


def agc_step(channel, attack, fw=0, seed=1, release=RELEASE_LONGEST, vth=VTH):
    """A 1 kHz tone held at code 16 below the threshold, stepped up by 20 dB, with the
    controller in AGC mode and release longer than the record."""
    amplitude = START_PEAK / channel.gain(UNITS)
    vin = tone(BEFORE_STEP + AFTER_STEP, amplitude)
    vin[BEFORE_STEP:] *= 10 ** (STEP_DB / 20)
    run = agc.run(vin, channel=sampled(channel, np.random.default_rng(seed)), detect=detector(channel, fw, vth),
                  attack=attack, release=release)
    codes = np.array(run.k) + 1
    trips = np.array(run.trips)
    target = target_code(channel, vin[BEFORE_STEP:], vth, fw)

    # samples after the step until the code is the target and stays there
    after = codes[BEFORE_STEP:]
    off_target = np.nonzero(after != target)[0]
    reach = AFTER_STEP if after[-1] != target else (off_target[-1] + 1 if off_target.size else 0)
    trips_after = int(trips[BEFORE_STEP + reach:].sum())
    return StepRecord(fw, attack, target, int(reach), trips_after, codes, np.array(run.held), trips, run.rows)


@dataclass
class AsymmetricRecord:
    fw: int
    trips: int
    code: int
    settled: int
    over: int
    codes: np.ndarray
    held: np.ndarray
    rows: list


def settled_from(codes):
    """First sample taken at the final code, the one after the last code change."""
    changes = np.nonzero(np.diff(codes))[0]
    return int(changes[-1] + 1) if changes.size else 0


def asymmetric(channel, fw, count=ASYMMETRIC_COUNT, positive=0.45, negative=1.2, attack=15, seed=1, vth=VTH):
    """A waveform whose held peaks at code 16 are +positive and -negative, with the
    controller in AGC mode and release longer than the record. In half-wave mode the negative
    peaks reach no comparator, so they pass full scale for as long as the waveform lasts.

    The code has settled from the sample after its last change, and the samples beyond full
    scale (either polarity) are counted from there. A record whose last change falls in its
    second half has not settled, and then every sample beyond full scale counts."""
    shape = tone(count, 1.0)
    held_target = np.where(shape > 0, positive, negative) * shape
    vin = held_target / channel.gain(UNITS)
    run = agc.run(vin, channel=sampled(channel, np.random.default_rng(seed)), detect=detector(channel, fw, vth),
                  attack=attack, release=RELEASE_LONGEST)
    codes = np.array(run.k) + 1
    held = np.array(run.held)
    settled = settled_from(codes)
    counted = held[settled:] if settled < count // 2 else held
    over = int(np.sum(np.abs(counted) > FULL_SCALE))
    return AsymmetricRecord(fw, int(np.sum(run.trips)), int(codes[-1]), settled, over, codes, held, run.rows)


def sndr_curve(channel, code, levels_db, count=4096, cycles=127, seed=1):
    """SNDR of coherent records at each output level in dB below full scale, with one
    draw of the units' mismatch and noise drawn per sample."""
    rng = np.random.default_rng(seed)
    c_sampling = mismatched_sampling(channel.array, rng)[code - 1]
    n = np.arange(count)
    result = []
    for level in levels_db:
        amplitude = FULL_SCALE * 10 ** (level / 20) / channel.gain(code)
        vin = amplitude * np.sin(2 * np.pi * cycles * n / count)
        held = record(channel, code, vin, rng, c_sampling)
        result.append(sndr_db(held, cycles))
    return np.array(result)
