"""Codes, best-fit error and analog current of the whole-converter DC bench."""

import sys

import numpy as np

from .ngspice import SimulationError, post_environment, read_columns

WAVES = "adc_dc_waves.txt"
CONVERSIONS = 8
BITS = 10
FULL_SCALE = 2.0  # volts peak-to-peak differential
COLUMNS = ["time", "sample", "valid", *(f"code{bit}" for bit in range(BITS - 1, -1, -1)),
           "i_vdda", "i_vref", "vinp", "vinn", "clkc", "vddd"]
READ_DELAY = 10e-9  # after the next track phase starts, code and valid are stable
INPUT_GUARD = 20e-9
CYCLES = 16
DECIDED_CYCLE = 14  # decision 10 is registered at the start of this cycle
IDLE_WINDOW = 150e-9
IDLE_GUARD = 30e-9  # the idle window ends this long before the first track phase, inside reset


def load(path):
    rows = np.array(read_columns(path, len(COLUMNS)))
    waves = dict(zip(COLUMNS, rows.T))
    if np.any(np.diff(waves["time"]) <= 0):
        raise SimulationError(f"{path}: time does not rise")
    return waves


def rising_edges(time, wave, threshold):
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_level(time, wave, at, vdd, name):
    value = float(np.interp(at, time, wave))
    if 0.2 * vdd < value < 0.8 * vdd:
        raise SimulationError(f"{name} is {value:.3f} V at {at * 1e9:.1f} ns, not a logic level")
    return int(value > 0.5 * vdd)


def average(time, wave, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def logic_supply(waves):
    """vddd of the run, which sets the levels of sample, valid and the code; it may differ from vdda."""
    level = float(np.median(waves["vddd"]))
    if not 0.5 < level < 2.0:
        raise SimulationError(f"vddd reads {level:.3f} V")
    return level


def conversions(waves, count=CONVERSIONS):
    """(differential input, code) of each conversion, and the start of every track phase from the first to the one
    after the last conversion."""
    vdd = logic_supply(waves)
    time = waves["time"]
    starts = rising_edges(time, waves["sample"], vdd / 2)
    if len(starts) < count + 1:
        raise SimulationError(f"{len(starts)} track phases found, {count + 1} needed for {count} conversions")
    starts = starts[:count + 1]
    found = []
    for number, (start, stop) in enumerate(zip(starts[:-1], starts[1:]), 1):
        decided = start + (stop - start) * DECIDED_CYCLE / CYCLES
        window = (time > start - INPUT_GUARD) & (time < decided)
        differential = waves["vinp"][window] - waves["vinn"][window]
        if differential.size == 0 or np.ptp(differential) > 1e-6:
            raise SimulationError(f"conversion {number}: the input moved while it was sampled or converted")
        read = stop + READ_DELAY
        if not logic_level(time, waves["valid"], read, vdd, "valid"):
            raise SimulationError(f"conversion {number}: valid is low when its code is read")
        code = sum(logic_level(time, waves[f"code{bit}"], read, vdd, f"code{bit}") << bit for bit in range(BITS))
        found.append((float(np.mean(differential)), code))
    return found, starts


def best_fit(inputs, codes):
    """Gain against the ideal slope, offset at zero input, and the worst residual, all in LSB."""
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, float)
    slope, intercept = np.polyfit(inputs, codes, 1)
    if slope <= 0:
        raise SimulationError("the codes do not rise with the input")
    residual = codes - (intercept + slope * inputs)
    ideal = 2 ** BITS / FULL_SCALE
    return {"gain": slope / ideal, "offset_lsb": intercept - 2 ** (BITS - 1), "max_error_lsb": float(np.max(np.abs(residual)))}


def supply_currents(waves, start, stop, prefix):
    """Average vdda and vref currents in uA over start to stop, and their sum."""
    if not waves["time"][0] <= start < stop <= waves["time"][-1]:
        raise SimulationError(f"{prefix} window {start * 1e9:.1f} to {stop * 1e9:.1f} ns is outside the record")
    # Sources deliver current out of their positive node, which ngspice counts as negative.
    vdda = -average(waves["time"], waves["i_vdda"], start, stop) * 1e6
    vref = -average(waves["time"], waves["i_vref"], start, stop) * 1e6
    return {f"{prefix}_vdda_ua": vdda, f"{prefix}_vref_ua": vref, f"{prefix}_analog_ua": vdda + vref}


def measure(waves):
    found, starts = conversions(waves)
    inputs, codes = zip(*found)
    figures = best_fit(inputs, codes)
    figures["gain_error_pct"] = abs(1 - figures["gain"]) * 100

    # The first conversion after reset also recharges vref's decoupling, so it is left out of the average.
    figures.update(supply_currents(waves, starts[1], starts[-1], "i"))
    first = starts[0]
    figures.update(supply_currents(waves, first - IDLE_GUARD - IDLE_WINDOW, first - IDLE_GUARD, "i_idle"))
    in_reset = waves["time"] < first - IDLE_GUARD
    figures["clkc_reset_max_v"] = float(np.max(waves["clkc"][in_reset]))
    return figures, found


def main():
    runner = post_environment("adc_dc")
    if runner is None:
        return 2
    folder, _ = runner
    try:
        figures, found = measure(load(folder / WAVES))
    except SimulationError as error:
        print(f"adc_dc: {error}", file=sys.stderr)
        return 1
    for number, (differential, code) in enumerate(found, 1):
        print(f"input{number}_v = {differential:.6f}")
        print(f"code{number} = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
