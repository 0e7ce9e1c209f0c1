import pytest

from sar10_extract.ngspice import SimulationError
from sar10_model import (blocks, deck, decision_time, kick, kick_pattern, leakage, noise, offsets, parameters,
                         sampled_error, steps)

COEFFICIENTS = {"c0": -1.5e-3, "c1": 2.0e-3, "c2": -1.2e-3, "c3": 0.4e-3, "s0": -5.0e-9, "s1": 0.8e-9, "s2": -0.6e-9}


# SUMMARY
def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert blocks.worst([("a", 1.0), ("b", -3.0)]) == ("b", -3.0)
    assert blocks.worst([("b", -3.0), ("a", 1.0)]) == ("b", -3.0)
    with pytest.raises(ValueError):
        blocks.worst([])


def test_read_values_refuses_a_missing_figure():
    text = "got_before_p_1 = 0.5\n"
    assert deck.read_values(text, ["before_p_1"]) == {"before_p_1": 0.5}
    with pytest.raises(SimulationError, match="never printed"):
        deck.read_values(text + "got_before_p_2 =\n", ["before_p_1", "before_p_2"])



# WHOLE SET
def fake_parts(monkeypatch, calls):
    plates = {side: {bit: 0.4889 / 2 ** (8 - bit) for bit in range(9)} for side in "pn"}
    fit = dict(COEFFICIENTS, residual_rms=0.0, slope_max=1.4e6)
    monkeypatch.setattr(steps, "measure", lambda env: {"steps": plates, "ctop": {"p": 3.3e-12, "n": 3.4e-12}})
    monkeypatch.setattr(sampled_error, "measure", lambda env: {"p": fit, "n": fit})
    monkeypatch.setattr(leakage, "measure", lambda env, ctop: {
        side: {(i, j): -10.0 * (i + 1) for i in range(5) for j in range(3)} for side in "pn"})
    monkeypatch.setattr(kick, "measure", lambda env: {(i, j): 1e-3 * (i - j) for i in range(5) for j in range(5)})
    # The n array's kicks are 10 % larger than the mirror of the p array's, and its lifts 20 % smaller.
    monkeypatch.setattr(kick_pattern, "measure", lambda env, cm: (
        {k: {"p": {bit: -1e-5 * 2 ** bit * k for bit in parameters.switched_bits(k)},
             "n": {bit: 1.1e-5 * 2 ** bit * k for bit in parameters.switched_bits(k)}}
         for k in parameters.KICK_DECISIONS},
        {k: {"p": {bit: -0.6e-5 * 2 ** bit for bit in parameters.switched_bits(k)},
             "n": {bit: -0.48e-5 * 2 ** bit for bit in parameters.switched_bits(k)}}
         for k in parameters.KICK_DECISIONS},
        {k: 0.03 - 0.001 * k for k in parameters.KICK_DECISIONS}))
    monkeypatch.setattr(offsets, "measure", lambda env, cm: ({k: 1e-4 * k for k in cm}, 64))
    monkeypatch.setattr(decision_time, "measure", lambda env, cm, offset: (
        calls.append(("decision", cm, offset)) or ((3e-9, 0.25e-9), {})))
    monkeypatch.setattr(noise, "measure", lambda env, cm: calls.append(cm) or {k: 2e-4 for k in cm})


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
    lifted = values["cm_10"] + kick_pattern.pattern_kick(kicks, lifts, 0.02, range(8), [8])[1]
    mirrored = {"p": kicks["p"], "n": {bit: -kick for bit, kick in kicks["p"].items()}}
    lifted_mirror = values["cm_10"] + kick_pattern.pattern_kick(mirrored, {"p": lifts["p"], "n": lifts["p"]}, 0.02,
                                                           range(8), [8])[1]
    assert cm == pytest.approx(lifted)
    assert values["cm_10"] < cm < values["cm_10"] + 0.02
    assert cm != pytest.approx(lifted_mirror, abs=1e-7)
    common_modes = {k: values[f"cm_{k}"] for k in range(1, 11)}
    offsets = {k: 1e-4 * k for k in range(1, 11)}
    assert offset == pytest.approx(steps.along_common_mode(offsets, common_modes, lifted))
    assert offset < 1e-3
