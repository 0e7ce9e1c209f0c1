import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_cdac_schematic_matches_its_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "gen_cdac.py"), "--output", str(tmp_path / "sar10_cdac.sch")], check=True)
    assert (tmp_path / "sar10_cdac.sch").read_text() == (ROOT / "xschem" / "sar10_cdac.sch").read_text()


def test_comparator_schematic_matches_its_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "gen_comparator.py"), "--output", str(tmp_path / "sar10_comparator.sch")],
                   check=True)
    assert (tmp_path / "sar10_comparator.sch").read_text() == (ROOT / "xschem" / "sar10_comparator.sch").read_text()
