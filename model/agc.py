from dataclasses import dataclass, field

import numpy as np

FRAME = 128
K_RESET = 15
K_MAX = 15


def window(attack):
    return max(attack + 1, 2)


class Controller:
    """Cycle-exact copy of rtl/agc_ctrl.sv, one call of step() per falling edge of clk."""

    def __init__(self):
        self.reset()

    def reset(self):
        return self.load(K_RESET)

    def load(self, k):
        """Set k with every counter and flag cleared, as reset and manual mode do."""
        self.k = k
        self.holdoff = 0
        self.frame = 0
        self.tripped = False
        self.quiet = 0
        return self.k

    def step(self, trip, agc_en, k_set, attack, release):
        trip = bool(trip)
        if not agc_en:
            return self.load(k_set)

        frame_end = self.frame == FRAME - 1
        quiet_end = frame_end and not self.tripped and not trip
        release_due = quiet_end and self.quiet + 1 > release
        fall = trip and self.holdoff == 0 and self.k > 0
        rise = release_due and self.k < K_MAX

        self.frame = (self.frame + 1) % FRAME
        self.tripped = False if frame_end else self.tripped or trip

        if trip or release_due:
            self.quiet = 0
        elif quiet_end:
            self.quiet += 1

        if fall:
            self.k -= 1
            self.holdoff = window(attack)
        elif rise:
            self.k += 1
            self.holdoff = window(attack)
        elif self.holdoff:
            self.holdoff -= 1
        return self.k


def ideal(k, vin):
    return (k + 1) * vin


def above(vth):
    """Half-wave detector with no offset."""
    return lambda held: held > vth


def per_sample(value, count, name):
    if np.ndim(value) == 0:
        return [int(value)] * count
    if len(value) != count:
        raise ValueError(f"{name}: {len(value)} values for {count} samples")
    return [int(item) for item in value]


@dataclass
class Run:
    rows: list = field(default_factory=list)
    k: list = field(default_factory=list)
    held: list = field(default_factory=list)
    trips: list = field(default_factory=list)


def run(vin_samples, channel=ideal, detect=above(0.5), attack=0, release=0, agc_en=1, k_set=15, rst_n=1):
    """Closed loop of channel, level detector and controller.

    channel maps the code k and an input sample to the held sample, and detect maps the held
    sample to the detector's decision. attack, release, agc_en, k_set and rst_n are each one
    value or one per sample. The result holds one row per falling edge (rst_n, trip, agc_en,
    k_set, attack, release, k after the edge) for the replay, and per sample the code used,
    the held output and the detector's trip.
    """
    count = len(vin_samples)
    attack = per_sample(attack, count, "attack")
    release = per_sample(release, count, "release")
    agc_en = per_sample(agc_en, count, "agc_en")
    k_set = per_sample(k_set, count, "k_set")
    rst_n = per_sample(rst_n, count, "rst_n")

    controller = Controller()
    result = Run()
    detected = 0
    for n, vin in enumerate(vin_samples):
        # sample n is held at the code of edge n - 1, and its trip reaches edge n + 1,
        # so it acts on sample n + 2
        held = channel(controller.k, vin)
        result.k.append(controller.k)
        result.held.append(held)

        if rst_n[n]:
            k = controller.step(detected, agc_en[n], k_set[n], attack[n], release[n])
        else:
            k = controller.reset()
        result.rows.append((rst_n[n], int(detected), agc_en[n], k_set[n], attack[n], release[n], k))

        detected = int(detect(held))
        result.trips.append(detected)
    return result
