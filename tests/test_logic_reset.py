import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "sar10_logic_reset_tb.sv"
RTL = ROOT / "rtl" / "sar10_logic.sv"
WORK = ROOT / "build" / "logic" / "tests"
COUNT = re.compile(r"^reset_unknown_outputs = (\d+)$", re.MULTILINE)

RESET_BRANCH_LINES = {
    "valid": "            valid <= 1'b0;\n",
    "clkc_en": "            clkc_en <= 1'b0;\n",
}


def simulate(name, bench, rtl):
    """Compiles and runs the reset testbench on the given sources, and returns the exit code and output."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(folder / "reset_tb.vvp"),
                               str(bench), str(rtl)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "reset_tb.vvp")], capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def count(output):
    found = COUNT.findall(output)
    assert len(found) == 1, output
    return int(found[0])


def slipped_copy(name, line):
    """A copy of the RTL in build/ with one line taken out of the reset branch."""
    text = RTL.read_text()
    position = text.index(line)
    assert text.rfind("if (!rst_n) begin", 0, position) > text.rfind("end else begin", 0, position), \
        f"{line.strip()} is not in a reset branch"
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sar10_logic.sv").write_text(text[:position] + text[position + len(line):])
    return folder / "sar10_logic.sv"


def test_clean_rtl_has_no_unknown_output():
    code, output = simulate("clean", BENCH, RTL)
    assert code == 0, output
    assert count(output) == 0
    assert output.count("conversions after the last release") == 4


def test_make_target_prints_the_count():
    run = subprocess.run(["make", "-s", "logic-reset"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert count(run.stdout) == 0


@pytest.mark.parametrize("register", ["valid", "clkc_en"])
def test_register_left_out_of_reset_is_counted(register):
    rtl = slipped_copy(f"slip_{register}", RESET_BRANCH_LINES[register])
    code, output = simulate(f"slip_{register}", BENCH, rtl)
    assert code == 0, output
    assert count(output) > 0


def test_bench_that_ends_early_fails():
    folder = WORK / "short"
    folder.mkdir(parents=True, exist_ok=True)
    text = BENCH.read_text()
    assert "Edges    = 130;" in text
    (folder / "reset_tb.sv").write_text(text.replace("Edges    = 130;", "Edges    = 20;"))
    code, output = simulate("short", folder / "reset_tb.sv", RTL)
    assert code != 0
    assert COUNT.search(output) is None
