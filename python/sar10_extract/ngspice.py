"""Batch ngspice runs and strict reading of what they print."""

import math
import os
import re
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    """A run that failed, or output that can't be read. Never a result."""


ERROR_LINE = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such vector|unable to open|could not find|too (few|many) parameters|undefined parameter",
    re.IGNORECASE | re.MULTILINE,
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
    """The whole first line of ngspice output that makes a run worthless, or an empty string."""
    found = ERROR_LINE.search(text)
    if not found:
        return ""
    return text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()


def values(text, names):
    """{name: [numbers]} of the lines 'name = number'. A name never printed, or printed as no finite number, raises."""
    wanted = {name.lower(): [] for name in names}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match[1].lower() in wanted:
            word = match[2].rstrip(",")
            number = float(word) if NUMBER.fullmatch(word) else math.nan
            if not math.isfinite(number):
                raise SimulationError(f"{match[1]} = {match[2]}: not a finite number")
            wanted[match[1].lower()].append(number)
    if missing := [name for name, found in wanted.items() if not found]:
        raise SimulationError("never printed: " + ", ".join(missing))
    return wanted


def read_columns(path, count):
    """The rows of a wrdata file as lists of floats, each exactly `count` wide."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count or not all(NUMBER.fullmatch(word) for word in words):
            raise SimulationError(f"{path}:{number}: expected {count} numbers, read {line.strip()!r}")
        rows.append([float(word) for word in words])
    if not rows:
        raise SimulationError(f"{path}: empty")
    return rows
