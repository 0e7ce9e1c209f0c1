import pytest

from sar10_extract.ngspice import SimulationError
from sar10_model import kick_pattern

# BIT-PATTERN KICK
KICKS = {8: -5.0e-3, 7: -5.0e-3, 6: -1.0e-3}
LIFTS = {8: -2.5e-3, 7: -2.5e-3, 6: -0.4e-3}


def mirror(kicks, lifts):
    """Tables of both arrays with the n array's bits as the mirror of the p array's."""
    return {"p": kicks, "n": {bit: -kick for bit, kick in kicks.items()}}, {"p": lifts, "n": dict(lifts)}


def test_pattern_kick_of_one_bit_is_its_own_change():
    kicks, lifts = mirror(KICKS, LIFTS)
    assert kick_pattern.pattern_kick(kicks, lifts, 10e-3, [8], []) == pytest.approx((-5.0e-3, 10e-3 - 2.5e-3))
    assert kick_pattern.pattern_kick(kicks, lifts, 10e-3, [], [8]) == pytest.approx((5.0e-3, 10e-3 - 2.5e-3))
    assert kick_pattern.pattern_kick(kicks, lifts, 10e-3, [], []) == pytest.approx((0.0, 10e-3))


def test_pattern_kick_combines_own_bits_in_the_reciprocal():
    # Bits 8 and 7 each leave their plate at 5 mV of 10 mV, so together they leave 1 / (1/10 + 2/10) mV.
    differential, lift = kick_pattern.pattern_kick(*mirror(KICKS, LIFTS), 10e-3, [8, 7], [])
    assert differential == pytest.approx(10e-3 / 3 - 10e-3)
    assert lift == pytest.approx((10e-3 / 3 + 10e-3) / 2)


def test_pattern_kick_takes_the_other_array_in_the_reciprocal_too():
    # Bit 6 alone moves its own plate by -0.9 mV and the other by +0.1 mV.
    kicks, lifts = mirror(KICKS, LIFTS)
    differential, _ = kick_pattern.pattern_kick(kicks, lifts, 10e-3, [8], [6])
    rise_p = 1 / (1 / 10e-3 + (1 / 5e-3 - 1 / 10e-3) + (1 / 10.1e-3 - 1 / 10e-3))
    rise_n = 9.1e-3
    assert differential == pytest.approx(rise_p - rise_n)
    assert differential != pytest.approx((5e-3 + 0.1e-3) - (10e-3 - 0.9e-3), abs=1e-7)
    swapped, _ = kick_pattern.pattern_kick(kicks, lifts, 10e-3, [6], [8])
    assert swapped == pytest.approx(-differential)


def test_pattern_kick_takes_the_n_array_from_its_own_tables():
    # Bit 8 of the n array alone takes 6 mV off the n plate and 1 mV off the p plate, where the mirror of the p
    # array's bit 8 gives 5 mV and none.
    kicks = {"p": KICKS, "n": {8: 5.0e-3, 7: 5.0e-3, 6: 1.0e-3}}
    lifts = {"p": LIFTS, "n": {8: -3.5e-3, 7: -2.5e-3, 6: -0.4e-3}}
    assert kick_pattern.pattern_kick(kicks, lifts, 10e-3, [], [8]) == pytest.approx((5.0e-3, 10e-3 - 3.5e-3))
    differential, lift = kick_pattern.pattern_kick(kicks, lifts, 10e-3, [7], [8])
    rise_p = 1 / (1 / 5e-3 + (1 / 9e-3 - 1 / 10e-3))
    rise_n = 1 / (1 / 4e-3 + (1 / 10e-3 - 1 / 10e-3))
    assert differential == pytest.approx(rise_p - rise_n)
    assert lift == pytest.approx((rise_p + rise_n) / 2)
    mirrored, _ = kick_pattern.pattern_kick(*mirror(KICKS, LIFTS), 10e-3, [7], [8])
    assert mirrored == pytest.approx(0.0, abs=1e-12)
    assert differential > 0.5e-3
    reversed_sides, _ = kick_pattern.pattern_kick(kicks, lifts, 10e-3, [8], [7])
    assert reversed_sides != pytest.approx(-differential, abs=1e-6)


def test_pattern_kick_refuses_a_lift_that_is_not_positive():
    with pytest.raises(SimulationError):
        kick_pattern.pattern_kick(*mirror(KICKS, LIFTS), 0.0, [8], [])
    with pytest.raises(SimulationError):
        kick_pattern.pattern_kick(*mirror(KICKS, LIFTS), 4e-3, [8], [])
    lifts = {"p": LIFTS, "n": {8: -8.0e-3, 7: -2.5e-3, 6: -0.4e-3}}
    with pytest.raises(SimulationError):
        kick_pattern.pattern_kick(mirror(KICKS, LIFTS)[0], lifts, 10e-3, [], [])


def test_held_arrays_give_every_bit_of_both_arrays_its_own_source():
    deck = kick_pattern.held_arrays()
    for side in "pn":
        for bit in range(9):
            assert f"vb{side}{bit} b{side}{bit}_in 0 dc 0" in deck
            assert f"xb{side}{bit} d{side}{bit} b{side}{bit}_in vddd vss sg13g2_buf_1" in deck
    assert "dn8 vss vddd" not in deck
