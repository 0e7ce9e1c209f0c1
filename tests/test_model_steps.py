import pytest

from sar10_extract.ngspice import SimulationError
from sar10_model import parameters, steps


# STEPS
def test_steps_from_levels():
    levels = {8: 1.0, 7: 0.51, 6: 0.265, 5: 0.14, 4: 0.08, 3: 0.05, 2: 0.034, 1: 0.026, 0: 0.022, -1: 0.020}
    falls = steps.steps_from_levels(levels)
    assert falls[8] == pytest.approx(0.49)
    assert falls[0] == pytest.approx(0.002)
    assert sum(falls.values()) == pytest.approx(0.98)


def test_steps_need_every_level():
    with pytest.raises(SimulationError, match="before bits"):
        steps.steps_from_levels({8: 1.0, 7: 0.5, -1: 0.0})


def test_capacitance_from_known_charge():
    assert steps.capacitance_from_charge(20e-15, 0.997, 0.997 + 20e-15 / 3.3e-12) == pytest.approx(3.3e-12)
    with pytest.raises(SimulationError):
        steps.capacitance_from_charge(20e-15, 0.5, 0.4999)


def test_decision_common_modes_follow_the_steps():
    falls = {side: {bit: 0.49 / 2 ** (8 - bit) for bit in range(9)} for side in "pn"}
    falls["n"][8] = 0.47
    cm = steps.decision_common_modes(0.4985, falls)
    assert cm[1] == 0.4985
    assert cm[2] == pytest.approx(0.4985 - (0.49 + 0.47) / 4)
    assert cm[3] == pytest.approx(cm[2] - 0.245 / 2)
    assert list(cm) == list(range(1, 11))
    assert all(later < earlier for earlier, later in zip(list(cm.values()), list(cm.values())[1:]))


# TABLES IN COMMON MODE
def test_along_common_mode_interpolates_and_holds_the_ends():
    common_modes = {2: 0.25, 4: 0.07, 7: 0.02, 10: 0.01}
    table = {2: 4.0, 4: 1.0, 7: 3.0, 10: -1.0}
    assert steps.along_common_mode(table, common_modes, 0.16) == pytest.approx(2.5)
    assert steps.along_common_mode(table, common_modes, 0.015) == pytest.approx(1.0)
    assert steps.along_common_mode(table, common_modes, 0.4) == 4.0
    assert steps.along_common_mode(table, common_modes, 0.0) == -1.0
    assert steps.along_common_mode(table, common_modes, 0.07) == pytest.approx(1.0)


def test_along_common_mode_ignores_the_order_of_the_table():
    common_modes = {2: 0.25, 4: 0.07, 7: 0.02, 10: 0.01}
    forward = {2: 4.0, 4: 1.0, 7: 3.0, 10: -1.0}
    backward = dict(reversed(list(forward.items())))
    for common in (0.3, 0.2, 0.05, 0.012, 0.001):
        assert steps.along_common_mode(backward, common_modes, common) == \
            steps.along_common_mode(forward, common_modes, common)
    with pytest.raises(SimulationError):
        steps.along_common_mode({}, common_modes, 0.1)


# DECISIONS
def test_switched_bits_follow_the_decisions():
    assert parameters.switched_bits(1) == []
    assert parameters.switched_bits(2) == [8]
    assert parameters.switched_bits(4) == [8, 7, 6]
    assert parameters.switched_bits(10) == list(range(8, -1, -1))


# DECISIONS READ ALONG COMMON MODE
COMMON_MODES = {1: 0.4985, 2: 0.254, 3: 0.1318, 4: 0.0707, 5: 0.0401, 6: 0.0248, 7: 0.0172, 8: 0.0134, 9: 0.0115,
                10: 0.0105}
MEASURED = (1, 2, 4, 6, 10)


def test_unmeasured_decisions_lie_on_the_line_between_measured_ones():
    # A figure that falls by 1 uV for every mV of common mode is read exactly at every decision.
    table = {k: 0.31e-3 - COMMON_MODES[k] * 1e-3 for k in MEASURED}
    filled = steps.fill_decisions(table, COMMON_MODES, MEASURED)
    assert list(filled) == list(COMMON_MODES)
    for k, cm in COMMON_MODES.items():
        assert filled[k] == pytest.approx(0.31e-3 - cm * 1e-3, rel=1e-12)
    assert all(filled[k] == table[k] for k in MEASURED)


def test_unmeasured_decision_takes_the_nearer_neighbour_more():
    table = {k: 0.2e-3 for k in MEASURED} | {6: 0.30e-3, 10: 0.31e-3}
    filled = steps.fill_decisions(table, COMMON_MODES, MEASURED)
    assert 0.30e-3 < filled[7] < filled[8] < filled[9] < 0.31e-3
    assert filled[9] - 0.30e-3 > 0.31e-3 - filled[9]


def test_only_measured_decisions_are_read():
    table = {k: 1.0 for k in MEASURED} | {8: -5.0}
    assert steps.fill_decisions(table, COMMON_MODES, MEASURED)[8] == pytest.approx(1.0)


def test_a_missing_measured_decision_fails():
    table = {k: 0.3e-3 for k in MEASURED if k != 6}
    with pytest.raises(SimulationError, match="decisions \\[6\\]"):
        steps.fill_decisions(table, COMMON_MODES, MEASURED)
