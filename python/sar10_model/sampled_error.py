"""Error of the held plate against the source's value and slope at the sampling instant."""

import math
from pathlib import Path

import numpy as np

from sar10_extract.ngspice import SimulationError, run
from sar10_model import parameters
from sar10_model.deck import SOURCE_OHMS, arrays, head, read_values, reads, sample_clock

PERIOD_NS = 350
# The converter tracks for four 62.5 ns cycles. At ff a 100 ns track read half the even slope term of a 250 ns one.
TRACK_NS = 250
INSTANTS = 32
HOLD_READ_NS = 10
LARGEST_STEP_NS = 2
SINE_HZ = 489e3
ENVELOPE_PEAK_V = 0.49
TERMS = ("c0", "c1", "c2", "c3", "s0", "s1", "s2")


def record_s():
    return PERIOD_NS * INSTANTS * 1e-9


def carrier_phase():
    """Phase (rad) that puts a rising zero crossing of the carrier at the envelope's peak, mid-record.

    Both carrier peaks beside it then see nearly the whole envelope, so each side covers 0 to 1 V.
    """
    return -math.fmod(2 * math.pi * SINE_HZ * record_s() / 2, 2 * math.pi)


def source_wave(t, sign):
    """Source voltage and slope at times t of the side whose sine carries this sign."""
    carrier = 2 * math.pi * SINE_HZ
    envelope = math.pi / record_s()
    t = np.asarray(t, dtype=float)
    # s (2 - s) keeps the envelope near its peak for a whole carrier period each side of the middle.
    swell = np.sin(envelope * t)
    amplitude = ENVELOPE_PEAK_V * swell * (2 - swell)
    amplitude_slope = ENVELOPE_PEAK_V * 2 * (1 - swell) * envelope * np.cos(envelope * t)
    phase = carrier * t + carrier_phase()
    value = 0.5 + sign * amplitude * np.sin(phase)
    slope = sign * (amplitude_slope * np.sin(phase) + amplitude * carrier * np.cos(phase))
    return value, slope


def source_expression(sign):
    swell = f"sin({math.pi / record_s():.12g}*time)"
    return (f"v = 0.5 + {sign * ENVELOPE_PEAK_V:.12g}*{swell}*(2 - {swell})"
            f"*sin({2 * math.pi * SINE_HZ:.12g}*time + {carrier_phase():.12g})")


def fit(vin, slope, error):
    """{c0, c1, c2, c3, s0, s1, s2} of error = c0 + c1 x + c2 x^2 + c3 x^3 + (s0 + s1 x + s2 x^2) slope.

    vin is the source ahead of the 1 kohm at the sampling instant, and x = vin - 0.5.
    """
    x = np.asarray(vin, dtype=float) - 0.5
    slope = np.asarray(slope, dtype=float)
    error = np.asarray(error, dtype=float)
    if not x.shape == slope.shape == error.shape or x.ndim != 1:
        raise SimulationError("sampled error needs one value, slope and error per instant")
    if x.size < 14:
        raise SimulationError(f"{x.size} instants are too few for seven coefficients")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(slope)) and np.all(np.isfinite(error))):
        raise SimulationError("sampled error holds a value that is not finite")
    # Slopes are scaled to V/us so the columns have like sizes.
    scale = 1e-6
    columns = np.column_stack([np.ones_like(x), x, x ** 2, x ** 3,
                               slope * scale, x * slope * scale, x ** 2 * slope * scale])
    if np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise SimulationError("the sampling instants do not separate value and slope")
    solution, *_ = np.linalg.lstsq(columns, error, rcond=None)
    result = dict(zip(TERMS, (float(value) for value in solution)))
    for name in ("s0", "s1", "s2"):
        result[name] *= scale
    residual = error - columns @ solution
    result["residual_rms"] = float(np.sqrt(np.mean(residual ** 2)))

    # Standard error of s2 if the residual were white, to show whether the instants resolve it
    spread = np.sum(residual ** 2) / (x.size - columns.shape[1])
    result["s2_standard_error"] = float(np.sqrt(spread * np.linalg.inv(columns.T @ columns)[6, 6])) * scale
    return result


def error_at(terms, vin, slope=0.0):
    x = vin - 0.5
    return (terms["c0"] + terms["c1"] * x + terms["c2"] * x ** 2 + terms["c3"] * x ** 3
            + (terms["s0"] + terms["s1"] * x + terms["s2"] * x ** 2) * slope)


def measure(env):
    count = INSTANTS
    stop_ns = 250 + count * PERIOD_NS
    deck = head(env, "model parameters: sampled error against value and slope", shunt=True) + """
* Gear stopped with too small a time step at one turn-off on the switch's isolation diode (tt, sample 4).
* Trapezoidal integration runs it, and on another sample it moves c0 by 4 uV and s2 by at most 26 ps/V^2.
.option method=trap
""" + sample_clock(PERIOD_NS, TRACK_NS - 0.5) + f"""
* INPUTS AND SWITCHES
* A 489 kHz sine whose amplitude swells from zero to 0.49 V and back over the record, so the instants spread
* over the values and slopes that a sine of up to full scale at that frequency reaches.
binp sourcep 0 {source_expression(1)}
binn sourcen 0 {source_expression(-1)}
rinp sourcep vinp {SOURCE_OHMS:g}
rinn sourcen vinn {SOURCE_OHMS:g}
xswp vdda vss sample vinp topp sar10_bootstrap
xswn vdda vss sample vinn topn sar10_bootstrap
""" + arrays(lambda bit: f"vd{bit} d{bit}_source 0 0")
    pairs = []
    for k in range(1, count + 1):
        pairs.append((f"fall_{k}", f"when v(sample)=half fall={k}"))
    control = [reads(pairs)]
    for k in range(1, count + 1):
        control.append(f"let read_at = fall_{k} + {HOLD_READ_NS}n")
        control.append(reads([(f"held_{side}_{k}", f"find v(top{side}) at=$&read_at") for side in parameters.SIDES]))
    deck += f"""
.control
set num_threads=1
set numdgt=10
save v(topp) v(topn) v(sample) v(vdda)
tran 0.5n {stop_ns}n 0 {LARGEST_STEP_NS:g}n
let half = v(vdda)[0]/2
{chr(10).join(control)}
.endc
.end
"""
    names = [f"fall_{k}" for k in range(1, count + 1)]
    names += [f"held_{side}_{k}" for k in range(1, count + 1) for side in parameters.SIDES]
    found = read_values(run(deck, Path(env["dir"]) / "sampled", "sampled", timeout_s=900), names)
    instants = np.array([found[f"fall_{k}"] for k in range(1, count + 1)])
    if np.any(np.diff(instants) <= 0):
        raise SimulationError("sampling instants do not rise")
    fits = {}
    for side, sign in (("p", 1), ("n", -1)):
        vin, slope = source_wave(instants, sign)
        held = np.array([found[f"held_{side}_{k}"] for k in range(1, count + 1)])
        fits[side] = fit(vin, slope, held - vin)
        fits[side]["slope_max"] = float(np.max(np.abs(slope)))
    return fits
