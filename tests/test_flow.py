#-------------------------------------------------------------------------------
# test_flow.py   report parsing of the logic's flow script
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow  # noqa: E402

# timing_*.rpt are reports of flow/timing.tcl on a routed run of flow/flow.py,
# with all but the worst setup and hold path and most dummy loads cut out.
# route_clean.log holds the router's count and antenna lines of that run, and
# route_three.log the same with its last count set to three, beside the first
# three markers of an unfinished routing report.
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def report(name):
    return (CASES / name).read_text()


#---- one corner ---------------------------------------------------------------
def test_slow_corner_known_answer():
    figures = flow.corner_figures(report("timing_slow.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(1.5599, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.2973, abs=1e-6)
    assert figures["cells"] == 3554
    assert figures["cell_area_um2"] == pytest.approx(46287.2)
    assert figures["limit_violations"] == 0


def test_fast_corner_known_answer():
    figures = flow.corner_figures(report("timing_fast.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(1.8205, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.0965, abs=1e-6)


def test_setup_and_hold_lines_in_either_order():
    text = report("timing_slow.rpt")
    swapped = text.replace("worst slack max 1.5599\nworst slack min 0.2973",
                           "worst slack min 0.2973\nworst slack max 1.5599")
    assert swapped != text
    figures = flow.corner_figures(swapped)
    assert figures["setup_slack_ns"] == pytest.approx(1.5599, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.2973, abs=1e-6)


def test_setup_and_hold_labels_swapped_fail():
    text = report("timing_slow.rpt")
    swapped = text.replace("worst slack max 1.5599", "worst slack max 0.2973")
    swapped = swapped.replace("worst slack min 0.2973", "worst slack min 1.5599")
    with pytest.raises(flow.ReportError):
        flow.corner_figures(swapped)


def test_violated_slack_is_negative():
    text = report("timing_slow.rpt")
    violated = text.replace("worst slack max 1.5599", "worst slack max -1.5599")
    violated = violated.replace("1.5599   slack (MET)", "-1.5599   slack (VIOLATED)")
    assert flow.corner_figures(violated)["setup_slack_ns"] == pytest.approx(-1.5599, abs=1e-6)
    wrong_sign = text.replace("1.5599   slack (MET)", "1.5599   slack (VIOLATED)")
    with pytest.raises(flow.ReportError):
        flow.corner_figures(wrong_sign)


#---- worst over the corners ---------------------------------------------------
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_both_orders(order):
    parsed = {corner: flow.corner_figures(report(f"timing_{corner}.rpt")) for corner in order}
    assert flow.worst_over(parsed, "setup_slack_ns") == pytest.approx(1.5599, abs=1e-6)
    assert flow.worst_over(parsed, "hold_slack_ns") == pytest.approx(0.0965, abs=1e-6)


def test_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_over({}, "setup_slack_ns")


#---- missing or garbled reports -----------------------------------------------
def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "slow.rpt")


@pytest.mark.parametrize("edit", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("worst slack min 0.2973\n", ""),
    lambda text: text.replace("worst slack max 1.5599", "worst slack max 1.5.599"),
    lambda text: text.replace("worst slack max 1.5599", "worst slack max INF"),
    lambda text: text.replace("cells 3554", "cells many"),
    lambda text: text.replace("unannotated_nets 0", "unannotated_nets 12"),
    lambda text: text.replace("== setup\n", "== setup\nWarning: There are 4 unconstrained endpoints.\n"),
    lambda text: text.replace("Path Type: min", "Path Type: hold"),
    lambda text: text + "== end\n",
    lambda text: "",
])
def test_garbled_report_fails(edit):
    with pytest.raises(flow.ReportError):
        flow.corner_figures(edit(report("timing_slow.rpt")))


def test_limit_violation_is_counted():
    text = report("timing_slow.rpt").replace(
        "== limits\n", "== limits\n_5294_/B                                2.51    2.60   -0.09 (VIOLATED)\n")
    assert flow.corner_figures(text)["limit_violations"] == 1


#---- routing ------------------------------------------------------------------
def test_clean_routing_known_answer():
    log = report("route_clean.log")
    assert flow.route_violations(log, report("route_clean_drc.rpt")) == 0
    assert flow.antenna_violations(log) == 0


def test_routing_markers_counted():
    assert flow.route_violations(report("route_three.log"), report("route_three_drc.rpt")) == 3


def test_routing_count_and_markers_disagree_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations(report("route_clean.log"), report("route_three_drc.rpt"))
    with pytest.raises(flow.ReportError):
        flow.route_violations(report("route_three.log"), report("route_clean_drc.rpt"))


def test_unfinished_or_garbled_routing_fails():
    log = report("route_clean.log")
    with pytest.raises(flow.ReportError):
        flow.route_violations(log.replace("[INFO DRT-0198] Complete detail routing.\n", ""), "")
    with pytest.raises(flow.ReportError):
        flow.route_violations(log.replace("Number of violations", "Number of shorts"), "")
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(log.replace("ANT-0002", "ANT-0009"))
