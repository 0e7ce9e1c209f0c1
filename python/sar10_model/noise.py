"""Comparator input-referred noise at the decision common modes, the noise bench's estimate on its own circuits."""

from pathlib import Path

import numpy as np

from sar10_extract import comparator
from sar10_extract import noise as noise_bench
from sar10_extract.ngspice import SimulationError, read_columns
from sar10_model.steps import fill_decisions

# Decisions 5 to 10 lie within 30 mV of each other, where the noise is close to linear in common mode, and decision
# 3 matters little, so those are read linearly in common mode between their measured neighbours.
DECISIONS = (1, 2, 4, 10)
# The comparator sits still in reset from its operating point, so the clock rises at 0.3 ns in place of the noise
# bench's 1 ns, which saves the 5 ps steps of the flat start.
CLOCK_EDGE_NS = 0.3
# Nothing after the window is used, so the transients stop early unless the window runs past. With the clock
# 0.7 ns early these are the noise bench's 3, 4, 8 and 15 ns.
STOPS_NS = (2.3, 3.3, 7.3, 14.3)
MARGIN_NS = 1
# Newton from the initial guess fails on every operating point of the integration testbench, and gmin stepping
# then finds it, so the session skips the direct attempt. The noise comes out the same within 0.01 %.
GMIN_STEPPING = ".option noopiter\n"


def early_clock(testbench):
    """A comparator testbench with its clock moved to CLOCK_EDGE_NS."""
    old = f"pulse(0 {{vdd}} {comparator.CLOCK_EDGE_NS}n 200p 200p 30n 60n)"
    if testbench.count(old) != 1:
        raise SimulationError(f"comparator testbench: expected one '{old}'")
    return testbench.replace(old, f"pulse(0 {{vdd}} {CLOCK_EDGE_NS}n 200p 200p 30n 60n)")


def measure(env, common_modes):
    """{k: V rms} from the estimate of sar10_extract.noise, with both of its circuits kept loaded."""
    env = env | {"netlist": str(noise_bench.probe_copy(env))}
    vdd = float(env["vdd"])
    folder = Path(env["dir"]) / "noise"
    nodes = ("dp", "dn", "outp", "outn")
    pins = "\n".join(f"lpin_{node} {node} pin_{node} {noise_bench.PIN_HENRY}\nvpin_{node} pin_{node} 0 dc 0"
                     for node in nodes)
    transient = comparator.Session(
        early_clock(comparator.testbench(env, "comparator integration", probe=True)) + GMIN_STEPPING + ".end\n",
        folder, "integration")
    spectral = comparator.Session(
        comparator.testbench(env, "comparator input-referred noise", clock_high=True, probe=True) +
        f"\n* INTEGRATION POINT\n{pins}\n.end\n", folder, "spectrum")
    try:
        def trace(cm, differential, name, stop_ns):
            data = folder / f"{name}.txt"
            data.unlink(missing_ok=True)
            transient.command([
                "set wr_singlescale",
                f"alter vinp dc={cm + differential / 2:.9f}",
                f"alter vinn dc={cm - differential / 2:.9f}",
                f"tran {noise_bench.STEP_PS}p {stop_ns}n 0 {noise_bench.STEP_PS}p",
                f"linearize {' '.join(noise_bench.TRACE)}",
                f"wrdata {data.name} {' '.join(noise_bench.TRACE)}",
                "destroy all",
            ])
            columns = np.array(read_columns(data, len(noise_bench.TRACE) + 1))
            return {"time": columns[:, 0]} | {vector: columns[:, i + 1] for i, vector in enumerate(noise_bench.TRACE)}

        def band(cm, levels, bandwidth, name):
            data = folder / f"{name}.txt"
            data.unlink(missing_ok=True)
            stop = max(10 * bandwidth, 1e10)
            # noise leaves its integrated plot current, and the spectrum is the plot before it.
            spectral.command(
                ["set wr_singlescale", f"alter vinp dc={cm:.9f}", f"alter vinn dc={cm:.9f}"] +
                [f"alter vpin_{node} dc={level:.6f}" for node, level in levels.items()] +
                [f"noise v(dp, dn) vinp dec {noise_bench.POINTS_PER_DECADE} {noise_bench.LOW_FREQUENCY_HZ} {stop}",
                 "setplot previous", f"wrdata {data.name} inoise_spectrum", "destroy all"])
            frequency, density = zip(*read_columns(data, 2))
            return noise_bench.integrated_rms(frequency, density, bandwidth)

        figures = {}
        for k in DECISIONS:
            cm = common_modes[k]
            for stop_ns in STOPS_NS:
                quiet = trace(cm, 0.0, f"cm{k}_quiet", stop_ns)
                try:
                    start, end = noise_bench.integration_window(quiet, vdd)
                except SimulationError:
                    if stop_ns == STOPS_NS[-1]:
                        raise
                    continue
                if end <= (stop_ns - MARGIN_NS) * 1e-9 or stop_ns == STOPS_NS[-1]:
                    break
            driven = trace(cm, noise_bench.GAIN_INPUT_V, f"cm{k}_driven", stop_ns)
            if quiet["time"].shape != driven["time"].shape:
                raise SimulationError("the two transients have different time points")
            window = end - start
            time_s = quiet["time"]
            gain = ((driven["v(dp)"] - driven["v(dn)"]) - (quiet["v(dp)"] - quiet["v(dn)"])) / noise_bench.GAIN_INPUT_V
            rate = np.gradient(gain, time_s)
            gain_end = float(np.interp(end, time_s, gain))
            rates, bands = [], []
            for instant_index in range(noise_bench.INSTANTS):
                instant = start + (instant_index + 0.5) * window / noise_bench.INSTANTS
                levels = {node: float(np.interp(instant, time_s, quiet[f"v({node})"])) for node in nodes}
                rates.append(float(np.interp(instant, time_s, rate)))
                bands.append(band(cm, levels, 1 / (2 * window), f"cm{k}_instant{instant_index}"))
            figures[k] = noise_bench.estimate(window, gain_end, rates, bands)
    finally:
        transient.close()
        spectral.close()
    return fill_decisions(figures, common_modes, DECISIONS)
