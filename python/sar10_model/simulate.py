"""Runs of the converter model's record testbench, one record a run."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

from sar10_extract.ngspice import SimulationError
from sar10_model.record import (RAMP_CONVERSIONS, SINE_CONVERSIONS, linearity_figures, read_record,
                                sine_figures)

ROOT = Path(__file__).resolve().parents[2]
BINARY = ROOT / "build" / "model" / "sar10_model_tb"
TIMEOUT_S = 120  # a guard against a hung run, far above the few seconds of a ramp


def run_record(parameters, mode, folder, seed=1, noise=True, inputs=None, binary=BINARY, timeout_s=TIMEOUT_S):
    """Run one record and return the path of its code file. A missing binary, a non-zero exit or a time-out
    raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"model_{mode}.txt"
    out.unlink(missing_ok=True)
    command = [str(binary), f"+parameters={Path(parameters).resolve()}", f"+mode={mode}", f"+seed={int(seed)}",
               f"+noise={int(bool(noise))}", f"+out={out.resolve()}"]
    if inputs is not None:
        command.append(f"+inputs={Path(inputs).resolve()}")
    if not Path(binary).is_file():
        raise SimulationError(f"{binary} missing, run make first")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"model {mode} record: no result after {timeout_s} s") from None
    (folder / f"model_{mode}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        detail = (done.stdout + done.stderr).strip().splitlines()
        raise SimulationError(f"model {mode} record: exit code {done.returncode}: {detail[0] if detail else ''}")
    return out


def model_figures(parameters, folder, seed=1, noise=True, binary=BINARY):
    """sndr_db and sfdr_db of the sine record and dnl_lsb and inl_lsb of the ramp, with the seconds of each run."""
    figures = {}
    began = time.monotonic()
    sine = run_record(parameters, "sine", folder, seed, noise, binary=binary)
    figures["sine_s"] = time.monotonic() - began
    figures |= sine_figures(read_record(sine, "sine", SINE_CONVERSIONS))

    began = time.monotonic()
    ramp = run_record(parameters, "ramp", folder, seed, noise, binary=binary)
    figures["ramp_s"] = time.monotonic() - began
    figures |= linearity_figures(read_record(ramp, "ramp", RAMP_CONVERSIONS))
    return figures


def dc_codes(parameters, inputs, folder, seed=1, noise=False, binary=BINARY):
    """One code for each differential input (V), converted one after another from reset release."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs = [float(value) for value in inputs]
    if not inputs:
        raise SimulationError("no DC input to convert")
    listing = folder / "model_dc_inputs.txt"
    listing.write_text("".join(f"{value:.9e}\n" for value in inputs))
    record = run_record(parameters, "dc", folder, seed, noise, inputs=listing, binary=binary)
    return [int(code) for code in read_record(record, "dc", len(inputs))]


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m sar10_model.simulate")
    parser.add_argument("parameters", help="model parameter file")
    parser.add_argument("folder", help="run folder for the records")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--noise", type=int, choices=(0, 1), default=1)
    options = parser.parse_args(arguments)
    try:
        figures = model_figures(options.parameters, options.folder, options.seed, bool(options.noise))
    except SimulationError as error:
        print(f"simulate: {error}", file=sys.stderr)
        return 1
    for name in ("sndr_db", "sfdr_db", "dnl_lsb", "inl_lsb"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"sine record {figures['sine_s']:.2f} s, ramp record {figures['ramp_s']:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
