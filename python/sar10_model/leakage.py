"""Droop rate of each held plate against its own level and the input's, from the current a source must take."""

from pathlib import Path

import numpy as np

from sar10_extract.ngspice import SimulationError, read_columns, run
from sar10_model import parameters
from sar10_model.deck import SOURCE_OHMS, comparator_in_reset, head, sample_clock

VTOP_V = (0.0, 0.25, 0.5, 0.75, 1.0)
VIN_V = (0.0, 0.5, 1.0)
START_NS = 520
END_NS = 1250
LARGEST_STEP_NS = 5


def window_mean(time_s, signal, start, end):
    """Mean of a sampled signal over [start, end], by the trapezoid rule on its own time points."""
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time_s.ndim != 1 or time_s.shape != signal.shape or time_s.size < 2:
        raise SimulationError("a window mean needs two or more matching points")
    if np.any(np.diff(time_s) <= 0):
        raise SimulationError("time points do not rise")
    if not time_s[0] <= start < end <= time_s[-1]:
        raise SimulationError(f"window {start:.4g} to {end:.4g} s outside the record")
    inside = (time_s > start) & (time_s < end)
    edges = np.concatenate([[start], time_s[inside], [end]])
    levels = np.concatenate([[np.interp(start, time_s, signal)], signal[inside], [np.interp(end, time_s, signal)]])
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(edges)) / (end - start))


def gate_currents(env):
    """{side: [A]} that each comparator input draws in reset with both inputs at each leak_vtop level."""
    data = Path(env["dir"]) / "leakage" / "gates.txt"
    deck = head(env, "model parameters: comparator input current in reset") + comparator_in_reset() + f"""
* INPUT LEVEL
* Both inputs sit on one source through their own ammeters.
vlevel level 0 dc 0
vgatep level topp 0
vgaten level topn 0

.control
set num_threads=1
set wr_singlescale
dc vlevel {VTOP_V[0]:g} {VTOP_V[-1]:g} {VTOP_V[1] - VTOP_V[0]:g}
wrdata {data.name} i(vgatep) i(vgaten)
.endc
.end
"""
    data.parent.mkdir(parents=True, exist_ok=True)
    data.unlink(missing_ok=True)
    run(deck, data.parent, "gates", timeout_s=300)
    rows = read_columns(data, 3)
    if [round(row[0], 6) for row in rows] != [round(level, 6) for level in VTOP_V]:
        raise SimulationError(f"{data}: sweep points {[row[0] for row in rows]}")
    return {"p": [row[1] for row in rows], "n": [row[2] for row in rows]}


def measure(env, ctop):
    """{side: {(i, j): V/s}} of each held plate, switch and comparator input together.

    The switch's part is the current that a source at the plate's level must take over the hold. The
    comparator's part is its input current in reset, from a DC sweep, because it is a few pA at most.
    """
    lines = []
    currents = []
    for i, vtop in enumerate(VTOP_V):
        for j, vin in enumerate(VIN_V):
            tag = f"_{i}_{j}"
            for side in parameters.SIDES:
                lines.append(f"vs{side}{tag} source{side}{tag} 0 pwl(0 {vtop:g} 505n {vtop:g} 515n {vin:g})")
                lines.append(f"rs{side}{tag} source{side}{tag} in{side}{tag} {SOURCE_OHMS:g}")
                lines.append(f"xsw{side}{tag} vdda vss sample in{side}{tag} top{side}{tag} sar10_bootstrap")
                lines.append(f"vhold{side}{tag} top{side}{tag} 0 dc {vtop:g}")
                currents.append(f"i(vhold{side}{tag})")
    data = Path(env["dir"]) / "leakage" / "currents.txt"
    deck = head(env, "model parameters: off-switch leakage against top and input") + sample_clock(2000) + f"""
* GRID
* Each plate sits on a source at its level, which takes the current that would move it. The switch tracks
* at that level, and the input moves to its own level within 10 ns of the switch opening.
{chr(10).join(lines)}

.control
set num_threads=1
set wr_singlescale
save {' '.join(currents)}
tran 1n {END_NS + 10}n 0 {LARGEST_STEP_NS:g}n
wrdata {data.name} {' '.join(currents)}
.endc
.end
"""
    data.parent.mkdir(parents=True, exist_ok=True)
    data.unlink(missing_ok=True)
    run(deck, data.parent, "leakage", timeout_s=600)
    columns = np.array(read_columns(data, len(currents) + 1))
    gates = gate_currents(env)
    rates = {side: {} for side in parameters.SIDES}
    column = 1
    for i in range(len(VTOP_V)):
        for j in range(len(VIN_V)):
            for side in parameters.SIDES:
                current = window_mean(columns[:, 0], columns[:, column], START_NS * 1e-9, END_NS * 1e-9)
                rates[side][(i, j)] = (current - gates[side][i]) / ctop[side]
                column += 1
    return rates
