import shutil
from pathlib import Path

import pytest

from sar10_extract import comparator
from sar10_extract.ngspice import SimulationError, first_error, number, post_environment, read_columns, run, values

CASES = Path(__file__).parent / "cases"


# ERROR LINES
def test_error_after_blank_line_is_found():
    text = (CASES / "ngspice_failed_meas.log").read_text()
    assert first_error(text).startswith("Error: measure  tt")


def test_unknown_command_is_an_error():
    text = (CASES / "ngspice_no_such_command.log").read_text()
    assert first_error(text) == "measx: no such command available in ngspice"


def test_clean_output_has_no_error():
    assert first_error("\nNo. of Data Rows : 232\n\nok = 1.5e-09\n") == ""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_meas_fails_the_run(tmp_path):
    deck = """* failed meas
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a 0 1k
.control
set num_threads=1
tran 0.1n 20n
meas tran late when v(a)=2 rise=1
.endc
.end
"""
    with pytest.raises(SimulationError, match="measure|failed"):
        run(deck, tmp_path, "failed_meas")


def test_ngspice_missing_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        run("* empty\n.end\n", tmp_path, "empty")


# FIGURES
@pytest.mark.parametrize("word", ["nan", "inf", "-inf", "1.5e", "2.0ns", "", "0x10"])
def test_number_refuses(word):
    with pytest.raises(SimulationError):
        number(word)


@pytest.mark.parametrize("word, expected", [("1.5e-09", 1.5e-9), ("-3", -3.0), (".25", 0.25), ("7,", 7.0)])
def test_number_reads(word, expected):
    assert number(word) == expected


def test_nan_figure_raises():
    with pytest.raises(SimulationError, match="not a"):
        values((CASES / "figure_nan.log").read_text(), ["t_int"])


def test_figure_printed_twice_with_two_values_raises():
    with pytest.raises(SimulationError, match="printed twice"):
        values((CASES / "figure_printed_twice.log").read_text(), ["t_int"])


def test_figure_repeated_with_one_value_is_read():
    found = values("t_int = 1.41e-09\nother = 2\nt_int = 1.41e-09\n", ["t_int"])
    assert found["t_int"] == [1.41e-9, 1.41e-9]


def test_figure_cut_in_its_exponent_raises():
    text = (CASES / "figure_cut_in_exponent.log").read_text()
    assert not text.endswith("\n")
    with pytest.raises(SimulationError, match="cut"):
        values(text, ["t_int"])
    assert values(text + "\n", ["t_int"])["t_int"] == [1.41]


def test_figure_never_printed_raises():
    with pytest.raises(SimulationError, match="never printed"):
        values("x =\n", ["x"])


@pytest.mark.parametrize("name", ["comparator_decision_nan.log", "comparator_decision_inf.log",
                                  "comparator_decision_cut_in_exponent.log"])
def test_decision_reader_refuses_unreadable_levels(name):
    with pytest.raises(SimulationError):
        comparator.read_decision((CASES / name).read_text(), 1.2)


# COLUMN FILES
def test_whole_columns_are_read():
    rows = read_columns(CASES / "columns_whole.txt", 2)
    assert len(rows) == 21 and rows[0][0] == pytest.approx(1e3)


def test_file_cut_inside_last_number_raises():
    with pytest.raises(SimulationError, match="cut"):
        read_columns(CASES / "columns_cut_in_number.txt", 2)


def test_empty_file_raises(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(SimulationError, match="empty"):
        read_columns(tmp_path / "empty.txt", 2)


# RUNNER VARIABLES OF A SCRIPT AFTER A DECK
def test_post_environment_reads_folder_and_supply(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert post_environment("adc_dc") == (tmp_path, 1.08)


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_post_environment_refuses_a_missing_variable(monkeypatch, capsys, tmp_path, missing):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv(missing)
    assert post_environment("adc_sine") is None
    assert "adc_sine: SIGNOFF_DIR and SIGNOFF_VDD must be set" in capsys.readouterr().err


def test_post_environment_refuses_a_garbled_supply(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2 V")
    assert post_environment("adc_dc") is None
    assert "must be set" in capsys.readouterr().err
