"""Batch ngspice runs and strict reading of what they print."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path


class SimulationError(RuntimeError):
    """A run that failed, or output that can't be read. Never a result."""


ERROR_LINE = re.compile(
    r"^[ \t]*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such vector|unable to open|could not find|too (few|many) parameters|undefined parameter|"
    r"\bfailed!\s*$|is not available or has zero length|no such command available",
    re.IGNORECASE,
)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def environment():
    """The corner as the bench runner hands it over; every entry is required."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by the bench runner: " + ", ".join(missing) + " unset")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names} | {
        "seed": os.environ.get("SIGNOFF_SEED", ""), "vref": os.environ.get("SIGNOFF_VREF", "1.0")}


def post_environment(program):
    """(run folder, vdd) that the bench runner sets for a script reading a deck's output.

    A missing or garbled variable is printed under the program's name, and the answer is None.
    """
    try:
        return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print(f"{program}: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return None


def run(deck, folder, name, timeout_s=900):
    """Run one deck in batch mode and return its log. Any error line or a non-zero exit raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: no result after {timeout_s} s") from None
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{path}: ngspice exit code {done.returncode}")
    if line := first_error(text):
        raise SimulationError(f"{path}: {line}")
    return text


def first_error(text):
    """The first line of ngspice output that makes a run worthless, stripped, or an empty string."""
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return ""


def number(word, name="value"):
    """A finite float from one printed word. nan, inf, a unit suffix or a cut exponent raise."""
    word = word.rstrip(",")
    if not NUMBER.fullmatch(word):
        raise SimulationError(f"{name} = {word}: not a number")
    value = float(word)
    if not math.isfinite(value):
        raise SimulationError(f"{name} = {word}: not a finite number")
    return value


def values(text, names):
    """{name: [numbers]} of the whole lines 'name = number'.

    A name never printed, printed as no finite number, printed twice with two values or printed without its
    line end raises, so a list holds one value or repeats of it.
    """
    wanted = {name.lower(): [] for name in names}
    lines = text.split("\n")
    for index, line in enumerate(lines):
        match = VALUE_LINE.match(line)
        if match and match[1].lower() in wanted:
            # A reply cut inside its last number can leave a prefix that still reads (1.41e-0), so a figure
            # counts only when its line end was printed too.
            if index == len(lines) - 1:
                raise SimulationError(f"{match[1]} = {match[2]}: cut before the end of its line")
            found = wanted[match[1].lower()]
            found.append(number(match[2], match[1]))
            if found[-1] != found[0]:
                raise SimulationError(f"{match[1]} printed twice, as {found[0]:g} and {found[-1]:g}")
    if missing := [name for name, found in wanted.items() if not found]:
        raise SimulationError("never printed: " + ", ".join(missing))
    return wanted


def read_columns(path, count):
    """The rows of a wrdata file as lists of floats, each exactly `count` wide."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise SimulationError(f"{path}: empty")
    # wrdata ends every row with a newline, so a file without one was cut inside its last row.
    if not text.endswith("\n"):
        raise SimulationError(f"{path}: cut inside its last row")
    rows = []
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count or not all(NUMBER.fullmatch(word) for word in words):
            raise SimulationError(f"{path}:{line_number}: expected {count} numbers, read {line.strip()!r}")
        rows.append([number(word, f"{path.name}:{line_number}") for word in words])
    return rows
