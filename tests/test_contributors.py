import math

import pytest

from sar10_extract import contributors
from sar10_extract.ngspice import SimulationError

NETLIST = """.subckt sar10_comparator vdda vss clkc inp inn outp outn
XMINP0 dn inp tail vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMINP1 dn inp tail vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMINN0 dp inn tail vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLATNP0 outp outn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
.subckt other a b
XMINP0 a b a a sg13_lv_pmos w=2u l=0.13u ng=1
.ends
"""


# SHIFTS
def test_threshold_shift_raises_pmos_gate_and_lowers_nmos_gate():
    pmos = contributors.shifted(NETLIST, r"XMINP\d*", "vt", 5e-3)
    assert "XMINP0 dn XMINP0_gate tail vdda" in pmos and "VMINP0_shift XMINP0_gate inp dc 0.005" in pmos
    assert "VMINP1_shift XMINP1_gate inp dc 0.005" in pmos
    assert "XMINN0 dp inn tail" in pmos and "XMINP0 a b a a" in pmos
    nmos = contributors.shifted(NETLIST, r"XMLATNP\d*", "vt", 5e-3)
    assert "VMLATNP0_shift XMLATNP0_gate outn dc -0.005" in nmos


def test_length_shift_moves_only_the_length():
    text = contributors.shifted(NETLIST, r"XMINP\d*", "l", 2e-3)
    assert text.count("w=2u l=0.132u") == 2
    assert "XMINN0 dp inn tail vdda sg13_lv_pmos w=2u l=0.13u" in text


def test_unmatched_group_raises():
    with pytest.raises(SimulationError):
        contributors.shifted(NETLIST, r"XMLATPP\d*", "vt", 5e-3)


# KIT SIGMAS
def test_side_sigma_follows_area_and_unit_count():
    sigmas = contributors.side_sigmas(NETLIST, r"XMINP\d*")
    assert sigmas["vt"] == pytest.approx(2.2e-3 / math.sqrt(2 * 0.13 * 2))
    assert sigmas["l"] == pytest.approx(2e-3 / math.sqrt(2))
    nmos = contributors.side_sigmas(NETLIST, r"XMLATNP\d*")
    assert nmos["vt"] == pytest.approx(3.9e-3) and nmos["beta"] == pytest.approx(0.5e-2)


def test_change_sigma_counts_both_sides():
    referrals = {"vt": {"0p5": 0.1, "last": 0.6}}
    found = contributors.change_sigma(referrals, {"vt": 1e-3}, "0p5", "last")
    assert found == pytest.approx(0.5e-3 * math.sqrt(2))
    swapped = contributors.change_sigma({"vt": {"0p5": 0.6, "last": 0.1}}, {"vt": 1e-3}, "0p5", "last")
    assert swapped == pytest.approx(found)


# FAILING RUNS
def test_failing_simulation_exits_nonzero(missing_inputs):
    assert contributors.main(["--groups", "input pair", "--kinds", "vt"]) == 1
