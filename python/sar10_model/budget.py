"""Error budget of the converter from the model's own parameters, each source summed in quadrature."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
BITS = 10
FULL_SCALE = 2.0                                  # V peak-to-peak differential
LSB = FULL_SCALE / 2 ** BITS
SIGNAL_RMS = FULL_SCALE / 2 * 10 ** (-1 / 20) / math.sqrt(2)   # -1 dBFS sine
GRID_POINTS = 16384


def static_codes(values, inputs):
    """Codes of a noiseless converter with the measured steps and no other error, for differential inputs in V."""
    inputs = np.asarray(inputs, dtype=float)
    top_p = 0.5 + inputs / 2
    top_n = 0.5 - inputs / 2
    code = np.zeros(inputs.shape, dtype=int)
    for decision in range(BITS):
        higher = top_p > top_n
        code = 2 * code + higher
        bit = BITS - 2 - decision
        if bit >= 0:
            top_p = np.where(higher, top_p - values[f"step_p_{bit}"], top_p)
            top_n = np.where(higher, top_n, top_n - values[f"step_n_{bit}"])
    return code


def mismatch_rms(values, points=GRID_POINTS):
    """Input-referred rms error (V) that the measured steps add to quantisation, after best-fit offset and gain.

    Inputs span the codes 8 to 1015, so the clipped ends do not count.
    """
    inputs = np.linspace(-FULL_SCALE / 2, FULL_SCALE / 2, points) * (1008 / 1024)
    codes = static_codes(values, inputs)
    slope, intercept = np.polyfit(inputs, codes, 1)
    residual = (codes - (intercept + slope * inputs)) / slope
    total = float(np.mean(residual ** 2))
    quantisation = (1 / slope) ** 2 / 12
    return math.sqrt(max(total - quantisation, 0.0))


def budget(values):
    """{source: rms in V} and the SNDR (dB) that their quadrature sum allows for a -1 dBFS sine.

    kT/C is the sum of both sides, the comparator noise is the worst decision's, and the offset change is the spread
    of the ten decisions' offsets taken as uniform (spread over the square root of 12). There is no trim.
    """
    offsets = [values[f"offset_{k}"] for k in range(1, 11)]
    sources = {
        "quantisation": LSB / math.sqrt(12),
        "ktc": math.sqrt(BOLTZMANN * values["temperature"] * (1 / values["ctop_p"] + 1 / values["ctop_n"])),
        "noise": max(values[f"noise_{k}"] for k in range(1, 11)),
        "offset": (max(offsets) - min(offsets)) / math.sqrt(12),
        "mismatch": mismatch_rms(values),
    }
    total = math.sqrt(sum(value ** 2 for value in sources.values()))
    return sources, 20 * math.log10(SIGNAL_RMS / total)
