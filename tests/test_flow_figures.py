"""Tests of tools/flow_figures.py: the flow's slack and violations from its reports."""
import os

import pytest

from tools import flow_figures as ff
from tools.flow_figures import FlowReportError

RULE = "=" * 74
DASH = "-" * 74


def path(slack, corner, group="tclk"):
    status = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: count[0] (rising edge-triggered flip-flop clocked by tclk)\n"
            f"Endpoint: count[6] (rising edge-triggered flip-flop clocked by tclk)\n"
            f"Path Group: {group}\nPath Type: max\nCorner: {corner}\n\n"
            f"                                 20.06   data required time\n"
            f"                                -11.71   data arrival time\n{DASH}\n"
            f"                                 {slack:5.2f}   slack ({status})\n\n\n")


def finish(setup_paths, hold_paths, worst=None):
    worst = min(s for s, _ in setup_paths) if worst is None else worst
    parts = [f"\n{RULE}\nfinish report_tns\n{DASH}\ntns max 0.00\n",
             f"\n{RULE}\nfinish report_worst_slack\n{DASH}\nworst slack max {worst:.2f}\n",
             f"\n{RULE}\nfinish report_checks -path_delay min\n{DASH}\n",
             "".join(path(s, c) for s, c in hold_paths),
             f"\n{RULE}\nfinish report_checks -path_delay max\n{DASH}\n",
             "".join(path(s, c) for s, c in setup_paths),
             f"\n{RULE}\nfinish report_checks -unconstrained\n"]
    return "".join(parts)


def test_known_answer_worst_in_both_orders():
    for setup, hold in (([(9.73, "fast"), (0.09, "slow")], [(9.09, "slow"), (0.13, "fast")]),
                        ([(0.09, "slow"), (9.73, "fast")], [(0.13, "fast"), (9.09, "slow")])):
        assert ff.timing(finish(setup, hold)) == (0.09, 0.13)


def test_setup_and_hold_not_swapped_and_sign_kept():
    text = finish([(1.5, "slow"), (-0.25, "fast")], [(0.4, "fast"), (0.8, "slow")])
    assert ff.timing(text) == (-0.25, 0.4)


def test_worst_slack_line_must_agree():
    with pytest.raises(FlowReportError):
        ff.timing(finish([(0.09, "slow")], [(0.13, "fast")], worst=0.18))


def test_missing_section_or_garbled_slack_fails():
    good = finish([(0.09, "slow")], [(0.13, "fast")])
    with pytest.raises(FlowReportError):
        ff.timing(good.replace("finish report_checks -path_delay min", "finish report_checks -x"))
    with pytest.raises(FlowReportError):
        ff.timing(good.replace(" 0.13   slack (MET)", " 0.l3   slack (MET)"))
    with pytest.raises(FlowReportError):
        ff.timing(good.replace(" 0.13   slack (MET)", "-0.13   slack (MET)"))
    with pytest.raises(FlowReportError):
        ff.timing(good.replace("Corner: fast", "Corner: typ"))
    with pytest.raises(FlowReportError):
        ff.timing("")


def test_route_violations():
    log = ("[INFO DRT-0199]   Number of violations = 5.\n[INFO DRT-0199]   Number of violations = 0.\n"
           "[INFO DRT-0198] Complete detail routing.\n")
    assert ff.route_violations(log, "") == 0
    two = "  violation type: Short\n    srcs: net1 net2\n  violation type: Metal Spacing\n"
    assert ff.route_violations(log.replace("= 0.", "= 2."), two) == 2
    with pytest.raises(FlowReportError):  # log and report disagree
        ff.route_violations(log, two)
    with pytest.raises(FlowReportError):  # routing never finished
        ff.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "")


def test_derate_and_corners():
    ff.derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(FlowReportError):
        ff.derate("set_timing_derate -early 0.9500\n")
    with pytest.raises(FlowReportError):  # a 10% derate is not the specification's
        ff.derate("set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n")
    ff.corners_read("read_liberty -corner slow a.lib\nread_liberty -corner fast b.lib\n")
    with pytest.raises(FlowReportError):
        ff.corners_read("read_liberty -corner slow a.lib\n")


def test_missing_work_folder_fails(tmp_path):
    with pytest.raises(FlowReportError):
        ff.figures(str(tmp_path))
    assert ff.main([str(tmp_path)]) == 1
