import pytest

from sar10_extract.ngspice import SimulationError
from sar10_model import kick


# KICK
def test_kick_points_stop_at_the_reachable_sum():
    points = kick.points()
    assert len(points) == 19
    assert (4, 1) in points and (1, 4) in points and (3, 3) not in points


def test_kick_fill_keeps_the_difference():
    measured = {(i, j): 1e-3 * (i - j) + 1e-5 * (i + j) for i, j in kick.points()}
    filled = kick.fill(measured)
    assert len(filled) == 25
    assert filled[(4, 3)] == measured[(3, 2)]
    assert filled[(3, 4)] == measured[(2, 3)]
    assert filled[(4, 4)] == measured[(2, 2)]
    assert filled[(2, 4)] == measured[(1, 3)]
    assert all(filled[point] == value for point, value in measured.items())


def test_kick_fill_fails_on_a_hole():
    measured = {(i, j): 0.0 for i, j in kick.points() if (i, j) != (0, 2)}
    with pytest.raises(SimulationError):
        kick.fill(measured)


# KICK READING
def test_read_kick_needs_both_figures():
    assert kick.read("got_kick = -5.4e-3\ngot_lift = 2.9e-2\n", 0.01, 0.01) == (-5.4e-3, 2.9e-2)
    with pytest.raises(SimulationError):
        kick.read("got_kick = -5.4e-3\n", 0.01, 0.01)


def test_read_kick_of_a_point_that_did_not_evaluate():
    assert kick.read("echo no_evaluation\nno_evaluation\n", 0.75, 0.75) is None
    with pytest.raises(SimulationError, match="did not evaluate"):
        kick.read("echo no_evaluation\nno_evaluation\n", 0.5, 0.25)


# STOPS
class FakeSession:
    """Answers each evaluation from stop_ns, recording the stops asked for."""

    def __init__(self, answers):
        self.answers = answers
        self.stops = []

    def command(self, commands):
        stop = next(float(line.split()[2].removesuffix("n")) for line in commands if line.startswith("tran "))
        self.stops.append(stop)
        return self.answers[stop]


EVALUATED = "got_kick = -5.4e-3\ngot_lift = 2.9e-2\ngot_trip = 1.87e-9\n"
LATE = EVALUATED.replace("1.87e-9", "2.61e-9")
NONE = "echo no_evaluation\nno_evaluation\n"


def test_evaluate_stops_short_when_the_outputs_trip():
    session = FakeSession({kick.STOP_NS: EVALUATED})
    assert kick.evaluate(session, 0.25, 0.5) == (-5.4e-3, 2.9e-2)
    assert session.stops == [kick.STOP_NS]


def test_evaluate_runs_to_the_long_stop_before_calling_a_point_dead():
    late = FakeSession({kick.STOP_NS: NONE, kick.LONG_STOP_NS: EVALUATED})
    assert kick.evaluate(late, 0.25, 0.5) == (-5.4e-3, 2.9e-2)
    assert late.stops == [kick.STOP_NS, kick.LONG_STOP_NS]
    assert kick.evaluate(FakeSession({kick.STOP_NS: NONE, kick.LONG_STOP_NS: NONE}), 1.0, 0.25) is None
    with pytest.raises(SimulationError, match="did not evaluate"):
        kick.evaluate(FakeSession({kick.STOP_NS: NONE, kick.LONG_STOP_NS: NONE}), 0.5, 0.5)


def test_evaluate_runs_a_late_trip_again_to_the_long_stop():
    session = FakeSession({kick.STOP_NS: LATE, kick.LONG_STOP_NS: EVALUATED})
    assert kick.evaluate(session, 0.75, 0.5) == (-5.4e-3, 2.9e-2)
    assert session.stops == [kick.STOP_NS, kick.LONG_STOP_NS]
    early = FakeSession({kick.STOP_NS: LATE.replace("2.61e-9", "2.49e-9")})
    kick.evaluate(early, 0.75, 0.5)
    assert early.stops == [kick.STOP_NS]


def test_evaluate_needs_the_trip():
    with pytest.raises(SimulationError):
        kick.evaluate(FakeSession({kick.STOP_NS: "got_kick = -5.4e-3\ngot_lift = 2.9e-2\n"}), 0.01, 0.01)
