import pytest


@pytest.fixture
def missing_inputs(tmp_path, monkeypatch):
    """A bench runner's settings whose header and netlist do not exist, so every simulation fails."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_such_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_such_netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
