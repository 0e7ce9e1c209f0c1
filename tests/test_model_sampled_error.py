import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from sar10_extract.ngspice import SimulationError
from sar10_model import sampled_error

COEFFICIENTS = {"c0": -1.5e-3, "c1": 2.0e-3, "c2": -1.2e-3, "c3": 0.4e-3, "s0": -5.0e-9, "s1": 0.8e-9, "s2": -0.6e-9}


def instants(count=sampled_error.INSTANTS):
    return (np.arange(count) + 1) * sampled_error.PERIOD_NS * 1e-9 + 0.3e-6


# SAMPLED ERROR
def test_fit_returns_known_coefficients():
    vin, slope = sampled_error.source_wave(instants(), 1)
    error = np.array([sampled_error.error_at(COEFFICIENTS, v, s) for v, s in zip(vin, slope)])
    fit = sampled_error.fit(vin, slope, error)
    for name, value in COEFFICIENTS.items():
        assert fit[name] == pytest.approx(value, rel=1e-6, abs=1e-15)
    assert fit["residual_rms"] < 1e-12


def test_fit_keeps_the_sign_of_the_slope_term():
    vin, slope = sampled_error.source_wave(instants(), -1)
    error = -4e-9 * slope
    fit = sampled_error.fit(vin, slope, error)
    assert fit["s0"] == pytest.approx(-4e-9, rel=1e-6)
    assert abs(fit["c0"]) < 1e-12


def lagged_plate(tau_at_middle, tau_curvature, sign=1):
    """Held error of a plate that follows the source through a time constant that grows as (vin - 0.5)^2."""
    times = instants()

    def rate(t, plate):
        source, _ = sampled_error.source_wave([t], sign)
        return (source[0] - plate) / (tau_at_middle + tau_curvature * (source[0] - 0.5) ** 2)

    plate = solve_ivp(rate, (0, times[-1]), [0.5], t_eval=times, rtol=1e-10, atol=1e-13, max_step=2e-9).y[0]
    vin, slope = sampled_error.source_wave(times, sign)
    return vin, slope, plate - vin


@pytest.mark.parametrize("curvature", [0.8e-9, -0.8e-9])
@pytest.mark.parametrize("sign", [1, -1])
def test_fit_recovers_the_even_slope_term_of_a_lag(curvature, sign):
    # The lag is tau(vin) times the slope, so s2 is minus the curvature of tau. The plate also carries the source's
    # second derivative, which the form has no term for, and which leaves about 13 uV of residual.
    vin, slope, error = lagged_plate(4.9e-9, curvature, sign)
    fit = sampled_error.fit(vin, slope, error)
    assert fit["s2"] == pytest.approx(-curvature, rel=0.1)
    assert fit["s0"] == pytest.approx(-4.9e-9, rel=0.01)
    assert abs(fit["s1"]) < 0.05e-9
    assert fit["residual_rms"] < 20e-6


def test_fit_of_a_constant_lag_has_no_even_slope_term():
    vin, slope, error = lagged_plate(4.9e-9, 0.0)
    assert abs(sampled_error.fit(vin, slope, error)["s2"]) < 0.05e-9


def test_fit_rejects_instants_that_do_not_separate_slope():
    vin = np.linspace(0.1, 0.9, 20)
    with pytest.raises(SimulationError, match="separate"):
        sampled_error.fit(vin, np.zeros_like(vin), np.zeros_like(vin))


def test_fit_rejects_too_few_and_broken_inputs():
    vin, slope = sampled_error.source_wave(instants(13), 1)
    with pytest.raises(SimulationError, match="too few"):
        sampled_error.fit(vin, slope, np.zeros_like(vin))
    vin, slope = sampled_error.source_wave(instants(), 1)
    error = np.zeros_like(vin)
    error[3] = np.nan
    with pytest.raises(SimulationError, match="finite"):
        sampled_error.fit(vin, slope, error)
    with pytest.raises(SimulationError):
        sampled_error.fit(vin, slope[:-1], error[:-1] * 0)


def test_source_covers_range_and_slopes():
    t = np.linspace(0, sampled_error.record_s(), 20001)
    value, slope = sampled_error.source_wave(t, 1)
    assert 0 < value.min() < 0.04 and 0.96 < value.max() < 1
    assert slope.max() > 1.4e6 and slope.min() < -1.4e6
    numeric = np.gradient(value, t)
    assert np.max(np.abs(numeric - slope)) < 1e-3 * np.max(np.abs(slope))
    other, _ = sampled_error.source_wave(t, -1)
    assert np.allclose(value + other, 1.0)


def test_source_expression_matches_the_wave():
    expression = sampled_error.source_expression(1).removeprefix("v = ")
    t = 3.37e-6
    value = eval(expression, {"cos": math.cos, "sin": math.sin, "time": t})
    assert value == pytest.approx(float(sampled_error.source_wave([t], 1)[0][0]), abs=1e-9)
