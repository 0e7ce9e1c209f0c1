"""SNDR of the short transistor sine record, for the datasheet beside the model's."""

import sys

import numpy as np

from sar10_extract.adc_dc import BITS, CYCLES, READ_DELAY, logic_level, rising_edges
from sar10_extract.ngspice import SimulationError, post_environment, read_columns
from sar10_model.record import sine_figures

WAVES = "adc_sine_waves.txt"
CONVERSIONS = 64
SINE_CYCLES = 31
COLUMNS = ["time", "sample", "valid", *(f"code{bit}" for bit in range(BITS - 1, -1, -1))]


def codes(path, vdd, count=CONVERSIONS):
    """The code of every conversion from the first after reset, read one clock after the next track phase starts."""
    rows = np.array(read_columns(path, len(COLUMNS)))
    waves = dict(zip(COLUMNS, rows.T))
    time = waves["time"]
    starts = rising_edges(time, waves["sample"], vdd / 2)
    if len(starts) < count + 1:
        raise SimulationError(f"{path}: {len(starts)} track phases found, {count + 1} needed for {count} conversions")
    found = []
    for number, stop in enumerate(starts[1:count + 1], 1):
        read = stop + READ_DELAY
        if not logic_level(time, waves["valid"], read, vdd, "valid"):
            raise SimulationError(f"conversion {number}: valid is low when its code is read")
        found.append(sum(logic_level(time, waves[f"code{bit}"], read, vdd, f"code{bit}") << bit for bit in range(BITS)))
    return found


def main():
    runner = post_environment("adc_sine")
    if runner is None:
        return 2
    folder, vdd = runner
    try:
        record = codes(folder / WAVES, vdd)
        figures = sine_figures(record, SINE_CYCLES, CONVERSIONS)
    except SimulationError as error:
        print(f"adc_sine: {error}", file=sys.stderr)
        return 1
    print("record: " + " ".join(str(code) for code in record))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
