#!/usr/bin/env python3
"""Draws the datasheet's curves from one sign-off run's folder into doc/img."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        if match := LINE.match(line):
            found[match[1]] = float(match[2])
    if not found:
        raise SystemExit(f"{path}: no figures")
    return found


def caption(figure, run):
    figure.text(0.01, 0.01, f"Made by doc/plots.py from {run}", fontsize=7, color="0.4")


def transfer(spec, run, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in ("tt", "ss", "ff"):
        log = spec / "adc_dc" / corner / "post.log"
        if not log.is_file():
            continue
        values = figures(log)
        inputs = np.array([values[f"input{n}_v"] for n in range(1, 9)])
        codes = np.array([values[f"code{n}"] for n in range(1, 9)])
        slope, intercept = np.polyfit(inputs, codes, 1)
        axis.plot(inputs, codes - (intercept + slope * inputs), "o-", label=f"{corner} (gain {values['gain']:.4f})")
    axis.axhline(2, color="r", lw=0.8)
    axis.axhline(-2, color="r", lw=0.8)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("error after best fit (LSB)")
    axis.set_title("Eight DC inputs on transistors, schematic")
    axis.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, run)
    figure.savefig(output / "adc_dc_error.png", dpi=100)


def offset(spec, run, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for log in sorted((spec / "comparator_offset").glob("tt_sample_*/command.log")):
        values = figures(log)
        modes = [values[f"decision_cm_{k}_v"] for k in range(1, 11)]
        offsets = [values[f"offset_cm_{k}_mv"] for k in range(1, 11)]
        shift = offsets[0]
        axis.plot(modes, [value - shift for value in offsets], "o-", ms=3)
    axis.axvline(0.05, color="0.5", lw=0.8, ls="--")
    axis.set_xlabel("decision common mode (V)")
    axis.set_ylabel("offset change from decision 1 (mV)")
    axis.set_title("Comparator offset over the ten decisions, tt, 8 mismatch samples")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, run)
    figure.savefig(output / "comparator_offset_cm.png", dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a sign-off output folder, such as build/signoff/sar10")
    parser.add_argument("--run", required=True, help="words naming the run, printed under each plot")
    parser.add_argument("--output", type=Path, default=Path(__file__).parent / "img")
    arguments = parser.parse_args()
    arguments.output.mkdir(parents=True, exist_ok=True)
    transfer(arguments.folder / "spec", arguments.run, arguments.output)
    offset(arguments.folder / "spec", arguments.run, arguments.output)


if __name__ == "__main__":
    main()
