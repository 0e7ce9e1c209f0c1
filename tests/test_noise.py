import math
from pathlib import Path

import numpy as np
import pytest

from sar10_extract import comparator, noise
from sar10_extract.ngspice import SimulationError, read_columns

CASES = Path(__file__).parent / "cases"


# INTEGRATION
def test_flat_spectrum_gives_known_rms():
    frequency = np.logspace(3, 9, 121)
    density = np.full_like(frequency, 10e-9)
    rms = noise.integrated_rms(frequency, density, 1e6)
    assert rms == pytest.approx(10e-9 * math.sqrt(1e6 - 1e3), rel=1e-6)


def test_band_edge_between_points():
    frequency = np.array([1e3, 1e6, 2e6, 4e6])
    density = np.array([20e-9, 20e-9, 20e-9, 20e-9])
    assert noise.integrated_rms(frequency, density, 3e6) == pytest.approx(20e-9 * math.sqrt(3e6 - 1e3), rel=1e-9)


def test_step_spectrum_counts_power_not_amplitude():
    frequency = np.array([1e3, 1e6, 1e6 + 1, 2e6])
    density = np.array([10e-9, 10e-9, 20e-9, 20e-9])
    expected = math.sqrt(100e-18 * (1e6 - 1e3) + 400e-18 * (1e6 - 1) + 250e-18)
    assert noise.integrated_rms(frequency, density, 2e6) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("frequency, density, bandwidth", [
    ([1e3, 1e4], [1e-8, math.nan], 5e3),
    ([1e4, 1e3], [1e-8, 1e-8], 5e3),
    ([1e3, 1e4], [1e-8, 1e-8], 1e5),
    ([1e3], [1e-8], 1e3),
])
def test_bad_spectrum_raises(frequency, density, bandwidth):
    with pytest.raises(SimulationError):
        noise.integrated_rms(frequency, density, bandwidth)


@pytest.mark.parametrize("name", ["comparator_noise_garbled.txt", "comparator_noise_truncated.txt", "no_such_file.txt"])
def test_bad_spectrum_file_raises(name):
    with pytest.raises(SimulationError):
        read_columns(CASES / name, 2)


# WORST-CASE PICK
@pytest.mark.parametrize("levels", [(0.31e-3, 0.42e-3), (0.42e-3, 0.31e-3)])
def test_worse_common_mode_is_reported(monkeypatch, levels):
    by_cm = {0.5: levels[0]}
    monkeypatch.setattr(noise, "integration_time", lambda env, cm: 2e-9 if cm == 0.5 else 1e-9)
    monkeypatch.setattr(noise, "input_noise", lambda env, cm, bandwidth: (by_cm.get(cm, levels[1]), 0.4))
    figures = noise.measure({})
    assert figures["noise_mv"] == pytest.approx(0.42)
    assert figures["noise_cm_high_mv"] == pytest.approx(levels[0] * 1e3)
    assert figures["t_int_cm_low_ns"] == pytest.approx(1.0)


def test_band_follows_integration_time(monkeypatch):
    bands = {}

    def record(env, cm, bandwidth):
        bands[cm] = bandwidth
        return 1e-4, 0.4

    monkeypatch.setattr(noise, "integration_time", lambda env, cm: 2e-9 if cm == 0.5 else 0.5e-9)
    monkeypatch.setattr(noise, "input_noise", record)
    noise.measure({})
    assert bands[0.5] == pytest.approx(250e6)
    assert min(bands.values()) == pytest.approx(250e6) and max(bands.values()) == pytest.approx(1e9)


# BENCH TEXT
def test_outputs_held_only_for_the_noise_point(monkeypatch):
    monkeypatch.setattr(comparator, "standard_cells", lambda: "cells.spice")
    env = {"header": "header.spice", "netlist": "netlist.spice"}
    held = comparator.testbench(env, "held", clock_high=True, outputs_held=True)
    free = comparator.testbench(env, "free", clock_high=True)
    assert "xholdp outp vdda vss vss sg13_lv_nmos" in held and "xholdn outn vdda vss vss sg13_lv_nmos" in held
    assert "xhold" not in free


# FAILING RUNS
def test_failing_simulation_exits_nonzero(missing_inputs):
    assert noise.main() == 1
