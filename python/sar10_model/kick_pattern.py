"""Kick and common-mode lift of each switched bit on the real arrays, at the decision common modes."""

from pathlib import Path

from sar10_extract import comparator
from sar10_extract.ngspice import SimulationError
from sar10_model import kick, parameters


def held_arrays():
    """Both arrays, each bit on its own source (vbpI and vbnI, 0 for vref)."""
    lines = []
    for bit in range(parameters.BITS - 1, -1, -1):
        for side in parameters.SIDES:
            lines.append(f"vb{side}{bit} b{side}{bit}_in 0 dc 0")
            lines.append(f"xb{side}{bit} d{side}{bit} b{side}{bit}_in vddd vss sg13g2_buf_1")
    order = " ".join(f"{{side}}{bit}" for bit in range(parameters.BITS - 1, -1, -1))
    lines.append(f"xdacp topp vref vss {order.format(side='dp')} sar10_cdac")
    lines.append(f"xdacn topn vref vss {order.format(side='dn')} sar10_cdac")
    return "\n".join(lines) + "\n"


def measure(env, common_modes):
    """({k: {side: {bit: V}}}, {k: {side: {bit: V}}}, {k: V}) at each decision k of KICK_DECISIONS, plates held at
    cm_k on the real arrays.

    The first two are the changes of the differential kick and of the common-mode lift when bit i of one array
    alone sits at vss, for every bit switched before decision k. The bottom plates answer the fast kick of
    evaluation through their drivers, and a driver holding vss is another device than the one holding vref, so the
    kick follows the bit pattern as well as the plates. The third is the lift with every bit at vref.
    """
    vdd = float(env["vdd"])
    deck = kick.deck(env, "model parameters: comparator kick against the bit pattern", held_arrays(), shunt=True)
    session = comparator.Session(deck, Path(env["dir"]) / "kick_bits", "kick_bits")
    kicks, lifts, bases = {}, {}, {}
    try:
        for k in parameters.KICK_DECISIONS:
            cm = common_modes[k]
            base_kick, bases[k] = kick.evaluate(session, cm, cm)
            kicks[k], lifts[k] = {side: {} for side in parameters.SIDES}, {side: {} for side in parameters.SIDES}
            # Only bits switched before decision k are measured there, on each array, because no conversion
            # reaches decision k with a later bit at vss.
            for side in parameters.SIDES:
                for bit in parameters.switched_bits(k):
                    session.command([f"alter vb{side}{bit} dc={vdd:.6f}"])
                    change, lift = kick.evaluate(session, cm, cm)
                    session.command([f"alter vb{side}{bit} dc=0"])
                    kicks[k][side][bit] = change - base_kick
                    lifts[k][side][bit] = lift - bases[k]
    finally:
        session.close()
    return kicks, lifts, bases


def pattern_kick(kicks, lifts, base, p_bits, n_bits):
    """(differential kick, lift) in V of a bit pattern, from the single-bit changes at one common mode.

    kicks and lifts are {side: {bit: V}}, each array's bits measured on that array. Every switched bit adds its
    own term to the reciprocal of each plate's rise, as admittances add.
    """
    if not base > 0:
        raise SimulationError(f"lift {base * 1e3:.3f} mV with every bit at vref: must be positive")
    changes = {side: {plate: {bit: lifts[side][bit] + sign * kicks[side][bit] / 2 for bit in kicks[side]}
                      for plate, sign in (("p", 1), ("n", -1))}
               for side in parameters.SIDES}
    if any(not base + change > 0
           for side in changes.values() for plate in side.values() for change in plate.values()):
        raise SimulationError("a single bit leaves a plate's lift at or below zero")

    def rise(plate):
        admittance = 1 / base
        for side, bits in (("p", p_bits), ("n", n_bits)):
            admittance += sum(1 / (base + changes[side][plate][bit]) - 1 / base for bit in bits)
        return 1 / admittance

    rise_p, rise_n = rise("p"), rise("n")
    return rise_p - rise_n, (rise_p + rise_n) / 2
