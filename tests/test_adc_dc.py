import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sar10_extract import adc_dc
from sar10_extract.ngspice import SimulationError

VDD = 1.2
PERIOD = 1e-6
CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def ideal_code(differential):
    return int(np.clip(np.floor(512 + differential * 512), 0, 1023))


def waves(inputs, codes, valid_from=1, i_vdda=-10e-6, i_vref=-2e-6, start=0.4e-6):
    """Logic-level waveforms of len(inputs) conversions, each code shown from cycle 14 of its own conversion."""
    step = PERIOD / 16
    time = np.arange(0, start + (len(inputs) + 0.3) * PERIOD, step / 8)
    sample = np.zeros_like(time)
    valid = np.zeros_like(time)
    shown = np.zeros_like(time, dtype=int)
    vinp = np.full_like(time, 0.5)
    vinn = np.full_like(time, 0.5)
    for number, (differential, code) in enumerate(zip(inputs, codes), 1):
        begin = start + (number - 1) * PERIOD
        sample[(time >= begin) & (time < begin + 4 * step)] = VDD
        change = (time >= begin - 1.5 * step)
        vinp[change] = 0.5 + differential / 2
        vinn[change] = 0.5 - differential / 2
        done = time >= begin + 14 * step
        shown[done] = code
        if number >= valid_from:
            valid[done] = VDD
    sample[time >= start + len(inputs) * PERIOD] = 0
    last = start + len(inputs) * PERIOD
    sample[(time >= last) & (time < last + 4 * step)] = VDD
    clkc = np.zeros_like(time)
    for number in range(len(inputs)):
        for decision in range(10):
            begin = start + number * PERIOD + (4 + decision + 0.5) * step
            clkc[(time >= begin) & (time < begin + step / 2)] = VDD
    table = {"time": time, "sample": sample, "valid": valid, "i_vdda": np.full_like(time, i_vdda),
             "i_vref": np.full_like(time, i_vref), "vinp": vinp, "vinn": vinn, "clkc": clkc,
             "vddd": np.full_like(time, VDD)}
    for bit in range(10):
        table[f"code{bit}"] = ((shown >> bit) & 1) * VDD
    return table


def write(table, path):
    np.savetxt(path, np.column_stack([table[name] for name in adc_dc.COLUMNS]), fmt="%.9e")


INPUTS = list(np.linspace(-0.9, 0.9, 8))


def test_ideal_converter_reads_back():
    table = waves(INPUTS, [ideal_code(value) for value in INPUTS])
    figures, found = adc_dc.measure(table)
    assert [code for _, code in found] == [ideal_code(value) for value in INPUTS]
    assert figures["max_error_lsb"] < 1.0
    assert figures["gain"] == pytest.approx(1.0, abs=0.005)
    assert figures["i_analog_ua"] == pytest.approx(12.0, rel=1e-6)
    assert figures["i_vref_ua"] == pytest.approx(2.0, rel=1e-6)


def test_half_gain_is_seen():
    codes = [int(512 + value * 256) for value in INPUTS]
    figures, _ = adc_dc.measure(waves(INPUTS, codes))
    assert figures["gain"] == pytest.approx(0.5, abs=0.005)
    assert figures["gain_error_pct"] == pytest.approx(50, abs=0.5)


def test_falling_codes_fail():
    codes = [1023 - ideal_code(value) for value in INPUTS]
    with pytest.raises(SimulationError, match="do not rise"):
        adc_dc.measure(waves(INPUTS, codes))


def residual_by_hand(inputs, errors):
    mean_x, mean_e = sum(inputs) / len(inputs), sum(errors) / len(errors)
    slope = sum((x - mean_x) * (e - mean_e) for x, e in zip(inputs, errors)) / sum((x - mean_x) ** 2 for x in inputs)
    return max(abs(e - mean_e - slope * (x - mean_x)) for x, e in zip(inputs, errors))


@pytest.mark.parametrize("errors", [[0, 0, 6, 0, 0, -3, 0, 0], [0, 0, -3, 0, 0, 6, 0, 0]])
def test_worst_residual_in_either_order(errors):
    codes = [80 + 123 * index for index in range(8)]  # exactly linear, so only the planted errors remain
    inputs = [(code - 512) / 512 for code in codes]
    figures, _ = adc_dc.measure(waves(inputs, [code + error for code, error in zip(codes, errors)]))
    assert figures["max_error_lsb"] == pytest.approx(residual_by_hand(inputs, errors), abs=1e-6)
    assert figures["max_error_lsb"] > 4


def test_first_conversion_must_be_valid():
    table = waves(INPUTS, [ideal_code(value) for value in INPUTS], valid_from=2)
    with pytest.raises(SimulationError, match="conversion 1: valid is low"):
        adc_dc.measure(table)


def test_input_moving_inside_a_conversion_fails():
    table = waves(INPUTS, [ideal_code(value) for value in INPUTS])
    inside = (table["time"] > 0.4e-6 + 3 * PERIOD + 0.5e-6) & (table["time"] < 0.4e-6 + 3 * PERIOD + 0.6e-6)
    table["vinp"][inside] += 0.01
    with pytest.raises(SimulationError, match="conversion 4: the input moved"):
        adc_dc.measure(table)


def test_too_few_conversions_fail():
    table = waves(INPUTS[:6], [ideal_code(value) for value in INPUTS[:6]])
    with pytest.raises(SimulationError, match="track phases"):
        adc_dc.measure(table)


def test_half_level_bit_fails():
    table = waves(INPUTS, [ideal_code(value) for value in INPUTS])
    table["code3"][:] = VDD / 2
    with pytest.raises(SimulationError, match="not a logic level"):
        adc_dc.measure(table)


def run_module(folder):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PYTHONPATH": str(ROOT / "python"), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "sar10_extract.adc_dc"], env=environment, capture_output=True, text=True)


def test_module_prints_figures(tmp_path):
    write(waves(INPUTS, [ideal_code(value) for value in INPUTS]), tmp_path / adc_dc.WAVES)
    done = run_module(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "code1 = 51\n" in done.stdout
    assert "i_analog_ua = 12\n" in done.stdout


def test_module_fails_without_the_supply(tmp_path):
    write(waves(INPUTS, [ideal_code(value) for value in INPUTS]), tmp_path / adc_dc.WAVES)
    environment = {"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT / "python"), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "sar10_extract.adc_dc"], env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 2
    assert "SIGNOFF_DIR and SIGNOFF_VDD must be set" in done.stderr
    assert done.stdout == ""


def test_module_fails_on_missing_file(tmp_path):
    assert run_module(tmp_path).returncode != 0


@pytest.mark.parametrize("case", ["adc_dc_garbled.txt", "adc_dc_short_row.txt"])
def test_module_fails_on_bad_file(tmp_path, case):
    (tmp_path / adc_dc.WAVES).write_text((CASES / case).read_text())
    done = run_module(tmp_path)
    assert done.returncode != 0
    assert "expected 19 numbers" in done.stderr


def test_module_fails_on_truncated_run(tmp_path):
    table = waves(INPUTS, [ideal_code(value) for value in INPUTS])
    write(table, tmp_path / adc_dc.WAVES)
    lines = (tmp_path / adc_dc.WAVES).read_text().splitlines()
    (tmp_path / adc_dc.WAVES).write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert run_module(tmp_path).returncode != 0


def test_first_conversion_left_out_of_current():
    table = waves(INPUTS, [ideal_code(value) for value in INPUTS])
    first = (table["time"] >= 0.4e-6) & (table["time"] < 0.4e-6 + 0.9 * PERIOD)
    table["i_vref"][first] = -30e-6
    figures, _ = adc_dc.measure(table)
    assert figures["i_vref_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["i_analog_ua"] == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("idle, running", [(-1e-6, -10e-6), (-10e-6, -1e-6)])
def test_idle_current_is_read_in_reset(idle, running):
    table = waves(INPUTS, [ideal_code(value) for value in INPUTS])
    table["i_vdda"] = np.where(table["time"] < 0.4e-6, idle, running)
    figures, _ = adc_dc.measure(table)
    assert figures["i_idle_vdda_ua"] == pytest.approx(-idle * 1e6, rel=1e-6)
    assert figures["i_idle_analog_ua"] == pytest.approx(-idle * 1e6 + 2.0, rel=1e-6)
    assert figures["i_vdda_ua"] == pytest.approx(-running * 1e6, rel=1e-6)


def test_idle_window_before_the_record_fails():
    table = waves(INPUTS, [ideal_code(value) for value in INPUTS], start=0.1e-6)
    with pytest.raises(SimulationError, match="i_idle window"):
        adc_dc.measure(table)


def test_comparator_clock_in_reset_is_reported():
    table = waves(INPUTS, [ideal_code(value) for value in INPUTS])
    assert adc_dc.measure(table)[0]["clkc_reset_max_v"] == 0
    table["clkc"][table["time"] < 31.6e-9] = VDD
    assert adc_dc.measure(table)[0]["clkc_reset_max_v"] == pytest.approx(VDD)


@pytest.mark.parametrize("logic", [1.08, 1.32])
def test_codes_read_at_the_logic_supply(logic):
    codes = [ideal_code(value) for value in INPUTS]
    table = waves(INPUTS, codes)
    for name in ["sample", "valid", *(f"code{bit}" for bit in range(10))]:
        table[name] = table[name] * logic / VDD
    table["vddd"][:] = logic
    _, found = adc_dc.measure(table)
    assert [code for _, code in found] == codes


def test_code_below_the_logic_supply_fails():
    table = waves(INPUTS, [ideal_code(value) for value in INPUTS])
    table["vddd"][:] = 1.9
    with pytest.raises(SimulationError, match="not a logic level"):
        adc_dc.measure(table)


def test_missing_logic_supply_fails():
    table = waves(INPUTS, [ideal_code(value) for value in INPUTS])
    table["vddd"][:] = 0.0
    with pytest.raises(SimulationError, match="vddd reads"):
        adc_dc.measure(table)
