"""Slack and route figures from the reports of the logic's ORFS run."""

import math
import re
from pathlib import Path

from licspine.measure import MeasureError

DESIGN = "licspine_ctrl"
CORNER_KINDS = ("setup", "hold", "release_setup", "release_hold", "setup_other")
CORNERS = ("slow", "fast")

_VIOLATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def read_corner_slacks(text):
    """Slack by (kind, corner) from the flow's 6_corners.rpt, in ps.

    Every line is `kind corner slack`. Every kind must appear exactly once at each corner.
    """
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNER_KINDS or fields[1] not in CORNERS:
            raise MeasureError("line %d of the corner report is not `kind corner slack`: %r"
                               % (number, line))
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError("line %d of the corner report has no number: %r" % (number, line))
        if not math.isfinite(value):
            raise MeasureError("line %d of the corner report is not finite: %r" % (number, line))
        key = (fields[0], fields[1])
        if key in slacks:
            raise MeasureError("%s at %s appears twice in the corner report" % key)
        slacks[key] = value
    missing = [key for key in ((k, c) for k in CORNER_KINDS for c in CORNERS) if key not in slacks]
    if missing:
        raise MeasureError("the corner report lacks %s" % ", ".join("%s %s" % key for key in missing))
    return slacks


def count_drc_report(text):
    """Violations listed in the detailed router's DRC report (5_route_drc.rpt).

    An empty report means no violation. Any other text must hold `violation type:` entries.
    """
    if not text.strip():
        return 0
    count = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if count == 0:
        raise MeasureError("the DRC report holds text but no `violation type:` entry")
    return count


def last_violation_count(log_text):
    """The detailed router's last `Number of violations` in 5_2_route.log."""
    counts = []
    for line in log_text.splitlines():
        match = _VIOLATION_COUNT.search(line)
        if match:
            counts.append(int(match.group(1)))
        elif "Number of violations" in line:
            raise MeasureError("unparsed violation count in the route log: %r" % line)
    if not counts:
        raise MeasureError("the route log has no violation count")
    return counts[-1]


def route_violations(drc_text, log_text):
    """Violations left by the detailed router, the report and the log agreeing."""
    listed = count_drc_report(drc_text)
    logged = last_violation_count(log_text)
    if listed != logged:
        raise MeasureError("the DRC report lists %d violations but the route log ends on %d"
                           % (listed, logged))
    return listed


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError("missing flow output %s" % path)
    return path.read_text(errors="replace")


def flow_figures(work):
    """Figures of one ORFS run whose WORK_HOME is `work`."""
    work = Path(work)
    reports = work / "reports" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"

    slacks = read_corner_slacks(_read(reports / "6_corners.rpt"))
    violations = route_violations(_read(reports / "5_route_drc.rpt"), _read(logs / "5_2_route.log"))

    return {
        "setup_slack_ps": slacks[("setup", "slow")],
        "hold_slack_ps": slacks[("hold", "fast")],
        "route_violations": violations,
        "release_setup_slack_ps": slacks[("release_setup", "slow")],
        "release_hold_slack_ps": slacks[("release_hold", "fast")],
        "setup_slack_other_ps": slacks[("setup_other", "slow")],
        "setup_slack_fast_ps": slacks[("setup", "fast")],
        "hold_slack_slow_ps": slacks[("hold", "slow")],
    }
