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


# ESTIMATE
def test_constant_rate_integrator_returns_the_band():
    assert noise.estimate(2e-9, 8.0, [4e9] * 4, [0.3e-3] * 4) == pytest.approx(0.3e-3, rel=1e-9)


def test_gain_lost_before_the_latch_raises_the_estimate():
    kept = noise.estimate(2e-9, 8.0, [4e9] * 4, [0.3e-3] * 4)
    lost = noise.estimate(2e-9, 4.0, [4e9] * 4, [0.3e-3] * 4)
    assert lost == pytest.approx(2 * kept, rel=1e-9)


def test_instants_weigh_by_their_rate():
    # all the gain is built in the first half, so only its noise counts, over the whole window
    found = noise.estimate(2e-9, 8.0, [8e9, 8e9, 0, 0], [0.2e-3, 0.2e-3, 5e-3, 5e-3])
    assert found == pytest.approx(0.2e-3 * math.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("window, gain_end, rates, bands", [
    (2e-9, -3.0, [1e9], [1e-4]),
    (2e-9, 3.0, [1e9, 1e9], [1e-4]),
    (2e-9, 3.0, [], []),
    (0.0, 3.0, [1e9], [1e-4]),
    (2e-9, 3.0, [math.nan], [1e-4]),
])
def test_bad_estimate_inputs_raise(window, gain_end, rates, bands):
    with pytest.raises(SimulationError):
        noise.estimate(window, gain_end, rates, bands)


# WINDOW
def test_crossing_is_interpolated():
    assert noise.rising_crossing([0, 1e-9, 2e-9], [0.0, 0.2, 1.0], 0.6) == pytest.approx(1.5e-9)


def test_missing_crossing_raises():
    with pytest.raises(SimulationError):
        noise.rising_crossing([0, 1e-9, 2e-9], [0.0, 0.2, 0.1], 0.6)


def test_window_runs_from_clock_to_output_rise():
    time = np.linspace(0, 10e-9, 1001)
    trace = {"time": time, "v(clkc)": np.where(time > 1e-9, 1.2, 0.0),
             "v(outp)": np.clip((time - 3e-9) * 1e9, 0, 1.2), "v(outn)": np.clip((time - 3e-9) * 0.5e9, 0, 1.2)}
    start, end = noise.integration_window(trace, 1.2)
    assert start == pytest.approx(1e-9, abs=1e-11)
    assert end == pytest.approx(3e-9 + 0.12 / 0.75e9, abs=2e-11)


# WORST-CASE PICK
@pytest.mark.parametrize("levels", [(0.31e-3, 0.42e-3), (0.42e-3, 0.31e-3)])
def test_worse_common_mode_is_reported(monkeypatch, levels):
    def found(env, cm, tag):
        rms = levels[0] if cm == 0.5 else levels[1]
        return {"noise": rms, "window": 2e-9 if cm == 0.5 else 1e-9, "gain_end": 5.0, "gain_peak": 6.0,
                "band_first": rms, "band_last": rms}
    monkeypatch.setattr(noise, "input_noise", found)
    figures = noise.measure({})
    assert figures["noise_mv"] == pytest.approx(0.42)
    assert figures["noise_cm_high_mv"] == pytest.approx(levels[0] * 1e3)
    assert figures["t_int_cm_low_ns"] == pytest.approx(1.0)


# BENCH TEXT
def test_probe_copy_brings_out_the_integration_nodes(monkeypatch):
    monkeypatch.setattr(comparator, "standard_cells", lambda: "cells.spice")
    text = ".subckt sar10_comparator vdda vss clkc inp inn outp outn\nXM1 dp inn tail vdda sg13_lv_pmos\n.ends\n"
    probed = comparator.probe_netlist(text)
    assert ".subckt sar10_comparator_probe vdda vss clkc inp inn outp outn dp dn" in probed
    assert "XM1 dp inn tail vdda sg13_lv_pmos" in probed
    env = {"header": "header.spice", "netlist": "netlist.spice"}
    assert "outn dp dn sar10_comparator_probe" in comparator.testbench(env, "probe", clock_high=True, probe=True)
    assert "sar10_comparator_probe" not in comparator.testbench(env, "plain")


def test_probe_copy_needs_the_comparator():
    with pytest.raises(SimulationError):
        comparator.probe_netlist(".subckt sar10_srlatch vdda vss s r q qb\n.ends\n")


# FAILING RUNS
def test_failing_simulation_exits_nonzero(missing_inputs):
    assert noise.main() == 1
