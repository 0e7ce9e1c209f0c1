import math

import pytest

from sar10_extract.ngspice import SimulationError
from sar10_model import decision_time


# DECISION TIME
def test_decision_fit_returns_known_t0_and_tau():
    t0, tau = 4.2e-9, 0.35e-9

    def time_of(v):
        return t0 + tau * math.log(1e-3 / v)

    found = decision_time.fit(1e-3, time_of(1e-3), 10e-3, time_of(10e-3))
    assert found == pytest.approx((t0, tau), rel=1e-9)
    found = decision_time.fit(0.1e-3, time_of(0.1e-3), 10e-3, time_of(10e-3))
    assert found == pytest.approx((t0, tau), rel=1e-9)


def test_decision_fit_catches_swapped_inputs():
    with pytest.raises(SimulationError, match="smaller"):
        decision_time.fit(10e-3, 4.0e-9, 1e-3, 4.8e-9)
    with pytest.raises(SimulationError, match="no later"):
        decision_time.fit(1e-3, 4.0e-9, 10e-3, 4.8e-9)


def test_slowest_takes_the_larger_in_both_orders():
    assert decision_time.slowest([(4e-9, 0.3e-9), (5e-9, 0.2e-9)]) == (5e-9, 0.3e-9)
    assert decision_time.slowest([(5e-9, 0.2e-9), (4e-9, 0.3e-9)]) == (5e-9, 0.3e-9)
    with pytest.raises(SimulationError):
        decision_time.slowest([])


def test_decision_sequence_sets_the_latch_first():
    sequence = decision_time.sequence(0.4e-3)
    assert sequence[0][1] is None and sequence[0][0] < 0
    assert [output for _, output in sequence[1:]] == ["q", "qb", "q", "qb"]
    assert sequence[1][0] - 0.4e-3 == pytest.approx(1e-3) and sequence[4][0] - 0.4e-3 == pytest.approx(-10e-3)
