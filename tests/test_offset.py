import math
import os
from pathlib import Path

import pytest

from sar10_extract import comparator, offset
from sar10_extract.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"
STEP = 2 * offset.START_RANGE_V / 2 ** offset.STEPS


def synthetic(threshold):
    return lambda differential: differential > threshold


# BISECTION
@pytest.mark.parametrize("threshold", [1.234e-3, -0.567e-3, 7.9e-3, -15.2e-3])
def test_bisection_finds_known_offset(threshold):
    found = offset.bisect_offset(synthetic(threshold))
    assert abs(found - threshold) <= STEP / 2 + 1e-12
    assert (found > 0) == (threshold > 0)


def test_bisection_catches_swapped_sign():
    with pytest.raises(SimulationError):
        offset.bisect_offset(lambda differential: differential < 1e-3)


def test_bisection_rejects_offset_outside_range():
    with pytest.raises(SimulationError):
        offset.bisect_offset(synthetic(0.05))


def test_bisection_counts_decisions():
    calls = []
    offset.bisect_offset(lambda differential: calls.append(differential) or differential > 0)
    assert len(calls) == offset.STEPS + 2


# TRACKING
@pytest.mark.parametrize("threshold", [0.3e-3, -0.99e-3, 0.999e-3, -0.2e-6, 1.7e-3, -3.1e-3])
def test_tracking_finds_known_offset(threshold):
    calls = []
    found = offset.track_offset(lambda d: calls.append(d) or d > threshold, 0.0, 1e-3)
    assert abs(found - threshold) <= offset.RESOLUTION_V / 2 + 1e-12
    assert (found > 0) == (threshold > 0)
    assert len(calls) <= 18


def test_tracking_costs_one_short_bisection_inside_the_window():
    calls = []
    offset.track_offset(lambda d: calls.append(d) or d > 0.4e-3, 0.3e-3, offset.HALF_WIDTH_V)
    assert len(calls) == math.ceil(math.log2(2 * offset.HALF_WIDTH_V / offset.RESOLUTION_V)) == 6


def test_tracking_follows_the_center():
    found = offset.track_offset(lambda d: d > 5.02e-3, 5.0e-3, 1e-3)
    assert found == pytest.approx(5.02e-3, abs=offset.RESOLUTION_V / 2)


def test_tracking_catches_swapped_sign_and_far_offsets():
    with pytest.raises(SimulationError):
        offset.track_offset(lambda d: d < 0.3e-3, 0.0, 1e-3)
    with pytest.raises(SimulationError, match="widenings"):
        offset.track_offset(lambda d: d > 0.3, 0.0, 1e-3)


def known_offsets(points, rising):
    """Offsets that move by 2 mV over the common modes, up or down towards the lowest."""
    low = min(points.values())
    return {cm: (1 if rising else -1) * 2e-3 * (0.5 - cm) / (0.5 - low) - 0.8e-3 for cm in points.values()}


@pytest.mark.parametrize("rising", [True, False])
def test_common_modes_are_tracked_from_the_top(rising):
    points = offset.common_modes()
    truth = known_offsets(points, rising)
    visited = []

    def decider(cm):
        visited.append(cm)
        return lambda differential: differential > truth[cm]

    found = offset.track_common_modes(decider, points)
    assert visited == sorted(set(visited), reverse=True) and len(visited) == len(points) - 1
    for label, cm in points.items():
        assert abs(found[label] - truth[cm]) <= offset.RESOLUTION_V / 2 + 1e-12
    figures = offset.summarize(found)
    assert figures["offset_change_all_mv"] == pytest.approx(2.0, abs=0.03)
    assert figures["offset_cm_10_mv"] == pytest.approx(1.2 if rising else -2.8, abs=0.02)


def test_tracking_order_takes_each_common_mode_once():
    order = offset.tracking_order(offset.common_modes())
    assert order[:4] == ["0p5", "2", "3", "4"]
    assert "1" not in order and order[-1] == "10" and order.index("0p05") == order.index("5") - 1


# WORST-CASE PICKS
def offsets_with_outlier_below_locked_range():
    values = {label: 0.2e-3 for label in offset.common_modes()}
    values["0p05"] = 0.5e-3
    values["3"] = -0.1e-3
    values["10"] = 2.0e-3
    return values


def test_change_is_the_same_in_both_orders():
    values = [0.3e-3, -0.2e-3, 0.9e-3, 0.1e-3]
    assert offset.offset_change(values) == offset.offset_change(values[::-1]) == pytest.approx(1.1e-3)


def test_summary_keeps_locked_range_apart():
    values = offsets_with_outlier_below_locked_range()
    reversed_values = dict(reversed(list(values.items())))
    for case in (values, reversed_values):
        figures = offset.summarize(case)
        assert figures["offset_change_mv"] == pytest.approx(0.6)
        assert figures["offset_change_all_mv"] == pytest.approx(2.1)
        assert figures["offset_cm_10_mv"] == pytest.approx(2.0)


def test_summary_needs_every_common_mode():
    values = offsets_with_outlier_below_locked_range()
    del values["7"]
    with pytest.raises(SimulationError):
        offset.summarize(values)


def test_decision_common_modes():
    modes = comparator.decision_common_modes()
    assert modes[1] == pytest.approx(0.5)
    assert modes[2] == pytest.approx(0.5 - 0.25 / 1.02)
    assert modes[10] == pytest.approx(0.010761, abs=1e-6)


# SIMULATOR OUTPUT
def test_decision_reads_both_polarities():
    assert comparator.read_decision("decision_levels 1.08 0.0001\n", 1.08) is True
    assert comparator.read_decision("decision_levels 0.0001 1.08\n", 1.08) is False


@pytest.mark.parametrize("name", ["comparator_decision_truncated.log", "comparator_decision_garbled.log",
                                  "comparator_decision_undecided.log"])
def test_bad_decision_output_raises(name):
    with pytest.raises(SimulationError):
        comparator.read_decision((CASES / name).read_text(), 1.08)


def test_missing_decision_raises():
    with pytest.raises(SimulationError):
        comparator.read_decision("", 1.2)


# SLOW DECISIONS
def scripted(outputs):
    stops = []

    def simulate(stop_ns):
        stops.append(stop_ns)
        return outputs[len(stops) - 1]
    return simulate, stops


def test_slow_decision_is_rerun_to_the_long_stop():
    for late, expected in (("decision_levels 1.08 0.0002\n", True), ("decision_levels 0.0002 1.08\n", False)):
        simulate, stops = scripted([(CASES / "comparator_decision_undecided.log").read_text(), late])
        assert offset.decide_with_retry(simulate, 1.08) is expected
        assert stops == [offset.STOP_NS, offset.LONG_STOP_NS]


def test_clean_decision_is_not_rerun():
    simulate, stops = scripted(["decision_levels 0.0002 1.08\n"])
    assert offset.decide_with_retry(simulate, 1.08) is False
    assert stops == [offset.STOP_NS]


def test_decision_still_open_at_the_long_stop_raises():
    undecided = (CASES / "comparator_decision_undecided.log").read_text()
    simulate, stops = scripted([undecided, undecided])
    with pytest.raises(SimulationError):
        offset.decide_with_retry(simulate, 1.08)
    assert len(stops) == 2


def test_garbled_output_is_not_rerun():
    simulate, stops = scripted([(CASES / "comparator_decision_garbled.log").read_text(), "decision_levels 1.08 0\n"])
    with pytest.raises(SimulationError):
        offset.decide_with_retry(simulate, 1.08)
    assert stops == [offset.STOP_NS]


# FAILING RUNS
def test_failing_simulation_exits_nonzero(missing_inputs):
    assert offset.main() == 1


def test_missing_environment_exits_nonzero(monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert offset.main() == 1
