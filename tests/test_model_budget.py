import math
from pathlib import Path

import pytest

from sar10_extract.ngspice import SimulationError
from sar10_model import agreement
from sar10_model.budget import LSB, SIGNAL_RMS, budget, mismatch_rms, static_codes

CASES = Path(__file__).resolve().parent / "cases"


def ideal():
    pairs = [line.split(" ") for line in (CASES / "model_ideal.params").read_text().splitlines()]
    return {name: float(value) for name, value in pairs}


# STATIC CODES
def test_ideal_steps_give_ideal_codes():
    values = ideal()
    inputs = [-0.9, -0.3 + LSB / 2, 0.0 + LSB / 2, 0.5 + LSB / 2, 0.9]
    expected = [math.floor(512 + x / LSB) for x in inputs]
    assert list(static_codes(values, inputs)) == expected


def test_positive_input_gives_high_code_on_each_side():
    values = ideal()
    low, high = static_codes(values, [-0.4, 0.4])
    assert low < 512 < high


# MISMATCH TERM
def test_ideal_steps_add_no_mismatch():
    assert mismatch_rms(ideal()) < 0.02 * LSB


def test_short_msb_adds_the_computed_error():
    # A most significant step one unit short on both sides lifts the upper half of the range by 1 LSB and lowers the
    # lower half by 1 LSB. A line fitted through that 2 LSB jump leaves LSB / 2 rms.
    values = ideal()
    values["step_p_8"] -= LSB
    values["step_n_8"] -= LSB
    assert mismatch_rms(values) == pytest.approx(0.5 * LSB, rel=0.1)


# BUDGET
def test_ideal_budget_is_quantisation_limited():
    sources, sndr = budget(ideal())
    assert sources["quantisation"] == pytest.approx(LSB / math.sqrt(12))
    assert sndr == pytest.approx(20 * math.log10(SIGNAL_RMS / math.sqrt(sum(v ** 2 for v in sources.values()))))
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


def test_offset_spread_and_worst_noise_in_either_order():
    values = ideal()
    values["offset_1"], values["offset_10"] = 1e-3, -1e-3
    values["noise_2"], values["noise_9"] = 0.3e-3, 0.4e-3
    forward, _ = budget(values)
    values["offset_1"], values["offset_10"] = -1e-3, 1e-3
    values["noise_2"], values["noise_9"] = 0.4e-3, 0.3e-3
    backward, _ = budget(values)
    for sources in (forward, backward):
        assert sources["offset"] == pytest.approx(2e-3 / math.sqrt(12))
        assert sources["noise"] == pytest.approx(0.4e-3)


def test_ktc_of_both_sides():
    values = ideal()
    values["temperature"] = 398.15
    sources, _ = budget(values)
    assert sources["ktc"] == pytest.approx(math.sqrt(2 * 1.380649e-23 * 398.15 / 3.27e-12), rel=1e-3)


# AGREEMENT
def test_largest_difference_in_both_orders():
    assert agreement.largest_difference([10, 20, 30], [10, 22, 29]) == 2
    assert agreement.largest_difference([10, 22, 29], [10, 20, 30]) == 2


def test_unequal_or_empty_records_fail():
    with pytest.raises(SimulationError):
        agreement.largest_difference([1, 2], [1])
    with pytest.raises(SimulationError):
        agreement.largest_difference([], [])


def test_transistor_deck_has_no_relative_path(tmp_path):
    env = {"dir": str(tmp_path), "header": "/corner/header.spice", "netlist": "/corner/cells.spice"}
    deck = agreement.transistor_deck(env)
    assert deck.splitlines()[0].startswith("adc_dc:")
    assert "../" not in deck and "$ROOT" not in (tmp_path / "transistors" / "sar10_logic.spice").read_text()
    assert ".include /corner/header.spice" in deck and ".include /corner/cells.spice" in deck


def test_transistor_deck_keeps_the_configuration_reltol(tmp_path):
    env = {"dir": str(tmp_path), "header": "/corner/header.spice", "netlist": "/corner/cells.spice"}
    deck = agreement.transistor_deck(env)
    assert "reltol=1e-3" not in deck
    assert deck.count(".option xtrtol=7\n") == 1


def test_transistor_deck_without_the_converter_option_fails(tmp_path, monkeypatch):
    deck = tmp_path / "adc_dc.sp"
    deck.write_text(agreement.DECK.read_text().replace(agreement.CONVERTER_OPTION, ".option xtrtol=7 reltol=1e-2"))
    monkeypatch.setattr(agreement, "DECK", deck)
    env = {"dir": str(tmp_path / "run"), "header": "/corner/header.spice", "netlist": "/corner/cells.spice"}
    with pytest.raises(SimulationError, match="expected one"):
        agreement.transistor_deck(env)
