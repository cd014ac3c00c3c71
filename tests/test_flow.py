# ------------------------------------------------------------------------------
# tests/test_flow.py    ORFS report parsing of the logic flow
# ------------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from bbpll import flow
from bbpll.flow import FlowReportError

CASES = Path(__file__).resolve().parent / "cases/flow"


def case(name):
    return (CASES / name).read_text()


def work_tree(root, route="route_clean", corners="corners_slow_worst", unconstrained="unconstrained_none"):
    """A WORK_HOME holding the case files under the flow's own names."""
    paths = flow.report_paths(root)
    sources = {
        "unconstrained": f"{unconstrained}.rpt",
        "route_log": f"{route}.log",
        "route_drc": f"{route}_drc.rpt",
        "corners":   f"{corners}.rpt",
        "final_log": "report.log",
    }
    for key, name in sources.items():
        paths[key].parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, paths[key])
    return paths


# ==============================================================================
# Whole run
# ==============================================================================

def test_known_figures(tmp_path):
    work_tree(tmp_path)
    assert flow.figures(tmp_path) == {
        "unconstrained_endpoints": 0,
        "route_violations":        0,
        "setup_slack_ps":          -24.60,
        "hold_slack_ps":           18.72,
        "setup_slack_slow_ps":     -24.60,
        "setup_slack_fast_ps":     1388.15,
        "hold_slack_slow_ps":      61.05,
        "hold_slack_fast_ps":      18.72,
        "cells":                   10077,
        "area_um2":                1112.0,
        "devices":                 10077,
    }


def test_worst_corner_is_taken_in_either_order(tmp_path):
    work_tree(tmp_path / "slow", corners="corners_slow_worst")
    work_tree(tmp_path / "fast", corners="corners_fast_worst")
    slow_worst = flow.figures(tmp_path / "slow")
    fast_worst = flow.figures(tmp_path / "fast")

    assert slow_worst["setup_slack_ps"] == slow_worst["setup_slack_slow_ps"] == -24.60
    assert slow_worst["hold_slack_ps"] == slow_worst["hold_slack_fast_ps"] == 18.72
    assert fast_worst["setup_slack_ps"] == fast_worst["setup_slack_fast_ps"] == 377.90
    assert fast_worst["hold_slack_ps"] == fast_worst["hold_slack_slow_ps"] == 9.85


def test_violations_left_by_the_last_pass(tmp_path):
    work_tree(tmp_path, route="route_left")
    assert flow.figures(tmp_path)["route_violations"] == 3


def test_missing_report_fails(tmp_path):
    for key in ("unconstrained", "route_log", "route_drc", "corners", "final_log"):
        paths = work_tree(tmp_path / key)
        paths[key].unlink()
        with pytest.raises(FlowReportError):
            flow.figures(tmp_path / key)


def test_run_with_nothing_constrained_fails(tmp_path):
    work_tree(tmp_path, corners="corners_unconstrained")
    with pytest.raises(FlowReportError, match="no constrained path"):
        flow.figures(tmp_path)


def test_floorplan_figures_need_only_the_floorplan_report(tmp_path):
    paths = work_tree(tmp_path, unconstrained="unconstrained_feedback")
    for key in ("route_log", "route_drc", "corners", "final_log"):
        paths[key].unlink()
    assert flow.floorplan_figures(tmp_path) == {"unconstrained_endpoints": 46}
    with pytest.raises(FlowReportError):
        flow.figures(tmp_path)


def test_missing_floorplan_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="cannot read"):
        flow.floorplan_figures(tmp_path)


# ==============================================================================
# Constraints
# ==============================================================================

def test_unconstrained_endpoints_are_counted():
    assert flow.unconstrained_endpoints(case("unconstrained_feedback.rpt")) == 46
    assert flow.unconstrained_endpoints(case("unconstrained_none.rpt")) == 0


def test_garbled_or_inconsistent_unconstrained_report_fails():
    text = case("unconstrained_feedback.rpt")
    with pytest.raises(FlowReportError, match="does not parse"):
        flow.unconstrained_endpoints(text.replace("endpoints 46", "endpoints forty-six"))
    with pytest.raises(FlowReportError, match="does not parse"):
        flow.unconstrained_endpoints(text + "Error: STA-0000 unexpected\n")
    with pytest.raises(FlowReportError, match="lists 45"):
        flow.unconstrained_endpoints(text.replace("  falling_edge_count.gray_meta[7]$_DFF_PN0_/D\n", ""))
    with pytest.raises(FlowReportError, match="warned of"):
        flow.unconstrained_endpoints(text.replace("There are 46", "There are 47"))
    with pytest.raises(FlowReportError, match="warned of"):
        flow.unconstrained_endpoints(case("unconstrained_none.rpt") + "Warning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(FlowReportError, match="2 count lines"):
        flow.unconstrained_endpoints(case("unconstrained_none.rpt") * 2)
    with pytest.raises(FlowReportError, match="0 count lines"):
        flow.unconstrained_endpoints("")


# ==============================================================================
# Timing
# ==============================================================================

def test_slacks_by_corner_and_side():
    slacks = flow.corner_slacks(case("corners_slow_worst.rpt"))
    assert slacks == {("max", "slow"): -24.60, ("min", "slow"): 61.05,
                      ("max", "fast"): 1388.15, ("min", "fast"): 18.72}


def test_slack_in_other_units_or_out_of_bounds_fails():
    text = case("corners_fast_worst.rpt")
    with pytest.raises(FlowReportError, match="not ps"):
        flow.corner_slacks(text.replace("412.30 ps", "0.41 ns"))
    with pytest.raises(FlowReportError, match="no constrained path"):
        flow.corner_slacks(text.replace("33.40 ps", "1000000000000000019884624838656.00 ps"))
    with pytest.raises(FlowReportError, match="no constrained path"):
        flow.corner_slacks(text.replace("9.85 ps", "-INF ps"))


def test_garbled_or_incomplete_corner_report_fails():
    text = case("corners_fast_worst.rpt")
    with pytest.raises(FlowReportError, match="does not parse"):
        flow.corner_slacks(text.replace("377.90 ps", "377.90ps"))
    with pytest.raises(FlowReportError, match="no slack for min at fast"):
        flow.corner_slacks(text.replace("worst slack min fast 33.40 ps\n", ""))
    with pytest.raises(FlowReportError, match="repeats"):
        flow.corner_slacks(text + "worst slack max slow 412.30 ps\n")
    with pytest.raises(FlowReportError):
        flow.corner_slacks("")


# ==============================================================================
# Routing
# ==============================================================================

def test_last_violation_count_is_taken():
    assert flow.route_violations(case("route_clean.log"), case("route_clean_drc.rpt")) == 0
    assert flow.route_violations(case("route_left.log"), case("route_left_drc.rpt")) == 3


def test_route_log_and_drc_report_must_agree():
    with pytest.raises(FlowReportError, match="lists 0"):
        flow.route_violations(case("route_left.log"), case("route_clean_drc.rpt"))
    with pytest.raises(FlowReportError, match="lists 3"):
        flow.route_violations(case("route_clean.log"), case("route_left_drc.rpt"))


def test_garbled_or_missing_violation_count_fails():
    log = case("route_clean.log")
    with pytest.raises(FlowReportError, match="does not parse"):
        flow.route_violations(log.replace("violations = 0.", "violations = none."), "")
    with pytest.raises(FlowReportError, match="no violation count"):
        flow.route_violations("Total wire length = 27482 um.\n", "")


# ==============================================================================
# Size
# ==============================================================================

def test_cells_leave_out_fill_cells():
    cells, area = flow.design_size(case("report.log"))
    assert cells == 22371 - 12294
    assert area == 1112.0


def test_last_size_report_is_taken():
    text = case("report.log")
    earlier = text.replace("12294", "11000").replace("22371", "21077").replace("1112 um^2", "1090 um^2")
    assert flow.design_size(earlier + text) == (10077, 1112.0)


def test_garbled_or_missing_size_report_fails():
    text = case("report.log")
    with pytest.raises(FlowReportError, match="design area"):
        flow.design_size(text.replace("Design area 1112 um^2", "Design area 1,112 um^2"))
    with pytest.raises(FlowReportError, match="no design area"):
        flow.design_size(text.replace("Design area 1112 um^2 44% utilization.", ""))
    with pytest.raises(FlowReportError, match="no cell type report"):
        flow.design_size(text.replace("Cell type report:", "Cell report:"))
    with pytest.raises(FlowReportError, match="does not parse"):
        flow.design_size(text.replace("  Inverter                               1688", "  Inverter                               16B8"))
    with pytest.raises(FlowReportError, match="add up"):
        flow.design_size(text.replace("  Tie cell                                714", "  Tie cell                                741"))
    with pytest.raises(FlowReportError, match="no total"):
        flow.design_size(text.replace("  Total ", "  Sum   "))
