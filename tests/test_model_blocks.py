import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from sar10_extract.ngspice import SimulationError
from sar10_model import blocks, parameters

COEFFICIENTS = {"c0": -1.5e-3, "c1": 2.0e-3, "c2": -1.2e-3, "c3": 0.4e-3, "s0": -5.0e-9, "s1": 0.8e-9, "s2": -0.6e-9}


def instants(count=blocks.SAMPLE_INSTANTS):
    return (np.arange(count) + 1) * blocks.SAMPLE_PERIOD_NS * 1e-9 + 0.3e-6


# SAMPLED ERROR
def test_fit_returns_known_coefficients():
    vin, slope = blocks.source_wave(instants(), 1)
    error = np.array([blocks.sampled_error_at(COEFFICIENTS, v, s) for v, s in zip(vin, slope)])
    fit = blocks.fit_sampled_error(vin, slope, error)
    for name, value in COEFFICIENTS.items():
        assert fit[name] == pytest.approx(value, rel=1e-6, abs=1e-15)
    assert fit["residual_rms"] < 1e-12


def test_fit_keeps_the_sign_of_the_slope_term():
    vin, slope = blocks.source_wave(instants(), -1)
    error = -4e-9 * slope
    fit = blocks.fit_sampled_error(vin, slope, error)
    assert fit["s0"] == pytest.approx(-4e-9, rel=1e-6)
    assert abs(fit["c0"]) < 1e-12


def lagged_plate(tau_at_middle, tau_curvature, sign=1):
    """Held error of a plate that follows the source through a time constant that grows as (vin - 0.5)^2."""
    times = instants()

    def rate(t, plate):
        source, _ = blocks.source_wave([t], sign)
        return (source[0] - plate) / (tau_at_middle + tau_curvature * (source[0] - 0.5) ** 2)

    plate = solve_ivp(rate, (0, times[-1]), [0.5], t_eval=times, rtol=1e-10, atol=1e-13, max_step=2e-9).y[0]
    vin, slope = blocks.source_wave(times, sign)
    return vin, slope, plate - vin


@pytest.mark.parametrize("curvature", [0.8e-9, -0.8e-9])
@pytest.mark.parametrize("sign", [1, -1])
def test_fit_recovers_the_even_slope_term_of_a_lag(curvature, sign):
    # The lag is tau(vin) times the slope, so s2 is minus the curvature of tau. The plate also carries the source's
    # second derivative, which the form has no term for, and which leaves about 13 uV of residual.
    vin, slope, error = lagged_plate(4.9e-9, curvature, sign)
    fit = blocks.fit_sampled_error(vin, slope, error)
    assert fit["s2"] == pytest.approx(-curvature, rel=0.1)
    assert fit["s0"] == pytest.approx(-4.9e-9, rel=0.01)
    assert abs(fit["s1"]) < 0.05e-9
    assert fit["residual_rms"] < 20e-6


def test_fit_of_a_constant_lag_has_no_even_slope_term():
    vin, slope, error = lagged_plate(4.9e-9, 0.0)
    assert abs(blocks.fit_sampled_error(vin, slope, error)["s2"]) < 0.05e-9


def test_fit_rejects_instants_that_do_not_separate_slope():
    vin = np.linspace(0.1, 0.9, 20)
    with pytest.raises(SimulationError, match="separate"):
        blocks.fit_sampled_error(vin, np.zeros_like(vin), np.zeros_like(vin))


def test_fit_rejects_too_few_and_broken_inputs():
    vin, slope = blocks.source_wave(instants(13), 1)
    with pytest.raises(SimulationError, match="too few"):
        blocks.fit_sampled_error(vin, slope, np.zeros_like(vin))
    vin, slope = blocks.source_wave(instants(), 1)
    error = np.zeros_like(vin)
    error[3] = np.nan
    with pytest.raises(SimulationError, match="finite"):
        blocks.fit_sampled_error(vin, slope, error)
    with pytest.raises(SimulationError):
        blocks.fit_sampled_error(vin, slope[:-1], error[:-1] * 0)


def test_source_covers_range_and_slopes():
    t = np.linspace(0, blocks.record_s(), 20001)
    value, slope = blocks.source_wave(t, 1)
    assert 0 < value.min() < 0.04 and 0.96 < value.max() < 1
    assert slope.max() > 1.4e6 and slope.min() < -1.4e6
    numeric = np.gradient(value, t)
    assert np.max(np.abs(numeric - slope)) < 1e-3 * np.max(np.abs(slope))
    other, _ = blocks.source_wave(t, -1)
    assert np.allclose(value + other, 1.0)


def test_source_expression_matches_the_wave():
    expression = blocks.source_expression(1).removeprefix("v = ")
    t = 3.37e-6
    value = eval(expression, {"cos": math.cos, "sin": math.sin, "time": t})
    assert value == pytest.approx(float(blocks.source_wave([t], 1)[0][0]), abs=1e-9)


# STEPS
def test_steps_from_levels():
    levels = {8: 1.0, 7: 0.51, 6: 0.265, 5: 0.14, 4: 0.08, 3: 0.05, 2: 0.034, 1: 0.026, 0: 0.022, -1: 0.020}
    steps = blocks.steps_from_levels(levels)
    assert steps[8] == pytest.approx(0.49)
    assert steps[0] == pytest.approx(0.002)
    assert sum(steps.values()) == pytest.approx(0.98)


def test_steps_need_every_level():
    with pytest.raises(SimulationError, match="before bits"):
        blocks.steps_from_levels({8: 1.0, 7: 0.5, -1: 0.0})


def test_capacitance_from_known_charge():
    assert blocks.capacitance_from_charge(20e-15, 0.997, 0.997 + 20e-15 / 3.3e-12) == pytest.approx(3.3e-12)
    with pytest.raises(SimulationError):
        blocks.capacitance_from_charge(20e-15, 0.5, 0.4999)


def test_decision_common_modes_follow_the_steps():
    steps = {side: {bit: 0.49 / 2 ** (8 - bit) for bit in range(9)} for side in "pn"}
    steps["n"][8] = 0.47
    cm = blocks.decision_common_modes(0.4985, steps)
    assert cm[1] == 0.4985
    assert cm[2] == pytest.approx(0.4985 - (0.49 + 0.47) / 4)
    assert cm[3] == pytest.approx(cm[2] - 0.245 / 2)
    assert list(cm) == list(range(1, 11))
    assert all(later < earlier for earlier, later in zip(list(cm.values()), list(cm.values())[1:]))


# LEAKAGE
def test_window_mean_gives_known_rate():
    t = np.linspace(0, 1.3e-6, 1301)
    current = 1e-12 + 2e-12 * (t > 0.5e-6)
    current[510] = 5e-9
    mean = blocks.window_mean(t, current, 0.52e-6, 1.25e-6)
    assert mean == pytest.approx(3e-12, rel=1e-9)
    assert mean / 3e-12 * 1 == pytest.approx(1.0)


def test_window_mean_of_a_ramp_on_uneven_points():
    t = np.sort(np.concatenate([np.linspace(0, 1e-6, 50), [0.3337e-6, 0.77e-6]]))
    mean = blocks.window_mean(t, 4e6 * t, 0.2e-6, 0.8e-6)
    assert mean == pytest.approx(4e6 * 0.5e-6, rel=1e-9)


def test_window_mean_rejects_a_window_outside_the_record():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(SimulationError, match="outside"):
        blocks.window_mean(t, t, 0.5e-6, 1.2e-6)
    with pytest.raises(SimulationError, match="rise"):
        blocks.window_mean(t[::-1], t, 0.1e-6, 0.2e-6)


# KICK
def test_kick_points_stop_at_the_reachable_sum():
    points = blocks.kick_points()
    assert len(points) == 19
    assert (4, 1) in points and (1, 4) in points and (3, 3) not in points


def test_kick_fill_keeps_the_difference():
    measured = {(i, j): 1e-3 * (i - j) + 1e-5 * (i + j) for i, j in blocks.kick_points()}
    filled = blocks.fill_kicks(measured)
    assert len(filled) == 25
    assert filled[(4, 3)] == measured[(3, 2)]
    assert filled[(3, 4)] == measured[(2, 3)]
    assert filled[(4, 4)] == measured[(2, 2)]
    assert filled[(2, 4)] == measured[(1, 3)]
    assert all(filled[point] == value for point, value in measured.items())


def test_kick_fill_fails_on_a_hole():
    measured = {(i, j): 0.0 for i, j in blocks.kick_points() if (i, j) != (0, 2)}
    with pytest.raises(SimulationError):
        blocks.fill_kicks(measured)


# OFFSET
@pytest.mark.parametrize("threshold", [0.3e-3, -0.99e-3, 0.999e-3, -0.2e-6, 1.7e-3, -3.1e-3])
def test_tracking_finds_known_offset(threshold):
    calls = []
    found = blocks.track_offset(lambda d: calls.append(d) or d > threshold, 0.0, 1e-3)
    assert abs(found - threshold) <= blocks.RESOLUTION_V / 2 + 1e-12
    assert len(calls) <= 16


def test_tracking_costs_six_decisions_inside_the_window():
    calls = []
    blocks.track_offset(lambda d: calls.append(d) or d > 0.4e-3, 0.1e-3, 1e-3)
    assert len(calls) == 6


def test_tracking_follows_the_center():
    found = blocks.track_offset(lambda d: d > 5.02e-3, 5.0e-3, 1e-3)
    assert found == pytest.approx(5.02e-3, abs=blocks.RESOLUTION_V / 2)


def test_tracking_catches_swapped_sign_and_far_offsets():
    with pytest.raises(SimulationError):
        blocks.track_offset(lambda d: d < 0.3e-3, 0.0, 1e-3)
    with pytest.raises(SimulationError, match="widenings"):
        blocks.track_offset(lambda d: d > 0.3, 0.0, 1e-3)


# DECISION TIME
def test_decision_fit_returns_known_t0_and_tau():
    t0, tau = 4.2e-9, 0.35e-9

    def time_of(v):
        return t0 + tau * math.log(1e-3 / v)

    found = blocks.fit_decision_time(1e-3, time_of(1e-3), 10e-3, time_of(10e-3))
    assert found == pytest.approx((t0, tau), rel=1e-9)
    found = blocks.fit_decision_time(0.1e-3, time_of(0.1e-3), 10e-3, time_of(10e-3))
    assert found == pytest.approx((t0, tau), rel=1e-9)


def test_decision_fit_catches_swapped_inputs():
    with pytest.raises(SimulationError, match="smaller"):
        blocks.fit_decision_time(10e-3, 4.0e-9, 1e-3, 4.8e-9)
    with pytest.raises(SimulationError, match="no later"):
        blocks.fit_decision_time(1e-3, 4.0e-9, 10e-3, 4.8e-9)


def test_slowest_takes_the_larger_in_both_orders():
    assert blocks.slowest([(4e-9, 0.3e-9), (5e-9, 0.2e-9)]) == (5e-9, 0.3e-9)
    assert blocks.slowest([(5e-9, 0.2e-9), (4e-9, 0.3e-9)]) == (5e-9, 0.3e-9)
    with pytest.raises(SimulationError):
        blocks.slowest([])


def test_decision_sequence_sets_the_latch_first():
    sequence = blocks.decision_sequence(0.4e-3)
    assert sequence[0][1] is None and sequence[0][0] < 0
    assert [output for _, output in sequence[1:]] == ["q", "qb", "q", "qb"]
    assert sequence[1][0] - 0.4e-3 == pytest.approx(1e-3) and sequence[4][0] - 0.4e-3 == pytest.approx(-10e-3)


# SUMMARY
def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert blocks.worst([("a", 1.0), ("b", -3.0)]) == ("b", -3.0)
    assert blocks.worst([("b", -3.0), ("a", 1.0)]) == ("b", -3.0)
    with pytest.raises(ValueError):
        blocks.worst([])


def test_read_values_refuses_a_missing_figure():
    text = "got_before_p_1 = 0.5\n"
    assert blocks.read_values(text, ["before_p_1"]) == {"before_p_1": 0.5}
    with pytest.raises(SimulationError, match="never printed"):
        blocks.read_values(text + "got_before_p_2 =\n", ["before_p_1", "before_p_2"])


# WHOLE SET
def fake_parts(monkeypatch, calls):
    steps = {side: {bit: 0.4889 / 2 ** (8 - bit) for bit in range(9)} for side in "pn"}
    fit = dict(COEFFICIENTS, residual_rms=0.0, slope_max=1.4e6)
    monkeypatch.setattr(blocks, "measure_steps", lambda env: {"steps": steps, "ctop": {"p": 3.3e-12, "n": 3.4e-12}})
    monkeypatch.setattr(blocks, "measure_sampled_error", lambda env: {"p": fit, "n": fit})
    monkeypatch.setattr(blocks, "measure_leakage", lambda env, ctop: {
        side: {(i, j): -10.0 * (i + 1) for i in range(5) for j in range(3)} for side in "pn"})
    monkeypatch.setattr(blocks, "measure_kick", lambda env: {(i, j): 1e-3 * (i - j) for i in range(5) for j in range(5)})
    # The n array's kicks are 10 % larger than the mirror of the p array's, and its lifts 20 % smaller.
    monkeypatch.setattr(blocks, "measure_kick_bits", lambda env, cm: (
        {k: {"p": {bit: -1e-5 * 2 ** bit * k for bit in parameters.switched_bits(k)},
             "n": {bit: 1.1e-5 * 2 ** bit * k for bit in parameters.switched_bits(k)}}
         for k in parameters.KICK_DECISIONS},
        {k: {"p": {bit: -0.6e-5 * 2 ** bit for bit in parameters.switched_bits(k)},
             "n": {bit: -0.48e-5 * 2 ** bit for bit in parameters.switched_bits(k)}}
         for k in parameters.KICK_DECISIONS},
        {k: 0.03 - 0.001 * k for k in parameters.KICK_DECISIONS}))
    monkeypatch.setattr(blocks, "measure_offsets", lambda env, cm: ({k: 1e-4 * k for k in cm}, 64))
    monkeypatch.setattr(blocks, "measure_decision_time", lambda env, cm, offset: (
        calls.append(("decision", cm, offset)) or ((3e-9, 0.25e-9), {})))
    monkeypatch.setattr(blocks, "measure_noise", lambda env, cm: calls.append(cm) or {k: 2e-4 for k in cm})


ENV = {"vref": "1.0", "temp": "27", "vdd": "1.2", "dir": "unused"}


def test_measure_fills_every_name(monkeypatch):
    calls = []
    fake_parts(monkeypatch, calls)
    values = blocks.measure(ENV)
    assert len(calls) == 2
    assert values["noise_4"] == 2e-4
    assert values["temperature"] == pytest.approx(300.15)
    assert values["cm_1"] == pytest.approx(0.5 + COEFFICIENTS["c0"])
    assert values["cm_2"] == pytest.approx(values["cm_1"] - 0.4889 / 2)
    assert values["ctop_n"] == 3.4e-12 and values["offset_10"] == pytest.approx(1e-3)


def test_measure_without_noise_writes_zeros(monkeypatch):
    calls = []
    fake_parts(monkeypatch, calls)
    values = blocks.measure(ENV, noise=False)
    assert [call[0] for call in calls] == ["decision"]
    assert all(values[f"noise_{k}"] == 0.0 for k in range(1, 11))


def test_measure_fills_the_bit_pattern_tables(monkeypatch):
    calls = []
    fake_parts(monkeypatch, calls)
    values = blocks.measure(ENV, noise=False)
    assert values["kick_bit_8_at_2"] == pytest.approx(-1e-5 * 256 * 2)
    assert values["kick_bit_0_at_10"] == pytest.approx(-1e-5 * 10)
    assert values["lift_bit_7_at_3"] == pytest.approx(-0.6e-5 * 128)
    assert values["lift_at_4"] == pytest.approx(0.026) and values["lift_at_10"] == pytest.approx(0.02)
    assert "kick_bit_7_at_2" not in values and "lift_bit_2_at_7" not in values


def test_measure_keeps_the_n_array_apart(monkeypatch):
    calls = []
    fake_parts(monkeypatch, calls)
    values = blocks.measure(ENV, noise=False)
    assert values["kick_n_bit_8_at_2"] == pytest.approx(1.1e-5 * 256 * 2)
    assert values["kick_n_bit_0_at_10"] == pytest.approx(1.1e-5 * 10)
    assert values["lift_n_bit_7_at_3"] == pytest.approx(-0.48e-5 * 128)
    assert values["kick_bit_8_at_2"] == pytest.approx(-1e-5 * 256 * 2)
    assert "kick_n_bit_7_at_2" not in values and "lift_n_bit_2_at_7" not in values


def test_decision_time_is_taken_at_the_lifted_last_common_mode(monkeypatch):
    calls = []
    fake_parts(monkeypatch, calls)
    values = blocks.measure(ENV, noise=False)
    (_, cm, offset), = calls
    kicks = {side: {bit: values[f"kick_{prefix}bit_{bit}_at_10"] for bit in range(9)}
             for side, prefix in (("p", ""), ("n", "n_"))}
    lifts = {side: {bit: values[f"lift_{prefix}bit_{bit}_at_10"] for bit in range(9)}
             for side, prefix in (("p", ""), ("n", "n_"))}
    lifted = values["cm_10"] + blocks.pattern_kick(kicks, lifts, 0.02, range(8), [8])[1]
    mirrored = {"p": kicks["p"], "n": {bit: -kick for bit, kick in kicks["p"].items()}}
    lifted_mirror = values["cm_10"] + blocks.pattern_kick(mirrored, {"p": lifts["p"], "n": lifts["p"]}, 0.02,
                                                           range(8), [8])[1]
    assert cm == pytest.approx(lifted)
    assert values["cm_10"] < cm < values["cm_10"] + 0.02
    assert cm != pytest.approx(lifted_mirror, abs=1e-7)
    common_modes = {k: values[f"cm_{k}"] for k in range(1, 11)}
    offsets = {k: 1e-4 * k for k in range(1, 11)}
    assert offset == pytest.approx(blocks.along_common_mode(offsets, common_modes, lifted))
    assert offset < 1e-3


# TABLES IN COMMON MODE
def test_along_common_mode_interpolates_and_holds_the_ends():
    common_modes = {2: 0.25, 4: 0.07, 7: 0.02, 10: 0.01}
    table = {2: 4.0, 4: 1.0, 7: 3.0, 10: -1.0}
    assert blocks.along_common_mode(table, common_modes, 0.16) == pytest.approx(2.5)
    assert blocks.along_common_mode(table, common_modes, 0.015) == pytest.approx(1.0)
    assert blocks.along_common_mode(table, common_modes, 0.4) == 4.0
    assert blocks.along_common_mode(table, common_modes, 0.0) == -1.0
    assert blocks.along_common_mode(table, common_modes, 0.07) == pytest.approx(1.0)


def test_along_common_mode_ignores_the_order_of_the_table():
    common_modes = {2: 0.25, 4: 0.07, 7: 0.02, 10: 0.01}
    forward = {2: 4.0, 4: 1.0, 7: 3.0, 10: -1.0}
    backward = dict(reversed(list(forward.items())))
    for common in (0.3, 0.2, 0.05, 0.012, 0.001):
        assert blocks.along_common_mode(backward, common_modes, common) == \
            blocks.along_common_mode(forward, common_modes, common)
    with pytest.raises(SimulationError):
        blocks.along_common_mode({}, common_modes, 0.1)


def test_switched_bits_follow_the_decisions():
    assert parameters.switched_bits(1) == []
    assert parameters.switched_bits(2) == [8]
    assert parameters.switched_bits(4) == [8, 7, 6]
    assert parameters.switched_bits(10) == list(range(8, -1, -1))


# BIT-PATTERN KICK
KICKS = {8: -5.0e-3, 7: -5.0e-3, 6: -1.0e-3}
LIFTS = {8: -2.5e-3, 7: -2.5e-3, 6: -0.4e-3}


def mirror(kicks, lifts):
    """Tables of both arrays with the n array's bits as the mirror of the p array's."""
    return {"p": kicks, "n": {bit: -kick for bit, kick in kicks.items()}}, {"p": lifts, "n": dict(lifts)}


def test_pattern_kick_of_one_bit_is_its_own_change():
    kicks, lifts = mirror(KICKS, LIFTS)
    assert blocks.pattern_kick(kicks, lifts, 10e-3, [8], []) == pytest.approx((-5.0e-3, 10e-3 - 2.5e-3))
    assert blocks.pattern_kick(kicks, lifts, 10e-3, [], [8]) == pytest.approx((5.0e-3, 10e-3 - 2.5e-3))
    assert blocks.pattern_kick(kicks, lifts, 10e-3, [], []) == pytest.approx((0.0, 10e-3))


def test_pattern_kick_combines_own_bits_in_the_reciprocal():
    # Bits 8 and 7 each leave their plate at 5 mV of 10 mV, so together they leave 1 / (1/10 + 2/10) mV.
    differential, lift = blocks.pattern_kick(*mirror(KICKS, LIFTS), 10e-3, [8, 7], [])
    assert differential == pytest.approx(10e-3 / 3 - 10e-3)
    assert lift == pytest.approx((10e-3 / 3 + 10e-3) / 2)


def test_pattern_kick_takes_the_other_array_in_the_reciprocal_too():
    # Bit 6 alone moves its own plate by -0.9 mV and the other by +0.1 mV.
    kicks, lifts = mirror(KICKS, LIFTS)
    differential, _ = blocks.pattern_kick(kicks, lifts, 10e-3, [8], [6])
    rise_p = 1 / (1 / 10e-3 + (1 / 5e-3 - 1 / 10e-3) + (1 / 10.1e-3 - 1 / 10e-3))
    rise_n = 9.1e-3
    assert differential == pytest.approx(rise_p - rise_n)
    assert differential != pytest.approx((5e-3 + 0.1e-3) - (10e-3 - 0.9e-3), abs=1e-7)
    swapped, _ = blocks.pattern_kick(kicks, lifts, 10e-3, [6], [8])
    assert swapped == pytest.approx(-differential)


def test_pattern_kick_takes_the_n_array_from_its_own_tables():
    # Bit 8 of the n array alone takes 6 mV off the n plate and 1 mV off the p plate, where the mirror of the p
    # array's bit 8 gives 5 mV and none.
    kicks = {"p": KICKS, "n": {8: 5.0e-3, 7: 5.0e-3, 6: 1.0e-3}}
    lifts = {"p": LIFTS, "n": {8: -3.5e-3, 7: -2.5e-3, 6: -0.4e-3}}
    assert blocks.pattern_kick(kicks, lifts, 10e-3, [], [8]) == pytest.approx((5.0e-3, 10e-3 - 3.5e-3))
    differential, lift = blocks.pattern_kick(kicks, lifts, 10e-3, [7], [8])
    rise_p = 1 / (1 / 5e-3 + (1 / 9e-3 - 1 / 10e-3))
    rise_n = 1 / (1 / 4e-3 + (1 / 10e-3 - 1 / 10e-3))
    assert differential == pytest.approx(rise_p - rise_n)
    assert lift == pytest.approx((rise_p + rise_n) / 2)
    mirrored, _ = blocks.pattern_kick(*mirror(KICKS, LIFTS), 10e-3, [7], [8])
    assert mirrored == pytest.approx(0.0, abs=1e-12)
    assert differential > 0.5e-3
    reversed_sides, _ = blocks.pattern_kick(kicks, lifts, 10e-3, [8], [7])
    assert reversed_sides != pytest.approx(-differential, abs=1e-6)


def test_pattern_kick_refuses_a_lift_that_is_not_positive():
    with pytest.raises(SimulationError):
        blocks.pattern_kick(*mirror(KICKS, LIFTS), 0.0, [8], [])
    with pytest.raises(SimulationError):
        blocks.pattern_kick(*mirror(KICKS, LIFTS), 4e-3, [8], [])
    lifts = {"p": LIFTS, "n": {8: -8.0e-3, 7: -2.5e-3, 6: -0.4e-3}}
    with pytest.raises(SimulationError):
        blocks.pattern_kick(mirror(KICKS, LIFTS)[0], lifts, 10e-3, [], [])


def test_held_arrays_give_every_bit_of_both_arrays_its_own_source():
    deck = blocks.held_arrays()
    for side in "pn":
        for bit in range(9):
            assert f"vb{side}{bit} b{side}{bit}_in 0 dc 0" in deck
            assert f"xb{side}{bit} d{side}{bit} b{side}{bit}_in vddd vss sg13g2_buf_1" in deck
    assert "dn8 vss vddd" not in deck


# KICK READING
def test_read_kick_needs_both_figures():
    assert blocks.read_kick("got_kick = -5.4e-3\ngot_lift = 2.9e-2\n", 0.01, 0.01) == (-5.4e-3, 2.9e-2)
    with pytest.raises(SimulationError):
        blocks.read_kick("got_kick = -5.4e-3\n", 0.01, 0.01)


def test_read_kick_of_a_point_that_did_not_evaluate():
    assert blocks.read_kick("echo no_evaluation\nno_evaluation\n", 0.75, 0.75) is None
    with pytest.raises(SimulationError, match="did not evaluate"):
        blocks.read_kick("echo no_evaluation\nno_evaluation\n", 0.5, 0.25)
