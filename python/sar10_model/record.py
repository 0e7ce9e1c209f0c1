"""Strict reading of the model's code records, and their spectrum and code-density figures."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from sar10_extract.ngspice import SimulationError

BITS = 10
CODES = 2 ** BITS
SINE_CONVERSIONS = 4096
SINE_CYCLES = 2003
RAMP_CONVERSIONS = 139264
MIN_HITS = 32  # mean hits a code in the ramp, 0.03 LSB of DNL resolution
CODE_LINE = re.compile(r"(0|[1-9]\d{0,3})")
END_LINE = re.compile(r"end (sine|ramp|dc) (\d+)")


# READING
def read_record(path, mode, count=None):
    """Codes of one record in conversion order.

    The file holds one code a line and ends with 'end MODE COUNT'. A missing or cut file, a line that is not a code
    from 0 to 1023, a different mode or a count other than `count` (when given) or than the lines read raises.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    text = path.read_text()
    if not text.endswith("\n"):
        raise SimulationError(f"{path}: cut inside its last line")
    lines = text.splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty")
    end = END_LINE.fullmatch(lines[-1])
    if not end:
        raise SimulationError(f"{path}: no end line, the record was cut")
    if end[1] != mode:
        raise SimulationError(f"{path}: a {end[1]} record, expected {mode}")

    codes = []
    for line_number, line in enumerate(lines[:-1], 1):
        if not CODE_LINE.fullmatch(line) or int(line) >= CODES:
            raise SimulationError(f"{path}:{line_number}: {line!r} is not a code")
        codes.append(int(line))
    if int(end[2]) != len(codes):
        raise SimulationError(f"{path}: end line says {end[2]} codes, {len(codes)} read")
    if count is not None and len(codes) != count:
        raise SimulationError(f"{path}: {len(codes)} codes, expected {count}")
    return np.array(codes)


# SPECTRUM
def sine_figures(codes, signal_bin=SINE_CYCLES, conversions=SINE_CONVERSIONS):
    """sndr_db and sfdr_db of a coherent sine record, no window.

    The DC bin is left out. SNDR counts every other bin as noise and distortion, and SFDR takes the largest bin
    other than DC and the signal, so every harmonic counts where it folds to.
    """
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count != conversions:
        raise SimulationError(f"sine record of {count} codes, expected {conversions}")
    if math.gcd(signal_bin, count) != 1 or not 0 < signal_bin < count / 2:
        raise SimulationError(f"{signal_bin} cycles in {count} samples is not coherent")

    power = np.abs(np.fft.rfft(codes)) ** 2
    power[0] = 0.0
    signal = power[signal_bin]
    if signal <= 0 or np.argmax(power) != signal_bin:
        raise SimulationError(f"the largest tone is not in bin {signal_bin}")
    rest = np.delete(power, [0, signal_bin])
    floor = np.finfo(float).tiny * signal
    return {
        "sndr_db": 10 * math.log10(signal / max(rest.sum(), floor)),
        "sfdr_db": 10 * math.log10(signal / max(rest.max(), floor)),
    }


# CODE DENSITY
def code_density(codes):
    """DNL of codes 1 to 1022 and INL at transitions 1 to 1023 of a linear ramp record, in LSB.

    A code's width is its hit count, and transition k lies at the sum of the hits below code k. INL is taken against
    the end-point line through transitions 1 and 1023, and DNL against the mean width of codes 1 to 1022, which is
    the same line's LSB. Codes 0 and 1023 collect the over-range ends and are left out. A ramp that misses either end
    or gives fewer than MIN_HITS a code on average raises.
    """
    codes = np.asarray(codes)
    hits = np.bincount(codes, minlength=CODES)
    if len(hits) != CODES:
        raise SimulationError(f"codes beyond {CODES - 1} in the ramp")
    if hits[0] == 0 or hits[-1] == 0:
        raise SimulationError("the ramp does not reach both ends of full scale")
    transitions = np.cumsum(hits)[:-1]  # transition k at index k - 1
    width = (transitions[-1] - transitions[0]) / (CODES - 2)
    if width < MIN_HITS:
        raise SimulationError(f"{width:.1f} hits a code, at least {MIN_HITS} needed")
    dnl = hits[1:-1] / width - 1.0
    inl = (transitions - transitions[0]) / width - np.arange(CODES - 1)
    return dnl, inl


def linearity_figures(codes):
    """dnl_lsb and inl_lsb, the worst absolute values of the code density."""
    dnl, inl = code_density(codes)
    return {"dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl)))}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in ("sine", "ramp"):
        print("usage: python -m sar10_model.record sine|ramp RECORD", file=sys.stderr)
        return 2
    mode, path = arguments
    try:
        if mode == "sine":
            figures = sine_figures(read_record(path, "sine", SINE_CONVERSIONS))
        else:
            figures = linearity_figures(read_record(path, "ramp", RAMP_CONVERSIONS))
    except SimulationError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
