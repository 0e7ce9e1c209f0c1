"""Harmonic distortion of a coherently sampled sine, from the held values that bootstrap_sine writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from sar10_extract.ngspice import SimulationError, read_columns

HELD_FILE = "bootstrap_sine_held.txt"
SAMPLES = 64
SIGNAL_BIN = 31          # 31/64 MHz at 1 MS/s
HARMONICS = range(2, 6)


def read_held(path, count=SAMPLES):
    """The held differential values, in sample order. Any other count or order raises."""
    rows = read_columns(path, 2)
    if len(rows) != count:
        raise SimulationError(f"{path}: {len(rows)} samples, expected {count}")
    indices = [row[0] for row in rows]
    if indices != [float(index) for index in range(count)]:
        raise SimulationError(f"{path}: sample indices out of order")
    return np.array([row[1] for row in rows])


def folded_bin(frequency_bin, count):
    """Bin of a tone after aliasing into 0 .. count/2."""
    frequency_bin %= count
    return min(frequency_bin, count - frequency_bin)


def distortion(samples, signal_bin=SIGNAL_BIN):
    """thd_dbc over harmonics 2 to 5, hd2_dbc, hd3_dbc and sfdr_db of a coherent record, no window."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or not np.all(np.isfinite(samples)):
        raise SimulationError(f"record of {count} samples is not usable")
    if not 0 < signal_bin < count / 2:
        raise SimulationError(f"signal bin {signal_bin} outside the first Nyquist zone of {count} samples")

    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[signal_bin]
    if signal <= 0 or np.argmax(power) != signal_bin:
        raise SimulationError(f"the largest tone is not in bin {signal_bin}")

    harmonic_bins = {order: folded_bin(order * signal_bin, count) for order in HARMONICS}
    if len(set(harmonic_bins.values()) | {0, signal_bin}) != len(harmonic_bins) + 2:
        raise SimulationError(f"harmonics of bin {signal_bin} fold onto each other or onto the signal")
    floor = np.finfo(float).tiny * signal

    def dbc(value):
        return 10 * math.log10(max(value, floor) / signal)

    spurs = np.delete(power, [0, signal_bin])
    return {
        "thd_dbc": dbc(sum(power[index] for index in harmonic_bins.values())),
        "hd2_dbc": dbc(power[harmonic_bins[2]]),
        "hd3_dbc": dbc(power[harmonic_bins[3]]),
        "sfdr_db": -dbc(spurs.max()),
    }


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise SimulationError("SIGNOFF_DIR is unset, so there is no run folder to read")
        folder = Path(os.environ["SIGNOFF_DIR"])
        figures = distortion(read_held(folder / HELD_FILE))
    except SimulationError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
