#!/usr/bin/env python3
import argparse
import glob
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, ROOT)

from model import agc, records  # noqa: E402
from model.channel import load  # noqa: E402

RATE = 100e3
TONE = 1e3
PARAMETERS = os.path.join(HERE, "model_tt.json")
RESET_EDGES = 2
HEADER = "rst_n trip agc_en k_set attack release k"


def tone(amplitudes):
    amplitudes = np.asarray(amplitudes, dtype=float)
    n = np.arange(len(amplitudes))
    return amplitudes * np.sin(2 * np.pi * TONE * n / RATE)


def reset_first(count):
    rst_n = np.ones(count, dtype=int)
    rst_n[:RESET_EDGES] = 0
    return rst_n


def burst_in_window(channel, detect):
    # k = 7 by k_set, one clean frame raises it to 8, and samples 4 to 13 of the next frame overload
    takeover = 10
    count = takeover + 4 * agc.FRAME
    vin = np.zeros(count)
    start = takeover + agc.FRAME
    vin[start + 4:start + 14] = 0.1
    agc_en = np.zeros(count, dtype=int)
    agc_en[takeover:] = 1
    return agc.run(vin, channel, detect, attack=15, release=0, agc_en=agc_en, k_set=7, rst_n=reset_first(count))


def release_fast(channel, detect):
    # overload, recovery one code a frame up to 15, then hunting between two codes
    amplitudes = np.concatenate([np.full(1000, 0.3), np.full(18 * agc.FRAME, 0.02), np.full(12 * agc.FRAME, 0.04)])
    count = len(amplitudes)
    return agc.run(tone(amplitudes), channel, detect, attack=15, release=0, rst_n=reset_first(count))


def release_slow(channel, detect):
    # the burst restarts the quiet count, and 256 quiet frames later k rises by one
    takeover = 8
    count = takeover + 259 * agc.FRAME + 64
    vin = np.zeros(count)
    vin[takeover + 2 * agc.FRAME + 20:takeover + 2 * agc.FRAME + 60] = 0.1
    agc_en = np.zeros(count, dtype=int)
    agc_en[takeover:] = 1
    return agc.run(vin, channel, detect, attack=15, release=255, agc_en=agc_en, k_set=10, rst_n=reset_first(count))


def enable_changes(channel, detect):
    codes = np.repeat(np.arange(16), 3)
    segments = [
        (len(codes), 0, codes, 0.0),
        (3 * agc.FRAME, 1, 5, 0.0),
        (40, 1, 5, 0.2),
        (2 * agc.FRAME, 1, 5, 0.0),
        (9, 0, [15, 15, 15, 0, 0, 0, 9, 9, 9], 0.2),
        (2, 1, 9, 0.2),
        (68, 1, 9, 0.0),
        (1, 0, 4, 0.0),
        (3 * agc.FRAME, 1, 4, 0.0),
        (20, 0, 12, 0.0),
    ]
    agc_en, k_set, vin = [], [], []
    for length, enable, code, level in segments:
        agc_en += [enable] * length
        k_set += list(np.broadcast_to(code, length))
        vin += [level] * length
    count = RESET_EDGES + len(vin)
    pad = [0] * RESET_EDGES
    return agc.run(np.array(pad + vin), channel, detect, attack=3, release=0,
                   agc_en=pad + agc_en, k_set=pad + k_set, rst_n=reset_first(count))


def reset_in_frame(channel, detect):
    # reset lands at sample 60 of the third frame, with the hold-off window open
    count = 8 * agc.FRAME
    vin = np.full(count, 0.06)
    vin[3 * agc.FRAME:] = 0.0
    vin[RESET_EDGES + 2 * agc.FRAME + 40:RESET_EDGES + 2 * agc.FRAME + 58] = 0.2
    vin[RESET_EDGES + 2 * agc.FRAME + 63:RESET_EDGES + 3 * agc.FRAME + 30] = 0.06
    rst_n = reset_first(count)
    rst_n[RESET_EDGES + 2 * agc.FRAME + 60:RESET_EDGES + 2 * agc.FRAME + 63] = 0
    return agc.run(vin, channel, detect, attack=15, release=0, rst_n=rst_n)


def random_rows(seed=1, segments=120):
    # open loop, to reach settings and trip patterns that the closed-loop cases skip
    rng = np.random.default_rng(seed)
    controller = agc.Controller()
    rows = [(0, 0, 1, 0, 0, 0, controller.reset()) for _ in range(RESET_EDGES)]
    for _ in range(segments):
        length = int(rng.integers(20, 400))
        attack = int(rng.integers(0, 16))
        release = int(rng.choice([0, 0, 1, 2, 3, int(rng.integers(0, 256))]))
        rate = float(rng.choice([0.0, 0.0, 0.005, 0.05, 0.3, 0.9]))
        enable = int(rng.random() > 0.1)
        k_set = int(rng.integers(0, 16))
        for _ in range(length):
            trip = int(rng.random() < rate)
            if rng.random() < 0.001:
                rows.append((0, trip, enable, k_set, attack, release, controller.reset()))
                continue
            k = controller.step(trip, enable, k_set, attack, release)
            rows.append((1, trip, enable, k_set, attack, release, k))
    return rows


def cases(model):
    """Every case, from the model channel with its noise seeded per case. The step and
    asymmetric records are the model's own AGC records in both detector modes, and the other
    closed-loop cases run half-wave."""
    def channel(seed):
        return records.sampled(model, np.random.default_rng(seed))

    detect = records.detector(model, fw=0)
    result = {}
    for fw in (0, 1):
        for attack in (0, 15):
            result[f"ctrl_step_fw{fw}_attack{attack}"] = records.agc_step(model, attack, fw).rows
        result[f"ctrl_asym_fw{fw}"] = records.asymmetric(model, fw).rows
    result.update({
        "ctrl_burst_window": burst_in_window(channel(2), detect).rows,
        "ctrl_release0": release_fast(channel(3), detect).rows,
        "ctrl_release255": release_slow(channel(4), detect).rows,
        "ctrl_agc_en": enable_changes(channel(5), detect).rows,
        "ctrl_reset": reset_in_frame(channel(6), detect).rows,
        "ctrl_random": random_rows(),
    })
    return result


def write_cases(directory, model):
    for stale in glob.glob(os.path.join(directory, "ctrl_*.txt")):
        os.remove(stale)
    for name, rows in cases(model).items():
        with open(os.path.join(directory, name + ".txt"), "w") as handle:
            handle.write("# generated by tests/cases/make_ctrl_cases.py, not to be edited by hand\n")
            handle.write(f"# {HEADER}\n")
            for row in rows:
                handle.write(" ".join(str(int(value)) for value in row) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Write the agc_ctrl replay cases.")
    parser.add_argument("--out", default=HERE, help="folder for ctrl_*.txt")
    parser.add_argument("--parameters", default=PARAMETERS, help="model parameters saved by the model bench")
    args = parser.parse_args()
    write_cases(args.out, load(args.parameters))


if __name__ == "__main__":
    main()
