from pathlib import Path

import pytest

from sar10_model import parameters
from sar10_model.parameters import ParameterError

CASES = Path(__file__).parent / "cases"
WHOLE = CASES / "model_parameters_whole.txt"


def whole_text():
    return WHOLE.read_text()


def write_case(tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(text)
    return path


# WHOLE FILE
def test_case_file_holds_every_name_once():
    values = parameters.read(WHOLE)
    assert set(values) == set(parameters.NAMES)
    assert len(parameters.NAMES) == len(set(parameters.NAMES)) == 225


def test_round_trip_keeps_values(tmp_path):
    values = parameters.read(WHOLE)
    values["offset_3"] = -1.234567891e-3
    path = tmp_path / "again.params"
    parameters.write(path, values)
    again = parameters.read(path)
    assert again == pytest.approx(values, rel=1e-9, abs=0)
    assert again["offset_3"] < 0


def test_writer_prints_one_format():
    lines = whole_text().splitlines()
    assert all(len(line.split(" ")) == 2 and "e" in line.split(" ")[1] for line in lines)


def test_any_order_is_read(tmp_path):
    lines = whole_text().splitlines()
    path = write_case(tmp_path, "\n".join(reversed(lines)) + "\n")
    assert parameters.read(path) == parameters.read(WHOLE)


# BROKEN FILES
def test_missing_entry_fails(tmp_path):
    text = "".join(line + "\n" for line in whole_text().splitlines() if not line.startswith("noise_7 "))
    with pytest.raises(ParameterError, match="missing: noise_7"):
        parameters.read(write_case(tmp_path, text))


def test_repeated_entry_fails(tmp_path):
    with pytest.raises(ParameterError, match="ctop_p given twice"):
        parameters.read(write_case(tmp_path, whole_text() + "ctop_p 3.300000000e-12\n"))


def test_repeated_entry_with_same_value_fails(tmp_path):
    line = next(line for line in whole_text().splitlines() if line.startswith("vref "))
    with pytest.raises(ParameterError, match="given twice"):
        parameters.read(write_case(tmp_path, whole_text() + line + "\n"))


def test_unknown_entry_fails(tmp_path):
    with pytest.raises(ParameterError, match="unknown: step_p_9"):
        parameters.read(write_case(tmp_path, whole_text() + "step_p_9 1.000000000e-03\n"))


@pytest.mark.parametrize("value", ["1.0V", "nan", "inf", "-inf", "1e999", "0x10", "", "1.0e"])
def test_garbled_value_fails(tmp_path, value):
    text = whole_text().replace("decision_tau ", "decision_tau_old ", 1)
    text = "".join(line + "\n" for line in text.splitlines() if not line.startswith("decision_tau_old "))
    with pytest.raises(ParameterError):
        parameters.read(write_case(tmp_path, text + f"decision_tau {value}\n"))


@pytest.mark.parametrize("line", ["# comment", "", "Vref 1.0", "vref  1.0", "vref\t1.0", " vref 1.0", "vref 1.0 V"])
def test_line_out_of_format_fails(tmp_path, line):
    with pytest.raises(ParameterError):
        parameters.read(write_case(tmp_path, line + "\n" + whole_text()))


def test_file_cut_inside_last_line_fails(tmp_path):
    text = whole_text()
    with pytest.raises(ParameterError, match="cut"):
        parameters.read(write_case(tmp_path, text[:-4]))


def test_file_cut_after_a_line_fails(tmp_path):
    lines = whole_text().splitlines(keepends=True)
    with pytest.raises(ParameterError, match="missing"):
        parameters.read(write_case(tmp_path, "".join(lines[:100])))


def test_empty_and_absent_files_fail(tmp_path):
    with pytest.raises(ParameterError, match="empty"):
        parameters.read(write_case(tmp_path, ""))
    with pytest.raises(ParameterError, match="missing"):
        parameters.read(tmp_path / "nothing.params")


def test_grid_that_does_not_rise_fails(tmp_path):
    text = whole_text().replace("leak_vtop_1 2.500000000e-01", "leak_vtop_1 -2.500000000e-01")
    with pytest.raises(ParameterError, match="leak_vtop does not rise"):
        parameters.read(write_case(tmp_path, text))


# WRITER CHECKS
def test_writer_refuses_missing_and_unknown(tmp_path):
    values = parameters.read(WHOLE)
    del values["kick_4_4"]
    with pytest.raises(ParameterError, match="missing"):
        parameters.write(tmp_path / "a.params", values)
    values = parameters.read(WHOLE) | {"extra": 1.0}
    with pytest.raises(ParameterError, match="unknown"):
        parameters.write(tmp_path / "b.params", values)
    assert not (tmp_path / "a.params").exists() and not (tmp_path / "b.params").exists()


def test_writer_refuses_values_that_are_not_finite(tmp_path):
    values = parameters.read(WHOLE) | {"noise_1": float("nan")}
    with pytest.raises(ParameterError, match="noise_1"):
        parameters.write(tmp_path / "c.params", values)
