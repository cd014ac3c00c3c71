# ------------------------------------------------------------------------------
# bbpll/flow.py    figures from the ORFS reports of the logic flow
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

PLATFORM = "asap7"
DESIGN   = "bbpll_ctrl"
VARIANT  = "base"
CORNERS  = ("slow", "fast")

# OpenSTA prints INF where no path is constrained, and a slack this large
# means the same.
SLACK_BOUND_PS = 1e6


class FlowReportError(ValueError):
    pass


_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
_VIOLATIONS_LIKE = re.compile(r"Number of violations", re.M)
_DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
_SLACK = re.compile(r"^worst slack (max|min) (\w+) (\S+) (\w+)\s*$", re.M)
_SLACK_LIKE = re.compile(r"^worst slack", re.M)
_AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 \d+(?:\.\d+)?% utilization\.\s*$", re.M)
_AREA_LIKE = re.compile(r"^Design area", re.M)
_CELL_ROW = re.compile(r"^  (\S.*?)\s+(\d+)\s+\d+(?:\.\d+)?\s*$")
_CELL_REPORT = "Cell type report:"
_UNCONSTRAINED = re.compile(r"^unconstrained endpoints (\d+)$")
_UNCONSTRAINED_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.$")
_ENDPOINT = re.compile(r"^  \S+$")


def report_paths(work):
    """The flow's own logs and reports of one run under WORK_HOME."""
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    return {
        "unconstrained": reports / "2_floorplan_unconstrained.rpt",
        "route_log": logs / "5_2_route.log",
        "route_drc": reports / "5_route_drc.rpt",
        "corners":   reports / "6_finish_corners.rpt",
        "final_log": logs / "6_report.log",
    }


# ==============================================================================
# Constraints
# ==============================================================================

def unconstrained_endpoints(text):
    """Count of endpoints with no constrained path, from 2_floorplan_unconstrained.rpt.

    The count line must agree with the endpoints listed below it and with
    OpenSTA's own warning, which is left out when the count is zero.
    """
    counts, warnings, endpoints = [], [], []
    for line in text.splitlines():
        if match := _UNCONSTRAINED.match(line):
            counts.append(int(match.group(1)))
        elif match := _UNCONSTRAINED_WARNING.match(line):
            warnings.append(int(match.group(1)))
        elif _ENDPOINT.match(line):
            endpoints.append(line.strip())
        else:
            raise FlowReportError(f"unconstrained endpoint report line does not parse: {line.strip()}")
    if len(counts) != 1:
        raise FlowReportError(f"unconstrained endpoint report has {len(counts)} count lines, not one")
    count = counts[0]
    if len(endpoints) != count:
        raise FlowReportError(f"unconstrained endpoint report counts {count} but lists {len(endpoints)}")
    if warnings != ([count] if count else []):
        raise FlowReportError(f"unconstrained endpoint report counts {count} but OpenSTA warned of {warnings or 'none'}")
    return count


# ==============================================================================
# Routing
# ==============================================================================

def route_violations(route_log, drc_report):
    """Violations left by the last detailed_route pass.

    The log's last count must agree with the entries of the DRC report,
    which the same pass writes.
    """
    counts = [int(value) for value in _VIOLATIONS.findall(route_log)]
    if len(counts) != len(_VIOLATIONS_LIKE.findall(route_log)):
        raise FlowReportError("route log has a violation count that does not parse")
    if not counts:
        raise FlowReportError("route log has no violation count")
    entries = len(_DRC_ENTRY.findall(drc_report))
    if entries != counts[-1]:
        raise FlowReportError(f"route log ends with {counts[-1]} violations but the DRC report lists {entries}")
    return counts[-1]


# ==============================================================================
# Timing
# ==============================================================================

def corner_slacks(text):
    """{(side, corner): slack in ps} from 6_finish_corners.rpt; side is max (setup) or min (hold)."""
    slacks = {}
    found = _SLACK.findall(text)
    if len(found) != len(_SLACK_LIKE.findall(text)):
        raise FlowReportError("corner report has a worst-slack line that does not parse")
    for side, corner, value, unit in found:
        if unit != "ps":
            raise FlowReportError(f"corner report gives {side} slack at {corner} in {unit}, not ps")
        if (side, corner) in slacks:
            raise FlowReportError(f"corner report repeats {side} slack at {corner}")
        try:
            slack = float(value)
        except ValueError:
            raise FlowReportError(f"{side} slack at {corner} is {value}: no constrained path") from None
        if not math.isfinite(slack) or abs(slack) >= SLACK_BOUND_PS:
            raise FlowReportError(f"{side} slack at {corner} is {value}: no constrained path")
        slacks[(side, corner)] = slack
    missing = [f"{side} at {corner}" for corner in CORNERS for side in ("max", "min")
               if (side, corner) not in slacks]
    if missing:
        raise FlowReportError(f"corner report has no slack for {', '.join(missing)}")
    return slacks


# ==============================================================================
# Size
# ==============================================================================

def cell_usage(final_log):
    """{class: count} of the last cell type report in the final step's log."""
    start = final_log.rfind(_CELL_REPORT)
    if start < 0:
        raise FlowReportError("final report has no cell type report")
    usage = {}
    for line in final_log[start:].splitlines()[1:]:
        if not line.startswith("  "):
            break
        match = _CELL_ROW.match(line)
        if not match:
            raise FlowReportError(f"cell type report line does not parse: {line.strip()}")
        usage[match.group(1)] = int(match.group(2))
    if "Total" not in usage:
        raise FlowReportError("cell type report has no total")
    if sum(count for name, count in usage.items() if name != "Total") != usage["Total"]:
        raise FlowReportError("cell type report rows do not add up to its total")
    return usage


def design_size(final_log):
    """(cells, area in um2) from the final step's log.

    Cells are the total of report_cell_usage less its fill cells, which the
    flow adds after routing, so the count equals the flow's instance count.
    The area is the last report_design_area line.
    """
    areas = _AREA.findall(final_log)
    if len(areas) != len(_AREA_LIKE.findall(final_log)):
        raise FlowReportError("final report has a design area line that does not parse")
    if not areas:
        raise FlowReportError("final report has no design area")
    usage = cell_usage(final_log)
    cells = usage["Total"] - usage.get("Fill cell", 0)
    if cells <= 0:
        raise FlowReportError("cell type report counts no cells")
    return cells, float(areas[-1])


# ==============================================================================
# Figures
# ==============================================================================

def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def floorplan_figures(work):
    """Bench figures of the flow run whose WORK_HOME is work, up to floorplan."""
    paths = report_paths(work)
    return {"unconstrained_endpoints": unconstrained_endpoints(_read(paths["unconstrained"]))}


def figures(work):
    """Bench figures of the whole flow run whose WORK_HOME is work."""
    paths = report_paths(work)
    early = floorplan_figures(work)
    violations = route_violations(_read(paths["route_log"]), _read(paths["route_drc"]))
    slacks = corner_slacks(_read(paths["corners"]))
    cells, area = design_size(_read(paths["final_log"]))
    return {
        **early,
        "route_violations":    violations,
        "setup_slack_ps":      min(slacks[("max", corner)] for corner in CORNERS),
        "hold_slack_ps":       min(slacks[("min", corner)] for corner in CORNERS),
        "setup_slack_slow_ps": slacks[("max", "slow")],
        "setup_slack_fast_ps": slacks[("max", "fast")],
        "hold_slack_slow_ps":  slacks[("min", "slow")],
        "hold_slack_fast_ps":  slacks[("min", "fast")],
        "cells":               cells,
        "area_um2":            area,
        "devices":             cells,
    }
