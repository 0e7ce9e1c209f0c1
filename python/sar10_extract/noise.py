"""Comparator input-referred noise, a .noise estimate along the integration that the transient shows."""

import math
import sys
from pathlib import Path

import numpy as np

from sar10_extract import comparator
from sar10_extract.ngspice import SimulationError, environment, read_columns, run

LOW_FREQUENCY_HZ = 1e3
POINTS_PER_DECADE = 20
INSTANTS = 4
GAIN_INPUT_V = 1e-3
PIN_HENRY = 1.0
STOP_NS = 15
STEP_PS = 5
TRACE = ("v(clkc)", "v(dp)", "v(dn)", "v(outp)", "v(outn)")


def integrated_rms(frequency, density, bandwidth):
    """rms of an amplitude density (unit per root Hz) from the first frequency up to bandwidth."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise SimulationError("noise spectrum needs two or more matching points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise SimulationError("noise spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise SimulationError("noise spectrum frequencies do not rise")
    if not frequency[0] < bandwidth <= frequency[-1]:
        raise SimulationError(f"bandwidth {bandwidth:.4g} Hz outside the spectrum")
    power = density ** 2
    inside = frequency < bandwidth
    edges = np.append(frequency[inside], bandwidth)
    levels = np.append(power[inside], np.interp(bandwidth, frequency, power))
    return math.sqrt(float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(edges))))


def rising_crossing(time, signal, level):
    """First time the signal rises through level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= level
    index = np.flatnonzero(above[1:] & ~above[:-1])
    if index.size == 0:
        raise SimulationError(f"no rising crossing of {level:.4g}")
    i = index[0]
    return float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))


def integration_window(trace, vdd):
    """(start, end) in s: clkc rising through vdd/2 to the mean output leaving 0.1 vdd."""
    start = rising_crossing(trace["time"], trace["v(clkc)"], vdd / 2)
    end = rising_crossing(trace["time"], (trace["v(outp)"] + trace["v(outn)"]) / 2, vdd / 10)
    if not end > start:
        raise SimulationError(f"outputs rise at {end * 1e9:.3f} ns, before the clock at {start * 1e9:.3f} ns")
    return start, end


def estimate(window, gain_end, rates, bands):
    """Input-referred rms (V) of the integrator, from its noise along the window and the gain at its end.

    rates[k] is the transient's gain rate dA/dt (1/s) at the k-th of equally spaced instants that cover the
    window, and bands[k] the input-referred noise (V rms) integrated over 1/(2 window) at that instant's bias.
    Each instant injects noise in proportion to its rate squared, and the whole is referred through the gain
    that the transient shows at the end of the window, so gain lost before the latch takes over raises it.
    """
    rates = np.abs(np.asarray(rates, dtype=float))
    bands = np.asarray(bands, dtype=float)
    if rates.size == 0 or rates.shape != bands.shape:
        raise SimulationError("noise estimate needs one rate and one band figure per instant")
    if not (window > 0 and np.all(np.isfinite(rates)) and np.all(np.isfinite(bands))):
        raise SimulationError("noise estimate got a window or a figure that is not finite and positive")
    if not gain_end > 0:
        raise SimulationError(f"gain {gain_end:.3g} at the end of integration: the comparator takes the wrong sign")
    step = window / rates.size
    return math.sqrt(window * step * float(np.sum(rates ** 2 * bands ** 2))) / gain_end


def transient(env, cm, differential, name):
    """{vector: array} of a transient from reset through one evaluation at this common mode and input."""
    folder = Path(env["dir"]) / "noise"
    data = folder / f"{name}.txt"
    deck = comparator.testbench(env, "comparator integration", probe=True) + f"""
.control
set num_threads=1
set wr_singlescale
alter vinp dc={cm + differential / 2:.9f}
alter vinn dc={cm - differential / 2:.9f}
tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p
linearize {' '.join(TRACE)}
wrdata {data.name} {' '.join(TRACE)}
.endc
.end
"""
    data.unlink(missing_ok=True)
    run(deck, folder, name, timeout_s=300)
    columns = np.array(read_columns(data, len(TRACE) + 1))
    return {"time": columns[:, 0]} | {vector: columns[:, i + 1] for i, vector in enumerate(TRACE)}


def band_noise(env, cm, levels, bandwidth, name):
    """Input-referred rms (V) over bandwidth with the clock in evaluation and the nodes held at levels.

    Each held node hangs on a 1 H inductor to a source at its level. That sets the operating point that the
    transient passes through, and leaves the node on its own capacitance at every frequency in the band.
    """
    folder = Path(env["dir"]) / "noise"
    spectrum = folder / f"{name}.txt"
    pins = "\n".join(f"lpin_{node} {node} pin_{node} {PIN_HENRY}\nvpin_{node} pin_{node} 0 dc {level:.6f}"
                     for node, level in levels.items())
    stop = max(10 * bandwidth, 1e10)
    deck = comparator.testbench(env, "comparator input-referred noise", clock_high=True, probe=True) + f"""
* INTEGRATION POINT
{pins}

.control
set num_threads=1
set wr_singlescale
alter vinp dc={cm:.9f}
alter vinn dc={cm:.9f}
noise v(dp, dn) vinp dec {POINTS_PER_DECADE} {LOW_FREQUENCY_HZ} {stop}
setplot noise1
wrdata {spectrum.name} inoise_spectrum
.endc
.end
"""
    spectrum.unlink(missing_ok=True)
    run(deck, folder, name, timeout_s=300)
    frequency, density = zip(*read_columns(spectrum, 2))
    return integrated_rms(frequency, density, bandwidth)


def input_noise(env, cm, tag):
    """Figures at one common mode: the estimate (V), the window (s) and the gain at its end and at its peak."""
    env = env | {"netlist": str(probe_copy(env))}
    vdd = float(env["vdd"])
    quiet = transient(env, cm, 0.0, f"{tag}_quiet")
    driven = transient(env, cm, GAIN_INPUT_V, f"{tag}_driven")
    if quiet["time"].shape != driven["time"].shape:
        raise SimulationError("the two transients have different time points")
    start, end = integration_window(quiet, vdd)
    window = end - start
    time = quiet["time"]
    gain = ((driven["v(dp)"] - driven["v(dn)"]) - (quiet["v(dp)"] - quiet["v(dn)"])) / GAIN_INPUT_V
    rate = np.gradient(gain, time)
    inside = (time >= start) & (time <= end)
    gain_end = float(np.interp(end, time, gain))
    gain_peak = float(np.max(gain[inside]))

    rates, bands = [], []
    for k in range(INSTANTS):
        instant = start + (k + 0.5) * window / INSTANTS
        levels = {node: float(np.interp(instant, time, quiet[f"v({node})"])) for node in ("dp", "dn", "outp", "outn")}
        rates.append(float(np.interp(instant, time, rate)))
        bands.append(band_noise(env, cm, levels, 1 / (2 * window), f"{tag}_instant{k}"))
    return {"noise": estimate(window, gain_end, rates, bands), "window": window, "gain_end": gain_end,
            "gain_peak": gain_peak, "band_first": bands[0], "band_last": bands[-1]}


def probe_copy(env):
    path = Path(env["dir"]) / "noise" / "probe_cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    source = Path(env["netlist"])
    if not source.is_file():
        raise SimulationError(f"{source}: missing")
    path.write_text(comparator.probe_netlist(source.read_text()))
    return path


def measure(env):
    cases = {"cm_high": 0.5, "cm_low": comparator.decision_common_modes()[10]}
    figures = {}
    for name, cm in cases.items():
        found = input_noise(env, cm, name)
        figures[f"noise_{name}_mv"] = found["noise"] * 1e3
        figures[f"t_int_{name}_ns"] = found["window"] * 1e9
        figures[f"gain_end_{name}"] = found["gain_end"]
        figures[f"gain_peak_{name}"] = found["gain_peak"]
        figures[f"band_first_{name}_mv"] = found["band_first"] * 1e3
        figures[f"band_last_{name}_mv"] = found["band_last"] * 1e3
    figures["noise_mv"] = max(figures["noise_cm_high_mv"], figures["noise_cm_low_mv"])
    return figures


def main():
    try:
        figures = measure(environment())
    except SimulationError as error:
        print(f"comparator_noise: {error}", file=sys.stderr)
        return 1
    print("noise_note: estimate from .noise, not a transient noise run. The integration nodes and outputs are held "
          f"at the levels of a noiseless transient at {INSTANTS} instants of the integration window (clkc at vdd/2 "
          "to the mean output at 0.1 vdd), each band is 1/(2 window), weighted by the squared gain rate of the "
          "transient and referred through its gain at the end of the window")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
