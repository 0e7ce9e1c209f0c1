"""Top-plate steps of every bit and the held plate's capacitance, and the decision common modes that follow."""

from pathlib import Path

import numpy as np

from sar10_extract.ngspice import SimulationError, run
from sar10_model import parameters
from sar10_model.deck import arrays, comparator_in_reset, head, read_values, reads, sample_clock, switches

HELD_READ_NS = 515
CHARGE_START_NS = 520
CHARGE_AMPS = 2e-6
CHARGE_NS = 10  # 1 ns edges and 9 ns flat make 10 ns of full current, 20 fC
CHARGED_READ_NS = 545
FIRST_BIT_NS = 550
BIT_SPACING_NS = 40
READ_BEFORE_NS = 2
LARGEST_STEP_NS = 0.5
# Sampled at 1.0 V, every bit can fall in turn and the plate ends near vss, as in the DAC settling bench.
SOURCE_V = 1.0


def bit_edge_ns(bit):
    return FIRST_BIT_NS + (parameters.BITS - 1 - bit) * BIT_SPACING_NS


def steps_from_levels(levels):
    """{bit: fall in V} from the plate levels read before each bit and after the last one.

    levels[bit] is the level just before that bit rises and levels[-1] the level after bit 0.
    """
    order = list(range(parameters.BITS - 1, -1, -1)) + [-1]
    missing = [bit for bit in order if bit not in levels]
    if missing:
        raise SimulationError(f"no plate level before bits {missing}")
    return {bit: levels[bit] - levels[after] for bit, after in zip(order, order[1:])}


def capacitance_from_charge(charge, before, after):
    rise = after - before
    if not rise > 0:
        raise SimulationError(f"the plate moved {rise * 1e3:.4f} mV under {charge * 1e15:.1f} fC")
    return charge / rise


def decision_common_modes(cm_first, steps):
    """{k: V} of decisions 1 to 10, each decision lowering one side by its bit's step."""
    points = {1: cm_first}
    for k in range(1, parameters.DECISIONS):
        bit = parameters.BITS - k
        points[k + 1] = points[k] - (steps["p"][bit] + steps["n"][bit]) / 4
    return points


def along_common_mode(table, common_modes, common):
    """table {k: value} taken linearly in common mode between the cm_k of its decisions, held beyond the ends."""
    if not table:
        raise SimulationError("no point to interpolate in common mode")
    points = sorted(table, key=lambda k: common_modes[k])
    return float(np.interp(common, [common_modes[k] for k in points], [table[k] for k in points]))


def fill_decisions(table, common_modes, measured):
    """{k: value} at every decision of common_modes, those outside measured taken along common mode from table."""
    missing = [k for k in measured if k not in table]
    if missing:
        raise SimulationError(f"nothing measured at decisions {missing}")
    return {k: table[k] if k in measured else along_common_mode({j: table[j] for j in measured}, common_modes, cm)
            for k, cm in common_modes.items()}


def measure(env):
    stop_ns = bit_edge_ns(0) + BIT_SPACING_NS

    def bit_source(bit):
        return f"vd{bit} d{bit}_source 0 pulse(0 {{vdd}} {bit_edge_ns(bit)}n 0.5n 0.5n 2u 4u)"

    charge_flat = CHARGE_NS - 1
    deck = head(env, "model parameters: top-plate steps in place", shunt=True) + sample_clock(2000) + \
        switches(f"dc {SOURCE_V:g}", f"dc {SOURCE_V:g}") + arrays(bit_source) + comparator_in_reset() + f"""
* KNOWN CHARGE
* A 20 fC pulse into each held plate reads its whole capacitance, array, switch and comparator together.
iqp 0 topp pulse(0 {CHARGE_AMPS:g} {CHARGE_START_NS}n 1n 1n {charge_flat}n 4u)
iqn 0 topn pulse(0 {CHARGE_AMPS:g} {CHARGE_START_NS}n 1n 1n {charge_flat}n 4u)
"""
    pairs = []
    for side in parameters.SIDES:
        pairs.append((f"held_{side}", f"find v(top{side}) at={HELD_READ_NS}n"))
        pairs.append((f"charged_{side}", f"find v(top{side}) at={CHARGED_READ_NS}n"))
        for bit in range(parameters.BITS):
            pairs.append((f"before_{side}_{bit}", f"find v(top{side}) at={bit_edge_ns(bit) - READ_BEFORE_NS}n"))
        pairs.append((f"last_{side}", f"find v(top{side}) at={stop_ns - READ_BEFORE_NS}n"))
    deck += f"""
.control
set num_threads=1
set numdgt=10
save v(topp) v(topn) v(sample)
tran 0.2n {stop_ns}n 0 {LARGEST_STEP_NS:g}n
{reads(pairs)}
.endc
.end
"""
    found = read_values(run(deck, Path(env["dir"]) / "steps", "steps", timeout_s=600), [name for name, _ in pairs])
    result = {"steps": {}, "ctop": {}, "held": {}}
    for side in parameters.SIDES:
        levels = {bit: found[f"before_{side}_{bit}"] for bit in range(parameters.BITS)}
        levels[-1] = found[f"last_{side}"]
        result["steps"][side] = steps_from_levels(levels)
        result["ctop"][side] = capacitance_from_charge(CHARGE_AMPS * CHARGE_NS * 1e-9, found[f"held_{side}"],
                                                       found[f"charged_{side}"])
        result["held"][side] = found[f"held_{side}"]
        if abs(found[f"charged_{side}"] - levels[parameters.BITS - 1]) > 1e-4:
            raise SimulationError(f"top{side} moved before bit 8 rose")
        if any(not step > 0 for step in result["steps"][side].values()):
            raise SimulationError(f"top{side}: a bit did not lower its plate: {result['steps'][side]}")
    return result
