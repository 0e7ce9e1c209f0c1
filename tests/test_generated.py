import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def test_cdac_schematic_matches_its_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "gen_cdac.py"), "--output", str(tmp_path / "sar10_cdac.sch")], check=True)
    assert (tmp_path / "sar10_cdac.sch").read_text() == (ROOT / "xschem" / "sar10_cdac.sch").read_text()


def test_comparator_schematic_matches_its_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "gen_comparator.py"), "--output", str(tmp_path / "sar10_comparator.sch")],
                   check=True)
    assert (tmp_path / "sar10_comparator.sch").read_text() == (ROOT / "xschem" / "sar10_comparator.sch").read_text()


def generate(tmp_path, table_text):
    table = tmp_path / "sizes.txt"
    table.write_text(table_text)
    return subprocess.run([sys.executable, str(ROOT / "xschem" / "gen_comparator.py"), "--table", str(table), "--spice",
                           "--output", str(tmp_path / "comparator.spice")], capture_output=True, text=True)


def test_comparator_sizes_come_from_the_table(tmp_path):
    table = (ROOT / "xschem" / "sar10_comparator_sizes.txt").read_text()
    longer = table.replace("tail      sg13_lv_pmos  2.0   0.5   14", "tail      sg13_lv_pmos  2.0   5.0   14")
    assert longer != table
    assert generate(tmp_path, longer).returncode == 0
    lines = (tmp_path / "comparator.spice").read_text().splitlines()
    tails = [line for line in lines if line.startswith("XMTAIL")]
    assert len(tails) == 14
    assert all(" l=5u " in line for line in tails)
    assert sum(line.startswith("XMDIN") for line in lines) == 5


@pytest.mark.parametrize("change", [
    ("cint      cap_cmim      2.6   2.6   8      0\n", ""),
    ("tail      sg13_lv_pmos  2.0   0.5   14", "tail      sg13_lv_pmos  2.0   0.5u  14"),
    ("tail      sg13_lv_pmos  2.0   0.5   14     0", "tail      sg13_lv_pmos  2.0   0.5   14"),
    ("latch_n   sg13_lv_nmos", "latch_n   sg13_lv_pmos"),
])
def test_comparator_table_errors_fail(tmp_path, change):
    table = (ROOT / "xschem" / "sar10_comparator_sizes.txt").read_text()
    assert change[0] in table
    result = generate(tmp_path, table.replace(change[0], change[1]))
    assert result.returncode != 0
    assert not (tmp_path / "comparator.spice").exists()
