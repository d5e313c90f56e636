import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import measure  # noqa: E402

CODES = np.arange(1, 17)


def gains(held, source, zero_index):
    """Gain at each code and input-referred offset, from the zero sample at code 16
    and one sample per code that follows it."""
    zero = held[zero_index]
    samples = held[zero_index + 1:zero_index + 1 + CODES.size]
    sources = source[zero_index + 1:zero_index + 1 + CODES.size]
    if samples.size != CODES.size:
        raise measure.MeasureError(f"{samples.size} code samples, expected {CODES.size}")
    return (samples - zero) / sources, zero / CODES[-1]


def main():
    vdd = measure.environment_vdd()
    warm = int(measure.deck_parameter(measure.run_folder(), "warm"))
    table = measure.read_wrdata(os.path.join(measure.run_folder(), "gain.dat"))
    time = measure.column(table, "time")
    sampled_at, _, held = measure.held_samples(table, vdd)
    source = measure.value_at(time, measure.column(table, "v(sig)"), sampled_at)
    gain, offset = gains(held, source, warm)
    ratio_pct = 100 * (gain / CODES - 1)
    figures = {"err_pct": np.abs(ratio_pct).max(), "vos_mv": 1e3 * offset}
    figures.update({f"r{code}": ratio for code, ratio in zip(CODES, ratio_pct)})
    measure.report(figures)


if __name__ == "__main__":
    measure.main_guard(main)
