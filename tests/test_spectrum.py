import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sar10_extract.ngspice import SimulationError
from sar10_extract.spectrum import HELD_FILE, distortion, folded_bin, read_held

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
AMPLITUDE = 0.891


def record(harmonics, count=64, signal_bin=31):
    """A coherent sine with harmonics given as {order: (level_dbc, sign)}."""
    n = np.arange(count)
    samples = AMPLITUDE * np.sin(2 * np.pi * signal_bin * n / count + 0.3) + 0.5
    for order, (level, sign) in harmonics.items():
        samples += sign * AMPLITUDE * 10 ** (level / 20) * np.sin(2 * np.pi * order * signal_bin * n / count + 0.7 * order)
    return samples


# KNOWN ANSWERS
def test_case_file_reads_back_its_third_harmonic():
    figures = distortion(read_held(CASES / "spectrum_hd3_70dbc.txt"))
    assert figures["hd3_dbc"] == pytest.approx(-70, abs=0.5)
    assert figures["hd2_dbc"] == pytest.approx(-82, abs=0.5)
    expected_thd = 10 * math.log10(10 ** -7 + 10 ** -8.2)
    assert figures["thd_dbc"] == pytest.approx(expected_thd, abs=0.5)
    assert figures["sfdr_db"] == pytest.approx(70, abs=0.5)


def test_sign_of_the_harmonic_does_not_change_its_level():
    plus = distortion(record({3: (-70, 1)}))
    minus = distortion(record({3: (-70, -1)}))
    assert minus["hd3_dbc"] == pytest.approx(plus["hd3_dbc"], abs=0.01)
    assert minus["hd3_dbc"] == pytest.approx(-70, abs=0.5)


def test_factor_two_in_harmonic_amplitude_shows_as_six_db():
    single = distortion(record({3: (-70, 1)}))["hd3_dbc"]
    double = distortion(record({3: (-70 + 20 * math.log10(2), 1)}))["hd3_dbc"]
    assert double - single == pytest.approx(6.02, abs=0.1)


def test_fourth_and_fifth_harmonics_count_in_thd_after_folding():
    figures = distortion(record({4: (-75, 1), 5: (-75, -1)}))
    assert figures["thd_dbc"] == pytest.approx(-75 + 10 * math.log10(2), abs=0.5)
    assert figures["hd2_dbc"] < -200 and figures["hd3_dbc"] < -200
    assert folded_bin(4 * 31, 64) == 4 and folded_bin(5 * 31, 64) == 27


def test_dc_offset_is_not_a_spur():
    figures = distortion(record({3: (-80, 1)}) + 0.2)
    assert figures["sfdr_db"] == pytest.approx(80, abs=0.5)


# WORST SPUR IN BOTH ORDERS
@pytest.mark.parametrize("second, third, worst", [(-72, -78, -72), (-78, -72, -72)])
def test_sfdr_takes_the_larger_harmonic(second, third, worst):
    figures = distortion(record({2: (second, 1), 3: (third, 1)}))
    assert figures["sfdr_db"] == pytest.approx(-worst, abs=0.5)
    assert figures["hd2_dbc"] == pytest.approx(second, abs=0.5)
    assert figures["hd3_dbc"] == pytest.approx(third, abs=0.5)


# BAD INPUT
def test_truncated_file_raises():
    with pytest.raises(SimulationError, match="40 samples"):
        read_held(CASES / "spectrum_truncated.txt")


def test_garbled_line_raises():
    with pytest.raises(SimulationError, match="expected 2 numbers"):
        read_held(CASES / "spectrum_garbled.txt")


def test_missing_file_raises(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        read_held(tmp_path / HELD_FILE)


def test_signal_in_the_wrong_bin_raises():
    with pytest.raises(SimulationError, match="largest tone"):
        distortion(record({}, signal_bin=29))


def test_non_finite_sample_raises():
    samples = record({})
    samples[5] = math.nan
    with pytest.raises(SimulationError):
        distortion(samples)


# COMMAND LINE
def run_module(folder):
    environment = {"PYTHONPATH": str(ROOT / "python"), "SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "sar10_extract.spectrum"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_module_prints_figures(tmp_path):
    shutil.copy(CASES / "spectrum_hd3_70dbc.txt", tmp_path / HELD_FILE)
    done = run_module(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "hd3_dbc = -70.0" in done.stdout
    assert "thd_dbc = " in done.stdout and "sfdr_db = 70.0" in done.stdout


@pytest.mark.parametrize("case", [None, "spectrum_truncated.txt", "spectrum_garbled.txt"])
def test_module_exits_non_zero_on_bad_input(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / HELD_FILE)
    done = run_module(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
