"""Comparator decision time against input, t = t0 + tau ln(1 mV / |input|), on the offset testbench."""

import math
from pathlib import Path

from sar10_extract import comparator
from sar10_extract.ngspice import SimulationError, run
from sar10_model.deck import read_values, reads

SMALL_V = 1e-3
LARGE_V = 10e-3
PERIOD_NS = 20
HIGH_NS = 10
LARGEST_STEP_PS = 50


def fit(small_input, small_time, large_input, large_time, reference=SMALL_V):
    """(t0, tau) of t = t0 + tau ln(reference / |input|) through two decisions."""
    small, large = abs(small_input), abs(large_input)
    if not 0 < small < large:
        raise SimulationError(f"decision inputs {small_input:g} and {large_input:g} V: the first must be smaller")
    tau = (small_time - large_time) / math.log(large / small)
    if not tau > 0:
        raise SimulationError(f"the smaller input decided no later ({small_time:.4g} against {large_time:.4g} s)")
    return small_time - tau * math.log(reference / small), tau


def slowest(fits):
    """(t0, tau) taking the larger of each over the polarities."""
    fits = list(fits)
    if not fits:
        raise SimulationError("no decision-time fit")
    return max(t0 for t0, _ in fits), max(tau for _, tau in fits)


def sequence(offset_v):
    """(input V, output that must rise) of each evaluation; the first one only sets the SR latch."""
    return [(offset_v - LARGE_V, None), (offset_v + SMALL_V, "q"), (offset_v - SMALL_V, "qb"),
            (offset_v + LARGE_V, "q"), (offset_v - LARGE_V, "qb")]


def measure(env, cm, offset_v):
    """((t0, tau), {evaluation: s}) at common mode cm, the inputs taken about offset_v."""
    evaluations = sequence(offset_v)
    start_ns = comparator.CLOCK_EDGE_NS
    points_p, points_n = [], []
    for index, (differential, _) in enumerate(evaluations):
        change_ns = start_ns + index * PERIOD_NS - (PERIOD_NS - HIGH_NS) / 2
        for points, sign in ((points_p, 1), (points_n, -1)):
            level = cm + sign * differential / 2
            if index:
                points.append(f"{change_ns - 0.5:.3f}n {points[-1].split()[-1]}")
                points.append(f"{change_ns + 0.5:.3f}n {level:.9f}")
            else:
                points.append(f"0 {level:.9f}")
    deck = comparator.testbench(env, "model parameters: decision time against input")
    for old, new in ((f"pulse(0 {{vdd}} {start_ns}n 200p 200p 30n 60n)",
                      f"pulse(0 {{vdd}} {start_ns}n 200p 200p {HIGH_NS}n {PERIOD_NS}n)"),
                     ("vinp sourcep 0 dc 0.5 ac 1", f"vinp sourcep 0 pwl({' '.join(points_p)})"),
                     ("vinn sourcen 0 dc 0.5", f"vinn sourcen 0 pwl({' '.join(points_n)})")):
        if deck.count(old) != 1:
            raise SimulationError(f"decision testbench: expected one '{old}'")
        deck = deck.replace(old, new)
    pairs = []
    for index, (_, output) in enumerate(evaluations):
        if output is None:
            continue
        pairs.append((f"clock_{index}", f"when v(clkc)=half rise={index + 1}"))
        pairs.append((f"out_{index}", f"when v({output})=half rise=1 td={start_ns + index * PERIOD_NS - 1}n"))
    stop_ns = start_ns + len(evaluations) * PERIOD_NS
    deck += f"""
.control
set num_threads=1
set numdgt=10
save v(clkc) v(q) v(qb) v(vdda)
tran 10p {stop_ns}n 0 {LARGEST_STEP_PS}p
let half = v(vdda)[0]/2
{reads(pairs)}
.endc
.end
"""
    found = read_values(run(deck, Path(env["dir"]) / "decision", "decision", timeout_s=600), [n for n, _ in pairs])
    times = {index: found[f"out_{index}"] - found[f"clock_{index}"] for index in (1, 2, 3, 4)}
    for index, delay in times.items():
        if not 0 < delay < HIGH_NS * 1e-9:
            raise SimulationError(f"evaluation {index}: latch output {delay * 1e9:.3f} ns after the clock")
    fits = [fit(SMALL_V, times[1], LARGE_V, times[3]), fit(SMALL_V, times[2], LARGE_V, times[4])]
    return slowest(fits), times
