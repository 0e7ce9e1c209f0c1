#!/usr/bin/env python3
"""Draws the datasheet's curves from one sign-off run's folder into doc/img."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sar10_model.record import RAMP_CONVERSIONS, SINE_CONVERSIONS, SINE_CYCLES, code_density, read_record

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


def worst_model_run(spec, corner):
    """The model run of that corner with the lowest SNDR, and its figures."""
    runs = []
    for log in sorted((spec / "model").glob(f"{corner}_sample_*/command.log")):
        values = figures(log)
        runs.append((values["sndr_db"], log.parent, values))
    if not runs:
        raise SystemExit(f"{spec / 'model'}: no {corner} runs")
    _, folder, values = min(runs, key=lambda run: run[0])
    return folder, values


def model_spectrum(spec, run, output, corner="tt"):
    folder, values = worst_model_run(spec, corner)
    codes = read_record(folder / "records" / "model_sine.txt", "sine", SINE_CONVERSIONS).astype(float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(np.maximum(power, 1e-30) / power[SINE_CYCLES])
    frequency_khz = np.arange(power.size) * 1e3 / SINE_CONVERSIONS
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(frequency_khz[1:], power_db[1:], lw=0.6)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power relative to the signal (dB)")
    axis.set_title(f"Model spectrum, {corner} {folder.name.split('_', 1)[1].replace('_', ' ')}, "
                   f"SNDR {values['sndr_db']:.1f} dB, SFDR {values['sfdr_db']:.1f} dB", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, run)
    figure.savefig(output / "model_spectrum.png", dpi=100)


def model_linearity(spec, run, output, corner="tt"):
    folder, values = worst_model_run(spec, corner)
    dnl, inl = code_density(read_record(folder / "records" / "model_ramp.txt", "ramp", RAMP_CONVERSIONS))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    top.plot(np.arange(1, 1023), dnl, lw=0.5)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(np.arange(1, 1024), inl, lw=0.5)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Model code density, {corner} {folder.name.split('_', 1)[1].replace('_', ' ')}, "
                  f"DNL {values['dnl_lsb']:.2f} LSB, INL {values['inl_lsb']:.2f} LSB", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, run)
    figure.savefig(output / "model_linearity.png", dpi=100)


def budget_table(spec):
    """Markdown rows of the error budget of each corner's lowest-SNDR model run beside that run's SNDR."""
    sources = [("quantisation", "Quantisation"), ("ktc", "kT/C, both sides"), ("noise", "Comparator noise, worst decision"),
               ("offset", "Offset change over the ten decisions"), ("mismatch", "Capacitor mismatch, measured steps")]
    runs = {corner: worst_model_run(spec, corner) for corner in ("tt", "ss", "ff")}
    rows = ["| Source (mV rms) | " + " | ".join(f"{corner}, {folder.name.split('_', 1)[1].replace('_', ' ')}"
                                                 for corner, (folder, _) in runs.items()) + " |",
            "|---|---|---|---|"]
    for key, label in sources:
        rows.append(f"| {label} | " + " | ".join(f"{values[f'budget_{key}_mv']:.3f}" for _, values in runs.values()) + " |")
    rows.append("| Sum, as SNDR (dB) | " + " | ".join(f"{values['budget_sndr_db']:.1f}" for _, values in runs.values()) + " |")
    rows.append("| Model SNDR (dB) | " + " | ".join(f"{values['sndr_db']:.1f}" for _, values in runs.values()) + " |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a sign-off output folder, such as build/signoff/sar10")
    parser.add_argument("--run", required=True, help="words naming the run, printed under each plot")
    parser.add_argument("--output", type=Path, default=Path(__file__).parent / "img")
    arguments = parser.parse_args()
    arguments.output.mkdir(parents=True, exist_ok=True)
    transfer(arguments.folder / "spec", arguments.run, arguments.output)
    offset(arguments.folder / "spec", arguments.run, arguments.output)
    model_spectrum(arguments.folder / "spec", arguments.run, arguments.output)
    model_linearity(arguments.folder / "spec", arguments.run, arguments.output)
    print(budget_table(arguments.folder / "spec"))


if __name__ == "__main__":
    main()
