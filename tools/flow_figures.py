"""The sequencer's flow figures (flow/run.sh): routing violations from the stock flow's own reports, and the
worst of setup and hold at one corner from flow/slack.tcl's OpenSTA report.

    python3 tools/flow_figures.py WORK_DIR STA_SLOW STA_FAST

WORK_DIR is the flow's folder for this design (the one holding logs/ and reports/ of sky130hd/chola_seq/base).
Prints route_violations, slack_slow_ns and slack_fast_ns, one a line. A report that is missing or can't be read
is an error (exit 1), never a zero.
"""

import json
import math
import re
import sys
from pathlib import Path

# TritonRoute's DRC report: one block a marker, each opened by this line (an empty file: a clean route)
VIOLATION = re.compile(r"^\s*violation type:\s*\S")
MARKER_DETAIL = re.compile(r"^\s*(srcs:|bbox\s*=|congestion information:|comment:)")
# flow/slack.tcl's figures, in ns
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
UNCONSTRAINED = 1e20  # OpenSTA's worst slack with no path timed is 1e30


class FigureError(Exception):
    """A report is missing, or doesn't read as the tool writes it."""


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: missing")
    return path.read_text(errors="replace")


def drc_markers(path):
    """Markers in the detailed router's DRC report (5_route_drc.rpt)."""
    count = 0
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            count += 1
        elif not (count and MARKER_DETAIL.match(line)):
            raise FigureError(f"{path}:{number}: not a DRC marker line: {line.strip()[:60]!r}")
    return count


def metric(path, key):
    """One count from a stage's metrics (logs/.../5_2_route.json and the like)."""
    try:
        data = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or key not in data:
        raise FigureError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FigureError(f"{path}: {key} = {value!r} is not a count")
    return value


def route_violations(drc_report, route_metrics, grt_metrics):
    """Detailed-route DRC markers, plus the nets that break the antenna rule after routing and the global
    router's violations. The report and the router's metric must agree."""
    markers = drc_markers(drc_report)
    drc = metric(route_metrics, "detailedroute__route__drc_errors")
    if markers != drc:
        raise FigureError(f"{drc_report}: {markers} markers, but {route_metrics} says {drc}")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets")
    grt = metric(grt_metrics, "globalroute__design__violations")
    return drc + antenna + grt


def corner_slack(path):
    """The worst of setup (max) and hold (min) slack, in ns, in flow/slack.tcl's report of one corner."""
    found = {}
    for line in _read(path).splitlines():
        match = WORST.match(line.strip())
        if not match:
            continue
        side, text = match.groups()
        if side in found:
            raise FigureError(f"{path}: two worst {side} slacks")
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}: worst {side} slack {text!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise FigureError(f"{path}: worst {side} slack {text}: no path timed")
        found[side] = value
    for side in ("max", "min"):
        if side not in found:
            raise FigureError(f"{path}: no worst {side} slack")
    return min(found.values())


def figures(work_dir, sta_slow, sta_fast, design="chola_seq", platform="sky130hd", variant="base"):
    """{name: value} for the three lines that the flow bench prints."""
    work = Path(work_dir)
    logs = work / "logs" / platform / design / variant
    reports = work / "reports" / platform / design / variant
    return {
        "route_violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json",
                                             logs / "5_1_grt.json"),
        "slack_slow_ns": corner_slack(sta_slow),
        "slack_fast_ns": corner_slack(sta_fast),
    }


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[3].strip(), file=sys.stderr)
        return 2
    try:
        values = figures(*argv[1:])
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"slack_slow_ns = {values['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {values['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
