import shutil
import subprocess
from pathlib import Path

import pytest

from sar10_extract.ngspice import SimulationError, values

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "sar10_logic_tb.sv"
MODEL = ROOT / "model" / "sar10_model.sv"
LOGIC = ROOT / "rtl" / "sar10_logic.sv"
IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"

# Slips a designer could make in the logic, each as (text, replacement)
SLIPS = {
    "bit_index_off_by_one": [("assign bit_index = 4'd13 - next_cycle;", "assign bit_index = 4'd12 - next_cycle;")],
    "valid_one_cycle_early": [
        ("                code  <= {dp, cmp};\n                valid <= 1'b1;\n            end\n",
         "                code  <= {dp, cmp};\n            end\n"
         "            if (next_cycle == CodeUpdate - 4'd1)\n                valid <= 1'b1;\n")],
    "missed_dn": [("                else\n                    dn[bit_index] <= 1'b1;",
                   "                else if (bit_index != 4'd3)\n                    dn[bit_index] <= 1'b1;")],
    "code_in_wrong_order": [("code  <= {dp, cmp};", "code  <= {cmp, dp};")],
    "comparator_sense_inverted": [("                if (cmp)\n", "                if (!cmp)\n")],
    "sample_one_cycle_short": [("sample  <= (next_cycle <= TrackEnd);", "sample  <= (next_cycle < TrackEnd);")],
    "dn_not_released": [("                dp <= '0;\n                dn <= '0;\n            end\n        end",
                         "                dp <= '0;\n            end\n        end")],
    "valid_not_reset": [("            code  <= '0;\n            valid <= 1'b0;\n", "            code  <= '0;\n")],
    "register_reset_synchronous": [("    // SAR REGISTER\n    // dp holds decisions 1 to 9 as they arrive, so it also carries the upper nine bits of the code.\n"
                                    "    always_ff @(posedge clk or negedge rst_n) begin",
                                    "    // SAR REGISTER\n    always_ff @(posedge clk) begin")],
    "first_conversion_discarded": [
        ("    logic [3:0] bit_index;\n", "    logic [3:0] bit_index;\n    logic       armed;\n"),
        ("            valid <= 1'b0;\n", "            valid <= 1'b0;\n            armed <= 1'b0;\n"),
        ("                valid <= 1'b1;\n", "                valid <= armed;\n                armed <= 1'b1;\n")],
}


def run_bench(folder, logic_text, parameters=IDEAL):
    """bench_failures of the bench built around `logic_text`. A failed build or run raises."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    logic = folder / "sar10_logic.sv"
    logic.write_text(logic_text)
    binary = folder / "sar10_logic_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(BENCH), str(MODEL), str(logic)],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise SimulationError(f"iverilog: {build.stdout}{build.stderr}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameters}"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"vvp exit code {done.returncode}")
    return values(done.stdout, ["bench_failures"])["bench_failures"][0]


def test_logic_as_written_passes(tmp_path):
    assert run_bench(tmp_path, LOGIC.read_text()) == 0


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_each_slip_fails_the_bench(tmp_path, slip):
    text = LOGIC.read_text()
    for old, new in SLIPS[slip]:
        assert text.count(old) == 1, f"{slip}: the logic no longer contains the text to change"
        text = text.replace(old, new)
    assert run_bench(tmp_path, text) > 0


def test_bench_without_parameters_cannot_run(tmp_path):
    with pytest.raises(SimulationError):
        run_bench(tmp_path, LOGIC.read_text(), parameters=tmp_path / "none.params")
