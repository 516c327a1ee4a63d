"""Print the routed logic's worst slacks and route violations from the flow's own metrics and reports."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = {"slow", "fast"}

# report_checks prints slack with two decimals
REPORT_ROUNDING_NS = 0.006


class FlowError(Exception):
    pass


def metric(path, key):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path} can't be read: {error}") from error
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number {key}")
    return value


def corners_read(log):
    """Corners whose Liberty the final report's session read."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise FlowError(f"{log} can't be read: {error}") from error
    return set(re.findall(r"^read_liberty -corner (\S+) ", text, re.M))


def worst_paths(report):
    """Corner and slack of the worst min and max path in the final report."""
    try:
        text = Path(report).read_text()
    except OSError as error:
        raise FlowError(f"{report} can't be read: {error}") from error
    paths = {}
    pattern = r"Path Type: (min|max)\nCorner: (\S+)\n(?:(?!Startpoint:).)*?(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)"
    for kind, corner, slack in re.findall(pattern, text, re.S):
        paths.setdefault(kind, (corner, float(slack)))
    for kind in ("min", "max"):
        if kind not in paths:
            raise FlowError(f"{report} has no {kind} path")
    return paths


def figures(log_dir, report_dir):
    log_dir, report_dir = Path(log_dir), Path(report_dir)
    corners = corners_read(log_dir / "6_report.log")
    if corners != CORNERS:
        raise FlowError(f"final report timed corners {sorted(corners)}, not {sorted(CORNERS)}")

    setup = metric(log_dir / "6_report.json", "finish__timing__setup__ws")
    hold = metric(log_dir / "6_report.json", "finish__timing__hold__ws")
    violations = metric(log_dir / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise FlowError(f"route violations {violations} is not a count")

    # the metrics and the printed worst paths must agree
    paths = worst_paths(report_dir / "6_finish.rpt")
    for name, value, kind in (("setup", setup, "max"), ("hold", hold, "min")):
        corner, slack = paths[kind]
        if corner not in CORNERS or abs(slack - value) > REPORT_ROUNDING_NS:
            raise FlowError(f"worst {name} metric {value} disagrees with the report's {slack} at {corner}")

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": int(violations),
        "setup_corner": paths["max"][0],
        "hold_corner": paths["min"][0],
    }


def main(work_home, platform="ihp-sg13g2", design="jamb_tap_logic", variant="base"):
    tail = Path(platform) / design / variant
    result = figures(Path(work_home) / "logs" / tail, Path(work_home) / "reports" / tail)
    print(f"worst setup path at the {result['setup_corner']} corner, worst hold path at the {result['hold_corner']} corner")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"route_violations = {result['route_violations']}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (FlowError, IndexError) as error:
        sys.exit(f"flow_figures: {error}")
