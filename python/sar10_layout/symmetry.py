"""Balance of the extracted comparator: dn against dp, outn against outp, and clock coupling."""

import argparse
import re
import sys

PAIRS = [("dn", "dp"), ("outn", "outp")]
CLOCKS = ["clkb", "clkc"]
TOLERANCE = 0.01         # largest difference within a pair, as a fraction of the larger
CLOCK_BOUND_FF = 0.1     # largest coupling of one clock net to one integration node

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnuma]?)[a-zA-Z]*$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    number, unit = match.groups()
    scale = 1e6 if unit == "meg" else UNITS[unit]
    return float(number) * scale


def read_capacitors(path):
    """Wiring capacitors of a flat extracted netlist as {(net, net): farad}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error

    capacitors = {}
    ended = False
    started = False
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        word = text.split()[0].lower()
        if word == ".subckt":
            started = True
        elif word == ".ends":
            ended = True
        elif word.startswith("c"):
            fields = text.split()
            if len(fields) < 4:
                raise NetlistError(f"{path}:{number}: capacitor line cut short: {text}")
            first, second = sorted(fields[1:3])
            try:
                farad = value(fields[3])
            except NetlistError as error:
                raise NetlistError(f"{path}:{number}: {error}") from error
            if farad < 0:
                raise NetlistError(f"{path}:{number}: negative capacitance: {text}")
            capacitors[(first, second)] = capacitors.get((first, second), 0.0) + farad
    if not started or not ended:
        raise NetlistError(f"{path}: no complete .subckt")
    if not capacitors:
        raise NetlistError(f"{path}: no wiring capacitors")
    return capacitors


def totals(capacitors):
    total = {}
    for (first, second), farad in capacitors.items():
        total[first] = total.get(first, 0.0) + farad
        total[second] = total.get(second, 0.0) + farad
    return total


def check(capacitors, tolerance=TOLERANCE, clock_bound_ff=CLOCK_BOUND_FF):
    """Findings as (passed, message) in femtofarad."""
    total = totals(capacitors)
    findings = []
    for left, right in PAIRS:
        for net in (left, right):
            if net not in total:
                raise NetlistError(f"net {net} has no wiring capacitance")
        a, b = total[left] * 1e15, total[right] * 1e15
        spread = abs(a - b) / max(a, b)
        findings.append((spread <= tolerance,
                         f"{left} {a:.3f} fF, {right} {b:.3f} fF, differ by {100 * spread:.2f} % "
                         f"(limit {100 * tolerance:g} %)"))
    for clock in CLOCKS:
        if clock not in total:
            raise NetlistError(f"net {clock} has no wiring capacitance")
        for node in ("dn", "dp"):
            coupling = capacitors.get(tuple(sorted((clock, node))), 0.0) * 1e15
            findings.append((coupling <= clock_bound_ff,
                             f"{clock} to {node} {coupling:.3f} fF (limit {clock_bound_ff:g} fF)"))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extracted netlist of sar10_comparator")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    parser.add_argument("--clock-bound", type=float, default=CLOCK_BOUND_FF, help="fF")
    arguments = parser.parse_args(argv)
    try:
        findings = check(read_capacitors(arguments.netlist), arguments.tolerance, arguments.clock_bound)
    except NetlistError as error:
        print(f"symmetry ERROR: {error}")
        return 2
    for passed, message in findings:
        print(f"symmetry {'pass' if passed else 'FAIL'}: {message}")
    return 0 if all(passed for passed, _ in findings) else 1


if __name__ == "__main__":
    sys.exit(main())
