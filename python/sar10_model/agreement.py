"""Model with its noise off against the whole converter on transistors, on the same eight DC inputs."""

import re
import sys
from pathlib import Path

from sar10_extract import adc_dc
from sar10_extract.comparator import standard_cells
from sar10_extract.ngspice import SimulationError, environment, run
from sar10_model import blocks, parameters, simulate

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "adc_dc.sp"
TRANSISTOR_TIMEOUT_S = 2400
# The converter deck runs at reltol 1e-3, which its DC rows' 2 LSB allow. Codes compared one for one need the
# configuration's 1e-4, because at tt the input of +0.66 V reads 852 at 1e-3 and 853 at 1e-4.
CONVERTER_OPTION = ".option xtrtol=7 reltol=1e-3"
AGREEMENT_OPTION = ".option xtrtol=7"


def transistor_deck(env):
    """The adc_dc deck with this run's models and cells included and its paths made absolute.

    The logic's subcircuit names its d_cosim library under $ROOT, which only signoff's own decks expand, so a copy
    with the path written out goes into the run folder.
    """
    folder = Path(env["dir"]) / "transistors"
    folder.mkdir(parents=True, exist_ok=True)
    logic = folder / "sar10_logic.spice"
    logic.write_text((ROOT / "spice" / "sar10_logic.spice").read_text().replace("$ROOT", str(ROOT)))
    title, *lines = DECK.read_text().splitlines()
    body = "\n".join(lines)
    body = body.replace(".include ../spice/sar10_logic.spice", f".include {logic}")
    body = body.replace(".include ../spice/", f".include {ROOT}/spice/")
    if body.count(CONVERTER_OPTION) != 1:
        raise SimulationError(f"{DECK}: expected one '{CONVERTER_OPTION}'")
    body = body.replace(CONVERTER_OPTION, AGREEMENT_OPTION)
    if re.search(r"^\.include\s+\.\./", body, re.MULTILINE):
        raise SimulationError(f"{DECK}: an include is still relative")
    return "\n".join([title, f".include {env['header']}", f".include {env['netlist']}",
                      f".include {standard_cells()}", body]) + "\n"


def transistor_codes(env):
    """(differential input, code) of the eight conversions on transistors."""
    folder = Path(env["dir"]) / "transistors"
    (folder / adc_dc.WAVES).unlink(missing_ok=True)
    run(transistor_deck(env), folder, "adc_dc", timeout_s=TRANSISTOR_TIMEOUT_S)
    found, _ = adc_dc.conversions(adc_dc.load(folder / adc_dc.WAVES))
    return found


def largest_difference(transistor, model):
    if len(transistor) != len(model) or not transistor:
        raise SimulationError(f"{len(transistor)} transistor codes against {len(model)} model codes")
    return max(abs(a - b) for a, b in zip(transistor, model))


def main():
    try:
        env = environment()
        folder = Path(env["dir"])
        found = transistor_codes(env)
        inputs = [differential for differential, _ in found]
        values = blocks.measure(env, noise=False)
        path = folder / "model.params"
        parameters.write(path, values)
        codes = simulate.dc_codes(path, inputs, folder / "records", noise=False)
        difference = largest_difference([code for _, code in found], codes)
    except (SimulationError, parameters.ParameterError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1
    for number, ((differential, transistor), model) in enumerate(zip(found, codes), 1):
        print(f"input{number}_v = {differential:.6f}")
        print(f"transistor_code{number} = {transistor}")
        print(f"model_code{number} = {model}")
    print(f"max_code_diff_lsb = {difference}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
