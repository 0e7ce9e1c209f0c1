import shutil
from pathlib import Path

import pytest

from sar10_flow.reports import FlowReportError, main, read_corner, read_route_metric, summarize

CASES = Path(__file__).resolve().parent / "cases"
SLOW = CASES / "flow_final_timing_slow.rpt"
FAST = CASES / "flow_final_timing_fast.rpt"
METRICS = CASES / "flow_route_metrics.json"


def corner(setup, hold, markers=0):
    return {"worst_setup_slack_ns": setup, "worst_hold_slack_ns": hold, "drc_markers": markers}


# CORNER REPORTS
def test_reads_both_corners():
    assert read_corner(SLOW, "slow") == corner(0.6407, 0.4582)
    assert read_corner(FAST, "fast") == corner(1.1403, 0.1927)


def test_negative_slack_keeps_its_sign(tmp_path):
    text = SLOW.read_text().replace("worst_setup_slack_ns 0.6407", "worst_setup_slack_ns -0.0312")
    (tmp_path / "slow.rpt").write_text(text)
    assert read_corner(tmp_path / "slow.rpt", "slow")["worst_setup_slack_ns"] == -0.0312


def test_report_of_the_other_corner_is_refused():
    with pytest.raises(FlowReportError):
        read_corner(FAST, "slow")


def test_missing_report_is_refused(tmp_path):
    with pytest.raises(FlowReportError):
        read_corner(tmp_path / "final_timing_slow.rpt", "slow")


def test_report_cut_short_is_refused():
    with pytest.raises(FlowReportError):
        read_corner(CASES / "flow_final_timing_cut_short.rpt", "fast")


@pytest.mark.parametrize("old, new", [
    ("worst_hold_slack_ns 0.4582", "worst_hold_slack_ns 0.45x2"),
    ("worst_hold_slack_ns 0.4582", "worst_hold_slack_ns nan"),
    ("worst_hold_slack_ns 0.4582", "worst_hold_slack_ns 1.0000e+30"),
    ("worst_hold_slack_ns 0.4582\n", ""),
    ("drc_markers 0", "drc_markers 0\ndrc_markers 3"),
    ("drc_markers 0", "drc_markers 1.5"),
    ("drc_markers 0", "drc markers 0"),
])
def test_garbled_report_is_refused(tmp_path, old, new):
    text = SLOW.read_text()
    assert old in text
    (tmp_path / "slow.rpt").write_text(text.replace(old, new))
    with pytest.raises(FlowReportError):
        read_corner(tmp_path / "slow.rpt", "slow")


# ROUTER METRICS
def test_reads_route_metric(tmp_path):
    assert read_route_metric(METRICS) == 0
    (tmp_path / "route.json").write_text(METRICS.read_text().replace('drc_errors": 0', 'drc_errors": 7'))
    assert read_route_metric(tmp_path / "route.json") == 7


def test_route_metric_cut_short_is_refused():
    with pytest.raises(FlowReportError):
        read_route_metric(CASES / "flow_route_metrics_cut_short.json")


def test_route_metric_missing_is_refused(tmp_path):
    with pytest.raises(FlowReportError):
        read_route_metric(tmp_path / "5_2_route.json")
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors__iter:5": 0}')
    with pytest.raises(FlowReportError):
        read_route_metric(tmp_path / "5_2_route.json")


# WORST OF THE CORNERS
def test_worst_is_taken_in_both_orders():
    first = summarize({"slow": corner(0.64, 0.46), "fast": corner(1.14, 0.19)}, 0)
    second = summarize({"slow": corner(1.14, 0.19), "fast": corner(0.64, 0.46)}, 0)
    for result in (first, second):
        assert result == {"worst_setup_slack_ns": 0.64, "worst_hold_slack_ns": 0.19, "route_violations": 0}


def test_negative_slack_wins():
    result = summarize({"slow": corner(-0.2, 0.3), "fast": corner(0.1, -0.05)}, 0)
    assert result["worst_setup_slack_ns"] == -0.2 and result["worst_hold_slack_ns"] == -0.05


def test_violations_are_counted():
    assert summarize({"slow": corner(1.0, 1.0, 4), "fast": corner(1.0, 1.0, 4)}, 4)["route_violations"] == 4


def test_markers_and_router_must_agree():
    with pytest.raises(FlowReportError):
        summarize({"slow": corner(1.0, 1.0, 0), "fast": corner(1.0, 1.0, 0)}, 2)


def test_missing_corner_is_refused():
    with pytest.raises(FlowReportError):
        summarize({"slow": corner(1.0, 1.0)}, 0)


# PRINTED FIGURES
def test_prints_three_figures(tmp_path, capsys):
    shutil.copy(SLOW, tmp_path / "final_timing_slow.rpt")
    shutil.copy(FAST, tmp_path / "final_timing_fast.rpt")
    assert main(["reports", str(tmp_path), str(METRICS)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "worst_setup_slack_ns = 0.6407", "worst_hold_slack_ns = 0.1927", "route_violations = 0"]


def test_fails_without_a_corner(tmp_path, capsys):
    shutil.copy(SLOW, tmp_path / "final_timing_slow.rpt")
    assert main(["reports", str(tmp_path), str(METRICS)]) == 1
    assert capsys.readouterr().out == ""
