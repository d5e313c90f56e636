import json
from dataclasses import dataclass

import numpy as np

UNITS = 16
FULL_SCALE = 1.0

# mim sigma of the kit: 0.47 % over the square root of the unit's area in um2
MIM_SIGMA_AREA = 0.0047
UNIT_AREA_UM2 = 9.85 * 9.85

# loads on each output in hold besides the feedback path and the comparators
BENCH_LOAD = 1e-12
CMFB_SENSE = 100e-15
HOLD_TIME = 4.98e-6


@dataclass
class Opamp:
    """Differential transfer of the opamp with its output common mode held, from a dc sweep,
    and its transconductance and slew current."""
    vod: np.ndarray
    vid: np.ndarray
    gm: float
    c_own: float
    slew_current: float

    def __post_init__(self):
        order = np.argsort(self.vod)
        self.vod = np.asarray(self.vod, dtype=float)[order]
        self.vid = np.asarray(self.vid, dtype=float)[order]
        if np.any(np.diff(self.vid) <= 0):
            raise ValueError("opamp transfer is not monotonic")

    @property
    def offset(self):
        return float(np.interp(0.0, self.vod, self.vid))

    def input_needed(self, vout):
        """Input, less the offset that autozero stores, that holds the output at vout."""
        return np.interp(vout, self.vod, self.vid) - self.offset

    def gain(self, vout):
        return 1.0 / np.interp(vout, self.vod, np.gradient(self.vid, self.vod))


@dataclass
class Array:
    """Capacitances of the drawn array, averaged over the two sides: the feedback unit, the
    sampling capacitance of each code (index 0 is code 1) and all that loads a summing node."""
    c_feedback: float
    c_sampling: np.ndarray
    c_summing: float

    @property
    def beta(self):
        return self.c_feedback / self.c_summing

    def units(self):
        """Capacitance that each unit adds, in the order the codes select them."""
        return np.diff(np.concatenate(([0.0], self.c_sampling)))


@dataclass
class Channel:
    opamp: Opamp
    array: Array
    sampled_charge: float = 0.0
    hold_noise: float = 0.0
    leakage: float = 0.0
    trip_offset_pos: float = 0.0
    trip_offset_neg: float = 0.0
    c_comparator: float = 0.0
    comparators: int = 2

    def held(self, code, vin, c_sampling=None):
        """Held differential output at the end of hold, without noise: charge balance on the
        summing node, Cs vin = Cf vout + Csum e(vout), then settling and droop."""
        c_s = self.array.c_sampling[code - 1] if c_sampling is None else c_sampling
        vout = self.static_output(c_s, vin)
        return vout - self.settling_error(vout) + self.droop(vout) * HOLD_TIME

    def static_output(self, c_sampling, vin):
        if not hasattr(self, "_transfer"):
            grid = np.linspace(self.opamp.vod[0], self.opamp.vod[-1], 4001)
            charge = self.array.c_feedback * grid + self.array.c_summing * self.opamp.input_needed(grid)
            self._transfer = (charge, grid)
        charge, grid = self._transfer
        return np.interp(c_sampling * np.asarray(vin, dtype=float), charge, grid)

    def gain(self, code, vin=None):
        """Gain as the gain bench measures it: a sample at 0.5 V differential output less the
        zero sample, over the input."""
        vin = 0.5 / code if vin is None else vin
        return (self.held(code, vin) - self.held(code, 0.0)) / vin

    def load(self):
        """Capacitance on each output in hold. Every comparator samples in hold whatever the
        mode, because only the strobe of the crossed one is gated by fw."""
        series = self.array.c_feedback * (1 - self.array.beta)
        comparators = self.comparators * self.c_comparator
        return BENCH_LOAD + CMFB_SENSE + comparators + self.opamp.c_own + series

    def time_constant(self):
        return self.load() / (self.array.beta * self.opamp.gm)

    def slew_rate(self):
        """Differential slew rate, both outputs moving at the slew current."""
        return 2 * self.opamp.slew_current / self.load()

    def settling_error(self, vout):
        """Slewing until the remaining step is slew rate times tau, then a single pole."""
        tau = self.time_constant()
        linear = self.slew_rate() * tau
        step = np.abs(vout)
        slewing = np.maximum(step - linear, 0.0) / self.slew_rate()
        remaining = np.minimum(step, linear) * np.exp(-np.maximum(HOLD_TIME - slewing, 0.0) / tau)
        unfinished = np.maximum(step - self.slew_rate() * HOLD_TIME, 0.0)
        return np.sign(vout) * np.maximum(remaining, unfinished)

    def droop(self, vout):
        """Drift of the held output, from the leakage into the summing nodes measured with
        the outputs at full scale and taken as proportional to the output."""
        return self.leakage / self.array.c_feedback * np.asarray(vout) / FULL_SCALE

    def offset(self, code):
        """Input-referred offset left after autozero: the opamp's offset over 1 + A."""
        residual = self.opamp.offset / (1 + self.opamp.gain(0.0))
        return residual * self.array.c_summing / self.array.c_sampling[code - 1]

    def noise(self):
        """Rms noise of a held output: the charge frozen on the summing nodes at the end of
        sampling (kT/C of the summing node and the opamp's noise), and the opamp's noise in hold."""
        return np.hypot(self.sampled_charge / self.array.c_feedback, self.hold_noise)

    def trips(self, held, vth, fw=0):
        """Detector decision on held samples: held > vth for the positive comparator, and in
        full-wave mode also -held > vth for the crossed one, each with its own trip offset."""
        positive = np.asarray(held) > vth + self.trip_offset_pos
        negative = -np.asarray(held) > vth + self.trip_offset_neg
        return positive | (bool(fw) & negative)


def parameters(channel):
    return {
        "opamp": {"vod": channel.opamp.vod.tolist(), "vid": channel.opamp.vid.tolist(), "gm": channel.opamp.gm,
                  "c_own": channel.opamp.c_own, "slew_current": channel.opamp.slew_current},
        "array": {"c_feedback": channel.array.c_feedback, "c_sampling": list(channel.array.c_sampling),
                  "c_summing": channel.array.c_summing},
        "sampled_charge": channel.sampled_charge, "hold_noise": channel.hold_noise,
        "leakage": channel.leakage, "trip_offset_pos": channel.trip_offset_pos,
        "trip_offset_neg": channel.trip_offset_neg, "c_comparator": channel.c_comparator,
        "comparators": channel.comparators,
    }


def load(path):
    """A channel from the parameters that the model bench saved with one corner's block runs."""
    with open(path) as handle:
        saved = json.load(handle)
    array = saved["array"]
    return Channel(Opamp(**saved["opamp"]),
                   Array(array["c_feedback"], np.array(array["c_sampling"]), array["c_summing"]),
                   saved["sampled_charge"], saved["hold_noise"], saved["leakage"], saved["trip_offset_pos"],
                   saved["trip_offset_neg"], saved["c_comparator"], saved["comparators"])


def mismatched_sampling(array, rng):
    """Sampling capacitance of each code with every unit drawn on its own, each side apart,
    against a feedback unit drawn the same way; returned as the average side, scaled to the
    nominal feedback unit."""
    sigma = MIM_SIGMA_AREA / np.sqrt(UNIT_AREA_UM2)
    sides = []
    for _ in range(2):
        units = array.units() * (1 + sigma * rng.standard_normal(UNITS))
        feedback = 1 + sigma * rng.standard_normal()
        sides.append(np.cumsum(units) / feedback)
    return np.mean(sides, axis=0)


def record(channel, code, vin, rng, c_sampling=None):
    """Held outputs of a record of input samples, with noise drawn per sample."""
    held = channel.held(code, vin, c_sampling)
    return held + channel.noise() * rng.standard_normal(np.shape(vin))


def sndr_db(samples, cycles):
    """SNDR of a coherent record: the tone's bin against every other bin but dc."""
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    return 10 * np.log10(signal / rest)
