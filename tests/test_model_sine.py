import math

import numpy as np
import pytest

from sar10_extract.ngspice import SimulationError
from sar10_model import sine

VDD = 1.2
START = 343.75e-9
CONVERSION = 1e-6
STEP = 5e-9


def waves(path, codes, cut=False):
    """A wrdata file of sample, valid and the code bits for one conversion a microsecond."""
    time = np.arange(0, START + (len(codes) + 1.2) * CONVERSION, STEP)
    rows = []
    for when in time:
        elapsed = when - START
        index = math.floor(elapsed / CONVERSION) if elapsed >= 0 else -1
        phase = elapsed - index * CONVERSION
        sample = VDD if 0 <= index <= len(codes) and phase < 250e-9 else 0.0
        # code and valid update at cycle 14 of each conversion
        done = index if phase >= 14 / 16 * CONVERSION else index - 1
        valid = VDD if done >= 0 else 0.0
        code = codes[min(done, len(codes) - 1)] if done >= 0 else 0
        bits = [VDD * ((code >> bit) & 1) for bit in range(9, -1, -1)]
        rows.append(" ".join(f"{value:.6e}" for value in [when, sample, valid, *bits]))
    text = "\n".join(rows) + "\n"
    path.write_text(text[:-20] if cut else text)
    return path


def test_codes_in_conversion_order(tmp_path):
    expected = [1, 1023, 512, 77, 0, 300]
    assert sine.codes(waves(tmp_path / "w.txt", expected), VDD, count=len(expected)) == expected


def test_short_record_fails(tmp_path):
    with pytest.raises(SimulationError):
        sine.codes(waves(tmp_path / "w.txt", [5, 6, 7]), VDD, count=4)


def test_cut_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        sine.codes(waves(tmp_path / "w.txt", [5, 6, 7], cut=True), VDD, count=3)


@pytest.mark.parametrize("variables", [{"SIGNOFF_VDD": "1.2"}, {"SIGNOFF_DIR": "."}, {"SIGNOFF_DIR": ".", "SIGNOFF_VDD": "x"}])
def test_main_needs_folder_and_supply(monkeypatch, capsys, variables):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    for name, value in variables.items():
        monkeypatch.setenv(name, value)
    assert sine.main() == 2
    assert "adc_sine: SIGNOFF_DIR and SIGNOFF_VDD must be set" in capsys.readouterr().err


def test_main_reads_the_record_in_the_run_folder(monkeypatch, capsys, tmp_path):
    expected = [512 + round(400 * math.sin(2 * math.pi * sine.SINE_CYCLES * k / sine.CONVERSIONS))
                for k in range(sine.CONVERSIONS)]
    waves(tmp_path / sine.WAVES, expected)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sine.main() == 0
    out = capsys.readouterr().out
    assert out.startswith("record: " + " ".join(map(str, expected)) + "\n")
    assert "sndr_db = " in out
