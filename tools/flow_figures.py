"""The flow's figures of tdac_ctrl, read from OpenROAD-flow-scripts' own reports.

    python3 tools/flow_figures.py WORK   (WORK = the flow's WORK_HOME, build/flow)

prints, as `name = number`:
  setup_slack_ns    worst setup slack: the least slack of the paths in the final report's
                    `report_checks -path_delay max` section (one worst path a group, each at its
                    worst corner), which must agree with the report's `worst slack max`
  hold_slack_ns     worst hold slack: the least of the `report_checks -path_delay min` section
  route_violations  the detailed router's last `Number of violations` (5_2_route.log), which
                    must equal the entries of its report 5_route_drc.rpt
Both timing sections must name the corners slow and fast, and the final SDC must hold the 5%
derate (late 1.05, early 0.95). A missing file or section, an unparsed slack, or a disagreement
raises FlowReportError; the command exits 1 then.
"""
import os
import re
import sys

STAGE = os.path.join("sky130hd", "tdac_ctrl", "base")
CORNERS = ("slow", "fast")
DERATE = {"late": 1.05, "early": 0.95}
NUMBER = r"(-?\d+(?:\.\d+)?)"


class FlowReportError(Exception):
    pass


def _read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise FlowReportError(f"missing report {path}: {e.strerror}")


def _section(text, title):
    """The text under a report_metrics heading `finish TITLE`, up to the next heading."""
    m = re.search(r"^finish " + re.escape(title) + r"\n-+\n(.*?)(?=^=+$|\Z)", text, re.S | re.M)
    if not m:
        raise FlowReportError(f"no section 'finish {title}'")
    return m.group(1)


def _path_slacks(section, title):
    """[(slack, corner)] of each path of a report_checks section."""
    paths = [p for p in re.split(r"^(?=Startpoint:)", section, flags=re.M) if p.startswith("Startpoint:")]
    if not paths:
        raise FlowReportError(f"no path in '{title}'")
    found = []
    for p in paths:
        corner = re.search(r"^Corner: (\S+)$", p, re.M)
        slack = re.findall(r"^\s*" + NUMBER + r"\s+slack \((MET|VIOLATED)\)\s*$", p, re.M)
        if not corner or len(slack) != 1:
            raise FlowReportError(f"a path in '{title}' without one corner and one slack")
        value, status = float(slack[0][0]), slack[0][1]
        if (status == "MET") != (value >= 0):
            raise FlowReportError(f"slack {value} marked {status} in '{title}'")
        found.append((value, corner.group(1)))
    return found


def timing(text):
    """(setup_slack_ns, hold_slack_ns) from the text of 6_finish.rpt."""
    setup = _path_slacks(_section(text, "report_checks -path_delay max"), "path_delay max")
    hold = _path_slacks(_section(text, "report_checks -path_delay min"), "path_delay min")
    for name, paths in (("max", setup), ("min", hold)):
        unknown = {c for _, c in paths} - set(CORNERS)
        if unknown:
            raise FlowReportError(f"path_delay {name}: corner {sorted(unknown)} is not slow or fast")
    worst = re.findall(r"^worst slack max " + NUMBER + r"\s*$", _section(text, "report_worst_slack"), re.M)
    if len(worst) != 1:
        raise FlowReportError("no single 'worst slack max' line")
    setup_ns = min(s for s, _ in setup)
    if abs(float(worst[0]) - setup_ns) > 0.006:  # both printed to 0.01 ns
        raise FlowReportError(f"worst slack max {worst[0]} against {setup_ns} of the paths")
    return setup_ns, min(s for s, _ in hold)


def corners_read(log):
    """The corners whose Liberty the final report read (6_report.log), slow and fast both."""
    seen = set(re.findall(r"read_liberty -corner (\S+) ", log))
    if seen != set(CORNERS):
        raise FlowReportError(f"the final report read the corners {sorted(seen)}, not slow and fast")


def derate(sdc):
    """The final SDC must carry the 5% derate."""
    for side, value in DERATE.items():
        got = re.findall(r"^set_timing_derate -" + side + r" " + NUMBER + r"\s*$", sdc, re.M)
        if len(got) != 1 or abs(float(got[0]) - value) > 1e-9:
            raise FlowReportError(f"the final SDC has no single -{side} derate of {value}")


def route_violations(log, drc):
    """The router's last count of violations, checked against its report's entries."""
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts or "Complete detail routing" not in log:
        raise FlowReportError("the route log has no finished detail routing")
    entries = len(re.findall(r"^\s*violation type:", drc, re.M))
    if entries != int(counts[-1]):
        raise FlowReportError(f"route log says {counts[-1]} violations, its report lists {entries}")
    return entries


def figures(work):
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)
    results = os.path.join(work, "results", STAGE)
    setup_ns, hold_ns = timing(_read(os.path.join(reports, "6_finish.rpt")))
    corners_read(_read(os.path.join(logs, "6_report.log")))
    derate(_read(os.path.join(results, "6_final.sdc")))
    violations = route_violations(_read(os.path.join(logs, "5_2_route.log")),
                                  _read(os.path.join(reports, "5_route_drc.rpt")))
    return {"setup_slack_ns": setup_ns, "hold_slack_ns": hold_ns, "route_violations": violations}


def main(argv):
    if len(argv) != 1:
        print("usage: flow_figures.py WORK", file=sys.stderr)
        return 2
    try:
        found = figures(argv[0])
    except FlowReportError as e:
        print(f"flow_figures: {e}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
