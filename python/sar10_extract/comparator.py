"""Testbench text and a live ngspice session shared by the comparator measurements."""

import os
import queue
import re
import subprocess
import threading
from pathlib import Path

from sar10_extract.ngspice import SimulationError, first_error, number

TOP_PLATE_PARASITIC = 0.02
SOURCE_OHMS = 100
CLOCK_EDGE_NS = 1.0


def decision_common_modes(parasitic=TOP_PLATE_PARASITIC):
    """{k: common mode in V} of decisions 1 to 10 under monotonic switching."""
    return {k: 0.5 - 0.5 * (1 - 2.0 ** -(k - 1)) / (1 + parasitic) for k in range(1, 11)}


def standard_cells():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    return path


def probe_netlist(text):
    """A copy of the netlist whose comparator also brings dp and dn out, as sar10_comparator_probe.

    Top-level elements cannot reach a node inside a subcircuit, so the noise point biases the
    integration nodes through these two extra ports. The devices are untouched.
    """
    lines = []
    found = 0
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "sar10_comparator"]:
            found += 1
            line = " ".join([".subckt", "sar10_comparator_probe"] + words[2:] + ["dp", "dn"])
        lines.append(line)
    if found != 1:
        raise SimulationError(f"expected one sar10_comparator subcircuit, read {found}")
    return "\n".join(lines) + "\n"


def testbench(env, title, clock_high=False, probe=False):
    """Comparator with its SR latch and output buffer, clocked through a kit buffer, inputs through resistors.

    With clock_high the clock source is held at vdd so the comparator sits in evaluation for .op and .noise.
    With probe the comparator is the copy from probe_netlist(), with dp and dn on nodes of the same name.
    """
    clock = "dc {vdd}" if clock_high else f"pulse(0 {{vdd}} {CLOCK_EDGE_NS}n 200p 200p 30n 60n)"
    comparator = "xdut vdda vss clkc inp inn outp outn dp dn sar10_comparator_probe" if probe else \
        "xdut vdda vss clkc inp inn outp outn sar10_comparator"
    return f"""* {title}
.include {env['header']}
.include {env['netlist']}
.include {standard_cells()}

* SUPPLIES
vdda vdda 0 {{vdd}}
vss vss 0 0

* CLOCK
vclk clkin 0 {clock}
xclkbuf clkc clkin vdda vss sg13g2_buf_4
cclk clkc vss 5f

* INPUTS
vinp sourcep 0 dc 0.5 ac 1
vinn sourcen 0 dc 0.5
rinp sourcep inp {SOURCE_OHMS}
rinn sourcen inn {SOURCE_OHMS}

* COMPARATOR AND LOAD
{comparator}
xlatch vdda vss outp outn q qb sar10_srlatch
xqbuf cmp q vdda vss sg13g2_buf_1
"""


class Session:
    """One ngspice process fed commands through a pipe, so the circuit (and its mismatch draw) is parsed once."""

    MARK = "end_of_command_block"

    def __init__(self, deck, folder, name, timeout_s=120):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.path = self.folder / f"{name}.sp"
        self.path.write_text(deck)
        self.log = (self.folder / f"{name}.log").open("w")
        self.timeout_s = timeout_s
        self.count = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.folder, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH") from None
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.command(["set num_threads=1"])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, commands):
        """Run commands and return what they printed. An error line, an exit or a time-out raises."""
        self.count += 1
        mark = f"{self.MARK}_{self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"{self.path}: ngspice exited") from None
        text = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout_s)
            except queue.Empty:
                self.close()
                raise SimulationError(f"{self.path}: no answer after {self.timeout_s} s") from None
            if line is None:
                self.log.write("".join(text))
                raise SimulationError(f"{self.path}: ngspice exited")
            if line.strip() == mark:
                break
            text.append(line)
        text = "".join(text)
        self.log.write(text)
        self.log.flush()
        if line := first_error(text):
            self.close()
            raise SimulationError(f"{self.path}: {line}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=10)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


class Undecided(SimulationError):
    """Both output levels were read, but neither output had won by the time they were taken."""


# Both levels and the line end must be printed, so that a reply cut inside its last number is refused.
DECISION = re.compile(r"^decision_levels[ \t]+(\S+)[ \t]+(\S+)[ \t]*\r?\n", re.MULTILINE)


def read_decision(text, vdd):
    """True when outp won. Both levels must be printed, and they must be a clean decision."""
    found = DECISION.findall(text)
    if len(found) != 1:
        raise SimulationError(f"expected one decision_levels line, read {len(found)}")
    high, low = (number(word, "decision_levels") for word in found[0])
    if abs(high - low) < vdd / 2:
        raise Undecided(f"no decision: outp {high:.3f} V, outn {low:.3f} V")
    return high > low
