import numpy as np
import pytest

from sar10_extract.ngspice import SimulationError
from sar10_model import leakage


# LEAKAGE
def test_window_mean_gives_known_rate():
    t = np.linspace(0, 1.3e-6, 1301)
    current = 1e-12 + 2e-12 * (t > 0.5e-6)
    current[510] = 5e-9
    mean = leakage.window_mean(t, current, 0.52e-6, 1.25e-6)
    assert mean == pytest.approx(3e-12, rel=1e-9)
    assert mean / 3e-12 * 1 == pytest.approx(1.0)


def test_window_mean_of_a_ramp_on_uneven_points():
    t = np.sort(np.concatenate([np.linspace(0, 1e-6, 50), [0.3337e-6, 0.77e-6]]))
    mean = leakage.window_mean(t, 4e6 * t, 0.2e-6, 0.8e-6)
    assert mean == pytest.approx(4e6 * 0.5e-6, rel=1e-9)


def test_window_mean_rejects_a_window_outside_the_record():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(SimulationError, match="outside"):
        leakage.window_mean(t, t, 0.5e-6, 1.2e-6)
    with pytest.raises(SimulationError, match="rise"):
        leakage.window_mean(t[::-1], t, 0.1e-6, 0.2e-6)
