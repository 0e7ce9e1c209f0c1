import pytest

from sar10_extract.ngspice import SimulationError
from sar10_model import noise, parameters


def test_noise_is_measured_at_the_first_and_last_decision():
    assert noise.DECISIONS[0] == 1 and noise.DECISIONS[-1] == parameters.DECISIONS
    assert list(noise.DECISIONS) == sorted(set(noise.DECISIONS))


def test_early_clock_moves_the_one_clock_edge():
    bench = "vclk clkin 0 pulse(0 {vdd} 1.0n 200p 200p 30n 60n)\nvinp sourcep 0 dc 0.5 ac 1\n"
    moved = noise.early_clock(bench)
    assert "pulse(0 {vdd} 0.3n 200p 200p 30n 60n)" in moved and "1.0n" not in moved
    with pytest.raises(SimulationError):
        noise.early_clock(bench.replace("1.0n", "2n"))
    with pytest.raises(SimulationError):
        noise.early_clock(bench + bench)
