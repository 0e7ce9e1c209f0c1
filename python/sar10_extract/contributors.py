"""Offset contributors: each matched device's shift referred to the input, weighted by the kit's mismatch."""

import argparse
import math
import re
import sys
from pathlib import Path

from sar10_extract import comparator, offset
from sar10_extract.ngspice import SimulationError, environment

# Kit mismatch (sg13g2_moslv_mismatch.lib): threshold in V um, current factor in um, and the length and
# width draws, which are absolute and drawn once per instance.
KIT = {
    "pmos": {"vt": 2.2e-3, "beta": 0.33e-2},
    "nmos": {"vt": 3.9e-3, "beta": 0.5e-2},
}
LENGTH_DRAW_UM = 2e-3
WIDTH_DRAW_UM = 4e-3

THRESHOLD_SHIFT_V = 5e-3
BETA_SHIFT = 0.05

# one side of each matched pair, by instance name in the comparator subcircuit
GROUPS = {
    "input pair": r"XMINP\d*",
    "latch PMOS": r"XMLATPP\d*",
    "latch NMOS": r"XMLATNP\d*",
    "dp reset": r"XMRSTDP\d*",
    "outp reset": r"XMRSTOUTP\d*",
}
COMMON_MODES = {"0p5": 0.5, "0p05": 0.05, "last": comparator.decision_common_modes()[10]}

MOS_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_(?:n|p)mos)\b(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)u\b")


def instances(netlist, pattern):
    """{name: (kind, w in um, l in um)} of the MOS instances of sar10_comparator whose name matches."""
    found = {}
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "sar10_comparator"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and (match := MOS_LINE.match(line)) and re.fullmatch(pattern, match[1], re.IGNORECASE):
            sizes = dict(SIZE.findall(match[7]))
            if set(sizes) != {"w", "l"}:
                raise SimulationError(f"{match[1]}: no w and l in um")
            found[match[1]] = (match[6].lower()[-4:], float(sizes["w"]), float(sizes["l"]))
    if not found:
        raise SimulationError(f"no comparator device matches {pattern}")
    return found


def shifted(netlist, pattern, kind, amount):
    """The netlist with every matching device shifted: 'vt' (V, raises |Vt|), 'l' or 'w' (um), 'beta' (relative)."""
    names = instances(netlist, pattern)
    lines = []
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "sar10_comparator"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        match = MOS_LINE.match(line) if inside else None
        if not match or match[1] not in names:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        device, width, length = names[name]
        if kind == "vt":
            # a PMOS needs its gate raised and an NMOS lowered for the same threshold step
            step = amount if device == "pmos" else -amount
            lines.append(f"{name} {drain} {name}_gate {source} {bulk} {model}{rest}")
            lines.append(f"V{name[1:]}_shift {name}_gate {gate} dc {step:.6g}")
            continue
        if kind == "l":
            length += amount
        elif kind == "w":
            width += amount
        elif kind == "beta":
            width *= 1 + amount
        else:
            raise ValueError(f"unknown shift {kind}")
        rest = SIZE.sub(lambda size: f"{size[1]}={width if size[1] == 'w' else length:.6g}u", rest)
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model}{rest}")
    return "\n".join(lines) + "\n"


def side_sigmas(netlist, pattern):
    """{shift kind: sigma of one side's average} for the units that match, from the kit's mismatch."""
    units = instances(netlist, pattern)
    kinds = {device for device, _, _ in units.values()}
    if len(kinds) != 1 or len({(w, l) for _, w, l in units.values()}) != 1:
        raise SimulationError(f"{pattern}: units differ")
    device, width, length = next(iter(units.values()))
    count = len(units)
    area = width * length
    return {
        "vt": KIT[device]["vt"] / math.sqrt(area * count),
        "beta": KIT[device]["beta"] / math.sqrt(area * count),
        "l": LENGTH_DRAW_UM / math.sqrt(count),
        "w": WIDTH_DRAW_UM / math.sqrt(count),
    }


SHIFTS = {"vt": THRESHOLD_SHIFT_V, "l": LENGTH_DRAW_UM, "w": WIDTH_DRAW_UM, "beta": BETA_SHIFT}


def change_sigma(referrals, sigmas, low, high):
    """Sigma (V) of the offset change between two common modes from one group, both sides drawing apart.

    referrals[kind][label] is the input-referred offset per unit of shift of one side.
    """
    total = 0.0
    for kind, by_label in referrals.items():
        total += ((by_label[high] - by_label[low]) * sigmas[kind]) ** 2 * 2
    return math.sqrt(total)


def measure(env, netlist_path, groups, kinds, steps):
    vdd = float(env["vdd"])
    if not Path(netlist_path).is_file():
        raise SimulationError(f"{netlist_path}: missing")
    netlist = Path(netlist_path).read_text()
    folder = Path(env["dir"]) / "contributors"
    folder.mkdir(parents=True, exist_ok=True)

    def offsets(text, name):
        path = folder / f"{name}.spice"
        path.write_text(text)
        deck = comparator.testbench(env | {"netlist": str(path)}, f"comparator offset contributors, {name}") + ".end\n"
        session = comparator.Session(deck, folder, name)
        try:
            found = {}
            for label, cm in COMMON_MODES.items():
                def decide(differential, cm=cm):
                    return offset.decide_with_retry(lambda stop_ns: session.command([
                        f"alter vinp dc={cm + differential / 2:.9f}",
                        f"alter vinn dc={cm - differential / 2:.9f}",
                        f"tran 20p {stop_ns}n",
                        f"meas tran level_p find v(outp) at={stop_ns - 0.5}n",
                        f"meas tran level_n find v(outn) at={stop_ns - 0.5}n",
                        "echo decision_levels $&level_p $&level_n",
                        "destroy all",
                    ]), vdd)
                found[label] = offset.bisect_offset(decide, steps=steps)
            return found
        finally:
            session.close()

    nominal = offsets(netlist, "nominal")
    table = {}
    for group in groups:
        pattern = GROUPS[group]
        referrals = {}
        for kind in kinds:
            found = offsets(shifted(netlist, pattern, kind, SHIFTS[kind]), f"{group.replace(' ', '_')}_{kind}")
            referrals[kind] = {label: (found[label] - nominal[label]) / SHIFTS[kind] for label in COMMON_MODES}
        table[group] = (referrals, side_sigmas(netlist, pattern))
    return nominal, table


def report(nominal, table):
    lines = ["nominal offset (mV): " + ", ".join(f"{label} {value * 1e3:+.3f}" for label, value in nominal.items())]
    total_all = total_locked = 0.0
    for group, (referrals, sigmas) in table.items():
        for kind, by_label in referrals.items():
            unit = {"vt": "mV/mV", "l": "mV/nm", "w": "mV/nm", "beta": "mV/%"}[kind]
            scale = {"vt": 1, "l": 1, "w": 1, "beta": 10}[kind]
            lines.append(f"{group:12s} {kind:4s} referral ({unit}) " + " ".join(
                f"{label} {value * scale:+.3f}" for label, value in by_label.items())
                + f"  side sigma {sigmas[kind] * (1e3 if kind in ('vt', 'l', 'w') else 100):.3g}"
                + {"vt": " mV", "l": " nm", "w": " nm", "beta": " %"}[kind])
        change_all = change_sigma(referrals, sigmas, "0p5", "last")
        change_locked = change_sigma(referrals, sigmas, "0p5", "0p05")
        total_all += change_all ** 2
        total_locked += change_locked ** 2
        lines.append(f"{group:12s} change sigma (mV): 0.5 V to 0.05 V {change_locked * 1e3:.3f}, "
                     f"0.5 V to last {change_all * 1e3:.3f}")
    lines.append(f"root sum (mV): 0.5 V to 0.05 V {math.sqrt(total_locked) * 1e3:.3f}, "
                 f"0.5 V to last {math.sqrt(total_all) * 1e3:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="comparator netlist to shift (default: the bench runner's)")
    parser.add_argument("--groups", nargs="*", default=list(GROUPS), choices=list(GROUPS))
    parser.add_argument("--kinds", nargs="*", default=list(SHIFTS), choices=list(SHIFTS))
    parser.add_argument("--steps", type=int, default=16)
    arguments = parser.parse_args(argv)
    try:
        env = environment()
        nominal, table = measure(env, arguments.netlist or env["netlist"], arguments.groups, arguments.kinds,
                                 arguments.steps)
    except SimulationError as error:
        print(f"comparator_contributors: {error}", file=sys.stderr)
        return 1
    print(report(nominal, table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
