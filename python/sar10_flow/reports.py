import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
FIGURES = ("worst_setup_slack_ns", "worst_hold_slack_ns", "drc_markers")
ROUTE_METRIC = "detailedroute__route__drc_errors"
NUMBER = re.compile(r"[-+]?\d+(\.\d+)?([eE][-+]?\d+)?")
LARGEST_SLACK_NS = 1e4  # OpenSTA reports an unconstrained design as about 1e30


class FlowReportError(Exception):
    pass


# CORNER REPORT
def read_corner(path, corner):
    """Figures of one corner's report from the final timing script. A missing file, a line that is not
    understood, a figure missing or given twice, or a report without its closing line raises."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        start = lines.index(f"corner {corner}")
    except ValueError:
        raise FlowReportError(f"{path}: no line 'corner {corner}'") from None
    tail = [line.strip() for line in lines[start + 1:]]
    if not tail or tail[-1] != "end":
        raise FlowReportError(f"{path}: cut short, no closing line")

    figures = {}
    for line in tail[:-1]:
        words = line.split()
        if len(words) != 2 or words[0] not in FIGURES or not NUMBER.fullmatch(words[1]):
            raise FlowReportError(f"{path}: line not understood: {line!r}")
        if words[0] in figures:
            raise FlowReportError(f"{path}: {words[0]} given twice")
        figures[words[0]] = float(words[1])

    for name in FIGURES:
        if name not in figures:
            raise FlowReportError(f"{path}: no {name}")
    for name in FIGURES[:2]:
        if not abs(figures[name]) < LARGEST_SLACK_NS:
            raise FlowReportError(f"{path}: {name} = {figures[name]}, no constrained path")
    markers = figures["drc_markers"]
    if markers < 0 or markers != int(markers):
        raise FlowReportError(f"{path}: drc_markers = {markers} is no count")
    figures["drc_markers"] = int(markers)
    return figures


# ROUTER METRICS
def read_route_metric(path):
    """Violations after the detailed router's last iteration, from the flow's metrics of the route step."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowReportError(f"{path}: no count under {ROUTE_METRIC}")
    return value


# WORST OF THE CORNERS
def summarize(corners, route_metric):
    """Worst setup and hold slack over both corners and the route violations. The odb's markers must
    agree with the router's own count."""
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise FlowReportError(f"no report for corner {', '.join(missing)}")
    markers = {corners[name]["drc_markers"] for name in CORNERS}
    if markers != {route_metric}:
        raise FlowReportError(f"route violations disagree: odb markers {sorted(markers)}, router {route_metric}")
    return {
        "worst_setup_slack_ns": min(corners[name]["worst_setup_slack_ns"] for name in CORNERS),
        "worst_hold_slack_ns": min(corners[name]["worst_hold_slack_ns"] for name in CORNERS),
        "route_violations": route_metric,
    }


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m sar10_flow.reports REPORT_FOLDER ROUTE_METRICS_JSON", file=sys.stderr)
        return 2
    folder, metrics = Path(argv[1]), Path(argv[2])
    try:
        corners = {name: read_corner(folder / f"final_timing_{name}.rpt", name) for name in CORNERS}
        result = summarize(corners, read_route_metric(metrics))
    except FlowReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name in CORNERS:
        print(f"{name} corner: setup {corners[name]['worst_setup_slack_ns']:.4f} ns, "
              f"hold {corners[name]['worst_hold_slack_ns']:.4f} ns", file=sys.stderr)
    print(f"worst_setup_slack_ns = {result['worst_setup_slack_ns']:.4f}")
    print(f"worst_hold_slack_ns = {result['worst_hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
