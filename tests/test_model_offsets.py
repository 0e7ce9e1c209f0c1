import pytest

from sar10_extract.ngspice import SimulationError
from sar10_model import offsets
from sar10_extract.offset import track_offset


# WINDOWS
@pytest.mark.parametrize("threshold", [0.11e-3, -0.2e-3, 0.031e-3, -0.002e-3])
def test_narrow_window_ends_in_the_cell_of_the_wide_one(threshold):
    center = -0.359375e-3
    decide = lambda d: d > center + threshold
    wide = track_offset(decide, center, 1e-3, offsets.RESOLUTION_V)
    calls = []
    narrow = track_offset(lambda d: calls.append(d) or decide(d), center, offsets.HALF_WIDTH_V, offsets.RESOLUTION_V)
    assert narrow == pytest.approx(wide, abs=1e-12)
    assert len(calls) == 4


@pytest.mark.parametrize("threshold", [-7.3e-3, -0.359e-3, 0.0e-3, 5.02e-3])
def test_first_window_ends_in_the_cell_of_the_earlier_one(threshold):
    calls = []
    found = track_offset(lambda d: calls.append(d) or d > threshold, 0.0, offsets.FIRST_HALF_WIDTH_V, offsets.RESOLUTION_V)
    assert found == pytest.approx(track_offset(lambda d: d > threshold, 0.0, 16e-3, offsets.RESOLUTION_V), abs=1e-12)
    assert len(calls) == 9


def test_narrow_window_widens_to_a_far_offset():
    found = track_offset(lambda d: d > 0.9e-3, 0.0, offsets.HALF_WIDTH_V, offsets.RESOLUTION_V)
    assert found == pytest.approx(0.9e-3, abs=offsets.RESOLUTION_V / 2)


# STOPS
def decision_text(high, low):
    return f"decision_levels {high} {low}\n"


def test_decide_runs_again_only_while_undecided():
    stops = []
    answers = {8: decision_text(0.7, 0.5), 14: decision_text(1.2, 0.0)}
    assert offsets.decide(lambda stop: stops.append(stop) or answers[stop], 1.2)
    assert stops == [8, 14]
    stops.clear()
    assert not offsets.decide(lambda stop: stops.append(stop) or decision_text(0.0, 1.2), 1.2)
    assert stops == [8]


def test_decide_fails_when_no_stop_decides():
    with pytest.raises(SimulationError):
        offsets.decide(lambda stop: decision_text(0.6, 0.6), 1.2)
    with pytest.raises(SimulationError):
        offsets.decide(lambda stop: "decision_levels 1.2\n", 1.2)


def test_offsets_are_measured_at_both_ends():
    assert offsets.DECISIONS[0] == 1 and offsets.DECISIONS[-1] == 10
    assert list(offsets.DECISIONS) == sorted(set(offsets.DECISIONS))
