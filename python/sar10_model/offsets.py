"""Comparator offset at each decision common mode, on the offset bench's testbench."""

from pathlib import Path

from sar10_extract import comparator
from sar10_extract.ngspice import SimulationError
from sar10_extract.offset import track_offset
from sar10_model.steps import fill_decisions

# Both widths are the resolution's cell times a power of two, so every window's cells fall on one grid around
# its centre and a narrower window that brackets the offset ends in the cell that a wider one would.
RESOLUTION_V = 40e-6
FIRST_HALF_WIDTH_V = 8e-3
HALF_WIDTH_V = 0.25e-3
LARGEST_STEP_PS = 100  # against 20 ps in the offset bench
# A step within a few microvolts of the offset is still resolving at the first stop and runs again to the next.
STOPS_NS = (8, 14, 30)
# Decisions 7 to 9 lie within 7 mV of cm_10, where the offset moves by less than the resolution, so they are
# read linearly in common mode between decisions 6 and 10.
DECISIONS = (1, 2, 3, 4, 5, 6, 10)


def decide(simulate, vdd):
    """True when outp won. simulate(stop_ns) returns ngspice text for one decision."""
    for stop_ns in STOPS_NS:
        try:
            return comparator.read_decision(simulate(stop_ns), vdd)
        except comparator.Undecided:
            if stop_ns == STOPS_NS[-1]:
                raise
    raise SimulationError("no stop to run to")


def measure(env, common_modes):
    """({k: V}, decisions run) with the window of each measured decision centred on the previous offset."""
    vdd = float(env["vdd"])
    deck = comparator.testbench(env, "model parameters: offset at each decision common mode") + ".end\n"
    session = comparator.Session(deck, Path(env["dir"]) / "offset", "offset")
    count = 0
    try:
        def decider(cm):
            def simulate(differential, stop_ns):
                nonlocal count
                count += 1
                return session.command([
                    f"alter vinp dc={cm + differential / 2:.9f}",
                    f"alter vinn dc={cm - differential / 2:.9f}",
                    f"tran 20p {stop_ns}n 0 {LARGEST_STEP_PS}p",
                    f"meas tran level_p find v(outp) at={stop_ns - 0.5}n",
                    f"meas tran level_n find v(outn) at={stop_ns - 0.5}n",
                    "echo decision_levels $&level_p $&level_n",
                    "destroy all",
                ])
            return lambda differential: decide(lambda stop_ns: simulate(differential, stop_ns), vdd)

        offsets = {}
        center, half_width = 0.0, FIRST_HALF_WIDTH_V
        for k in DECISIONS:
            offsets[k] = track_offset(decider(common_modes[k]), center, half_width, RESOLUTION_V)
            center, half_width = offsets[k], HALF_WIDTH_V
    finally:
        session.close()
    return fill_decisions(offsets, common_modes, DECISIONS), count
