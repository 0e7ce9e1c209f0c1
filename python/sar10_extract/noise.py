"""Comparator input-referred noise, a .noise estimate at the integration point."""

import math
import sys
from pathlib import Path

import numpy as np

from sar10_extract import comparator
from sar10_extract.ngspice import SimulationError, environment, read_columns, run, values

LOW_FREQUENCY_HZ = 1e3
POINTS_PER_DECADE = 20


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


def integration_time(env, cm):
    """Seconds from clkc rising through vdd/2 to the mean output leaving 0.1 vdd, at this common mode."""
    deck = comparator.testbench(env, "comparator integration time") + f"""
.control
set num_threads=1
alter vinp dc={cm:.9f}
alter vinn dc={cm:.9f}
tran 5p 15n
let half = v(vdda)[0]/2
let trip = v(vdda)[0]/10
let mean_out = (v(outp) + v(outn))/2
meas tran clock_time when v(clkc)=half rise=1
meas tran trip_time when mean_out=trip rise=1
let t_int = trip_time - clock_time
echo t_int = $&t_int
.endc
.end
"""
    text = run(deck, Path(env["dir"]) / "noise", f"integration_{cm:.4f}", timeout_s=300)
    t_int = values(text, ["t_int"])["t_int"][-1]
    if not t_int > 0:
        raise SimulationError(f"integration time {t_int} s at {cm} V")
    return t_int


def input_noise(env, cm, bandwidth):
    """(input-referred rms in V over bandwidth, integration-node level in V) at the end of integration.

    The clock is held in evaluation with both inputs at cm, and both outputs are held low by the bench, so
    dp and dn rest where the latch PMOS start to conduct instead of at the regeneration point.
    """
    folder = Path(env["dir"]) / "noise"
    spectrum = folder / f"spectrum_{cm:.4f}.txt"
    stop = max(10 * bandwidth, 1e10)
    deck = comparator.testbench(env, "comparator input-referred noise", clock_high=True, outputs_held=True) + f"""
.control
set num_threads=1
alter vinp dc={cm:.9f}
alter vinn dc={cm:.9f}
op
let v_int = (v(xdut.dp) + v(xdut.dn))/2
echo v_int = $&v_int
noise v(xdut.dp, xdut.dn) vinp dec {POINTS_PER_DECADE} {LOW_FREQUENCY_HZ} {stop}
setplot noise1
wrdata {spectrum.name} inoise_spectrum
.endc
.end
"""
    spectrum.unlink(missing_ok=True)
    text = run(deck, folder, f"noise_{cm:.4f}", timeout_s=300)
    level = values(text, ["v_int"])["v_int"][-1]
    rows = read_columns(spectrum, 2)
    frequency, density = zip(*rows)
    return integrated_rms(frequency, density, bandwidth), level


def measure(env):
    cases = {"cm_high": 0.5, "cm_low": comparator.decision_common_modes()[10]}
    figures = {}
    for name, cm in cases.items():
        t_int = integration_time(env, cm)
        figures[f"t_int_{name}_ns"] = t_int * 1e9
        rms, level = input_noise(env, cm, 1 / (2 * t_int))
        figures[f"noise_{name}_mv"] = rms * 1e3
        figures[f"v_int_{name}_v"] = level
    figures["noise_mv"] = max(figures["noise_cm_high_mv"], figures["noise_cm_low_mv"])
    return figures


def main():
    try:
        figures = measure(environment())
    except SimulationError as error:
        print(f"comparator_noise: {error}", file=sys.stderr)
        return 1
    print("noise_note: estimate from .noise at the end of integration (outputs held low), over 1/(2 T_int), "
          "with T_int from clkc at vdd/2 to the mean output at 0.1 vdd; not a transient noise run")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
