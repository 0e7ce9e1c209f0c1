"""The parameter file that carries the block runs to the real-number model."""

import math
import re
from pathlib import Path

BITS = 9
DECISIONS = 10
LEAK_VTOP = 5
LEAK_VIN = 3
KICK_POINTS = 5
KICK_DECISIONS = (2, 3, 4, 7, 10)
SIDES = ("p", "n")

NAME = re.compile(r"[a-z0-9_]+")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class ParameterError(ValueError):
    """A parameter file, or a set of values, that breaks the format."""


def switched_bits(decision):
    """Bits already switched, on one side or the other, when decision 1 to 10 is taken, highest first."""
    return list(range(BITS - 1, DECISIONS - decision - 1, -1))


def names():
    """Every required name, in the order the writer puts them."""
    found = ["vref", "temperature", "ctop_p", "ctop_n"]
    found += [f"step_{side}_{bit}" for side in SIDES for bit in range(BITS)]
    for side in SIDES:
        found += [f"sample_{side}_c{power}" for power in range(4)]
        found += [f"sample_{side}_s{power}" for power in range(3)]
    for kind in ("cm", "offset", "noise"):
        found += [f"{kind}_{k}" for k in range(1, DECISIONS + 1)]
    found += ["decision_t0", "decision_tau"]
    found += [f"leak_vtop_{i}" for i in range(LEAK_VTOP)]
    found += [f"leak_vin_{j}" for j in range(LEAK_VIN)]
    found += [f"leak_{side}_{i}_{j}" for side in SIDES for i in range(LEAK_VTOP) for j in range(LEAK_VIN)]
    found += [f"kick_v_{i}" for i in range(KICK_POINTS)]
    found += [f"kick_{i}_{j}" for i in range(KICK_POINTS) for j in range(KICK_POINTS)]
    found += [f"kick_bit_{bit}_at_{k}" for k in KICK_DECISIONS for bit in switched_bits(k)]
    found += [f"lift_bit_{bit}_at_{k}" for k in KICK_DECISIONS for bit in switched_bits(k)]
    found += [f"kick_n_bit_{bit}_at_{k}" for k in KICK_DECISIONS for bit in switched_bits(k)]
    found += [f"lift_n_bit_{bit}_at_{k}" for k in KICK_DECISIONS for bit in switched_bits(k)]
    found += [f"lift_at_{k}" for k in KICK_DECISIONS]
    return found


NAMES = tuple(names())


def check(values):
    """Raise unless values holds exactly the required names, each a finite number, with rising grids."""
    missing = [name for name in NAMES if name not in values]
    unknown = [name for name in values if name not in NAMES]
    if missing:
        raise ParameterError("missing: " + ", ".join(missing))
    if unknown:
        raise ParameterError("unknown: " + ", ".join(sorted(unknown)))
    for name in NAMES:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} = {value!r}: not a finite number")
    for grid, count in (("leak_vtop", LEAK_VTOP), ("leak_vin", LEAK_VIN), ("kick_v", KICK_POINTS)):
        points = [values[f"{grid}_{i}"] for i in range(count)]
        if any(later <= earlier for earlier, later in zip(points, points[1:])):
            raise ParameterError(f"{grid} does not rise: {points}")
    for name in ("ctop_p", "ctop_n", "temperature", "vref", "decision_t0", "decision_tau"):
        if not values[name] > 0:
            raise ParameterError(f"{name} = {values[name]!r}: must be positive")


def write(path, values):
    check(values)
    text = "".join(f"{name} {float(values[name]):.9e}\n" for name in NAMES)
    Path(path).write_text(text, encoding="ascii")


def read(path):
    """{name: value} of a parameter file. Any entry out of the format raises ParameterError."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: missing")
    data = path.read_bytes()
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError:
        raise ParameterError(f"{path}: not ASCII") from None
    if not text:
        raise ParameterError(f"{path}: empty")
    # Every line ends with a newline, so a file without one was cut inside its last entry.
    if not text.endswith("\n"):
        raise ParameterError(f"{path}: cut inside its last line")
    values = {}
    for number, line in enumerate(text[:-1].split("\n"), 1):
        words = line.split(" ")
        if len(words) != 2 or not NAME.fullmatch(words[0]) or not NUMBER.fullmatch(words[1]):
            raise ParameterError(f"{path}:{number}: expected 'name value', read {line!r}")
        name, word = words
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        value = float(word)
        if not math.isfinite(value):
            raise ParameterError(f"{path}:{number}: {name} = {word} is not finite")
        values[name] = value
    try:
        check(values)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
    return values
