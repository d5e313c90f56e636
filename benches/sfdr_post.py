import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import measure  # noqa: E402

RECORD = 64
TONE_BIN = 7


def spectrum_figures(samples, tone_bin):
    """SFDR, largest spur and its bin of a coherent record, rectangular window."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 8 or not 0 < tone_bin < samples.size // 2:
        raise measure.MeasureError("record too short for the tone bin")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    tone = power[tone_bin]
    if tone <= 0:
        raise measure.MeasureError("no tone in the record")
    spurs = power.copy()
    spurs[0] = 0
    spurs[tone_bin] = 0
    spur_bin = int(np.argmax(spurs))
    spur = max(spurs[spur_bin], tone * 1e-30)
    return 10 * np.log10(tone / spur), spur_bin, np.sqrt(tone) * 2 / samples.size


def main():
    vdd = measure.environment_vdd()
    warm = int(measure.deck_parameter(measure.run_folder(), "warm"))
    table = measure.read_wrdata(os.path.join(measure.run_folder(), "sfdr.dat"))
    _, _, held = measure.held_samples(table, vdd)
    if held.size < warm + RECORD:
        raise measure.MeasureError(f"{held.size} held samples, expected {warm + RECORD}")
    sfdr, spur_bin, amplitude = spectrum_figures(held[warm:warm + RECORD], TONE_BIN)
    measure.report({"sfdr_db": sfdr, "spur_bin": spur_bin, "amplitude_v": amplitude})


if __name__ == "__main__":
    measure.main_guard(main)
