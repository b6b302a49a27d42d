"""Slack and route figures of the control's OpenROAD flow (python -m cerslope.flow_figures)."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


class FigureError(Exception):
    pass


def worst_slack(text, check):
    """Worst slack in ns that report_worst_slack printed for check "max" (setup) or "min" (hold)."""
    values = [value for kind, value in SLACK_LINE.findall(text) if kind == check]
    if len(values) != 1:
        raise FigureError(f"expected one 'worst slack {check}' line, found {len(values)}")
    try:
        slack = float(values[0])
    except ValueError:
        raise FigureError(f"unreadable worst slack {check}: {values[0]!r}") from None
    # OpenSTA prints INF when no path is constrained
    if not math.isfinite(slack):
        raise FigureError(f"worst slack {check} is {values[0]}, so no path was timed")
    return slack


def route_violations(metrics_text, drc_text):
    """Violations left by the detailed router, from its metrics, checked against its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics are not JSON: {error}") from None
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FigureError(f"route metrics have no count under {ROUTE_METRIC}")
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FigureError(f"route metrics give {count} violations, the DRC report lists {listed}")
    return count


def figures(sta_logs, metrics_text, drc_text):
    """Figures in print order from the timing log of each corner and the router's outputs."""
    result = {}
    for corner in CORNERS:
        text = sta_logs[corner]
        try:
            result[f"setup_slack_{corner}_ns"] = worst_slack(text, "max")
            result[f"hold_slack_{corner}_ns"] = worst_slack(text, "min")
        except FigureError as error:
            raise FigureError(f"{corner} corner: {error}") from None
    result["setup_slack_ns"] = min(result[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    result["hold_slack_ns"] = min(result[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    result["route_violations"] = route_violations(metrics_text, drc_text)
    return result


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", required=True, help=f"timing log of the {corner} corner")
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed route step")
    parser.add_argument("--drc", required=True, help="DRC report of the detailed router")
    args = parser.parse_args(argv)
    try:
        sta_logs = {corner: read(getattr(args, corner)) for corner in CORNERS}
        values = figures(sta_logs, read(args.route), read(args.drc))
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
