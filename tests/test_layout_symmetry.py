import pytest

from sar10_layout import symmetry


def netlist(tmp_path, capacitors, name="extracted.spice", end=True):
    lines = [".subckt sar10_comparator vdda vss clkc inp inn outp outn",
             "X0 outn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u"]
    for index, (first, second, value) in enumerate(capacitors):
        lines.append(f"Cw{index} {first} {second} {value}")
    if end:
        lines.append(".ends sar10_comparator")
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def balanced(dn=10.0, dp=10.0, outn=8.0, outp=8.0, clock=0.01):
    return [("dn", "vss", f"{dn}f"), ("dp", "vss", f"{dp}f"), ("outn", "vss", f"{outn}f"),
            ("outp", "vss", f"{outp}f"), ("clkb", "dn", f"{clock}f"), ("clkb", "dp", f"{clock}f"),
            ("clkc", "vss", "1f")]


def test_balanced_passes(tmp_path):
    assert symmetry.main([netlist(tmp_path, balanced())]) == 0


@pytest.mark.parametrize("dn, dp", [(10.0, 10.25), (10.25, 10.0)])
def test_integration_nodes_apart_fail_in_both_orders(tmp_path, dn, dp):
    assert symmetry.main([netlist(tmp_path, balanced(dn=dn, dp=dp))]) == 1


@pytest.mark.parametrize("outn, outp", [(8.0, 8.2), (8.2, 8.0)])
def test_outputs_apart_fail_in_both_orders(tmp_path, outn, outp):
    assert symmetry.main([netlist(tmp_path, balanced(outn=outn, outp=outp))]) == 1


def test_tolerance_edge(tmp_path):
    # 0.8 % apart passes and 1.2 % fails against 1 %; a factor of 2 either way moves one case
    assert symmetry.main([netlist(tmp_path, balanced(dn=10.0, dp=10.08), "inside.spice")]) == 0
    assert symmetry.main([netlist(tmp_path, balanced(dn=10.0, dp=10.12), "outside.spice")]) == 1


def test_units_are_read(tmp_path):
    # the same 0.1 fF written three ways, and a 3 % step hidden in a unit
    capacitors = balanced(dp=9.9) + [("dp", "vdda", "1e-16"), ("outp", "vdda", "0.1f"), ("outn", "vdda", "100a")]
    assert symmetry.main([netlist(tmp_path, capacitors)]) == 0
    capacitors = balanced() + [("dp", "vdda", "0.0003p")]
    assert symmetry.main([netlist(tmp_path, capacitors)]) == 1


def test_clock_coupling_bound(tmp_path):
    assert symmetry.main([netlist(tmp_path, balanced(clock=0.1), "at.spice")]) == 0
    assert symmetry.main([netlist(tmp_path, balanced(clock=0.12), "over.spice")]) == 1
    assert symmetry.main([netlist(tmp_path, balanced(clock=0.2), "double.spice")]) == 1


def test_clock_coupling_to_one_side_fails(tmp_path):
    capacitors = balanced() + [("dp", "clkc", "0.15f"), ("dn", "vss", "0.15f")]
    assert symmetry.main([netlist(tmp_path, capacitors)]) == 1


def test_findings_report_each_side(tmp_path):
    found = symmetry.check(symmetry.read_capacitors(netlist(tmp_path, balanced(dn=10.0, dp=10.5))))
    assert [passed for passed, _ in found] == [False, True, True, True, True, True]
    # each total includes the 0.01 fF from clkb
    assert "dn 10.010 fF" in found[0][1] and "dp 10.510 fF" in found[0][1]


def test_missing_netlist_fails(tmp_path):
    assert symmetry.main([str(tmp_path / "none.spice")]) == 2


def test_truncated_netlist_fails(tmp_path):
    assert symmetry.main([netlist(tmp_path, balanced(), end=False)]) == 2


def test_garbled_value_fails(tmp_path):
    assert symmetry.main([netlist(tmp_path, balanced() + [("dn", "vss", "1.2.3f")])]) == 2


def test_short_line_fails(tmp_path):
    path = netlist(tmp_path, balanced())
    text = open(path).read().replace(".ends", "Cw99 dn\n.ends")
    open(path, "w").write(text)
    assert symmetry.main([path]) == 2


def test_missing_net_fails(tmp_path):
    capacitors = [entry for entry in balanced() if "outp" not in entry]
    assert symmetry.main([netlist(tmp_path, capacitors)]) == 2


def test_no_clock_net_fails(tmp_path):
    capacitors = [entry for entry in balanced() if "clkc" not in entry]
    assert symmetry.main([netlist(tmp_path, capacitors)]) == 2
