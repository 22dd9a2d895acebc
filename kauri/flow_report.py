import math
import re
from pathlib import Path


class FlowReportError(RuntimeError):
    """A flow report that is missing, cut short or can't be read."""


SECTIONS = ("units", "annotation", "check_setup", "setup", "hold", "power", "cells")
# Cells that only fill rows or tie wells, left out of the cell count and area
PHYSICAL_ONLY = ("Tap cell", "Fill cell", "Endcap cell")

SECTION = re.compile(r"^== (\w+)\s*$", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {text!r} is not a finite number")
    return value


def read(path, what):
    path = Path(path)
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise FlowReportError(f"can't read the {what} {path}: {error.strerror}") from None


# TIMING SESSION

def sections(text):
    """The parts of a timing session's log between its '== name' markers, which must all be there."""
    marks = list(SECTION.finditer(text))
    found = {}
    for mark, after in zip(marks, marks[1:] + [None]):
        found[mark[1]] = text[mark.end():after.start() if after else len(text)]
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise FlowReportError(f"the timing session's log has no section {', '.join(missing)}")
    if "end" not in found:
        raise FlowReportError("the timing session's log stops before its last section")
    return found


def check_units(text):
    """The session must report times in ns and capacitance in pF, as sky130hd's Liberty does."""
    units = dict(re.findall(r"^\s*(time|capacitance)\s+(\S+)\s*$", text, re.M))
    for name, unit in (("time", "1ns"), ("capacitance", "1pF")):
        if units.get(name) != unit:
            raise FlowReportError(f"{name} unit {units.get(name)!r} where {unit} is expected")


def check_annotation(text):
    """Every driver that has a load must carry parasitics from the extraction."""
    total = re.search(r"^Found (\d+) unannotated drivers\.", text, re.M)
    loaded = re.search(r"^Unannotated drivers with loads: (\d+)\s*$", text, re.M)
    if not total or not loaded:
        raise FlowReportError("report_parasitic_annotation gave no count of unannotated drivers")
    if int(loaded[1]) > int(total[1]):
        raise FlowReportError(f"{loaded[1]} unannotated drivers with loads out of {total[1]} unannotated")
    if int(loaded[1]):
        raise FlowReportError(f"{loaded[1]} drivers with loads have no extracted parasitics")


def check_constraints(text):
    """check_setup must be silent: an unclocked register or unconstrained endpoint is a failure."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines:
        raise FlowReportError("check_setup: " + "; ".join(lines[:6]))


def worst_slack(text, side):
    """report_worst_slack -max or -min, in ns."""
    found = re.findall(rf"^worst slack {side} ({NUMBER}|\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowReportError(f"expected one 'worst slack {side}' line, found {len(found)}")
    return _number(found[0], f"worst {side} slack")


def power_mw(text):
    """Total power of report_power, in mW."""
    if "(Watts)" not in text:
        raise FlowReportError("report_power gives no table in Watts")
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$", text, re.M)
    if len(found) != 1:
        raise FlowReportError("report_power has no single Total row")
    total = _number(found[0][3], "total power")
    if total <= 0:
        raise FlowReportError(f"total power of {total} W")
    return total * 1e3


def cell_usage(text):
    """{category: (count, area in um^2)} from report_cell_usage, with its Total row checked."""
    if "Cell type report" not in text:
        raise FlowReportError("no report_cell_usage table")
    rows = {}
    for name, count, area in re.findall(rf"^\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*$", text, re.M):
        rows[name] = (int(count), _number(area, f"area of {name}"))
    if "Total" not in rows:
        raise FlowReportError("report_cell_usage has no Total row")
    total = rows.pop("Total")
    count = sum(value[0] for value in rows.values())
    area = sum(value[1] for value in rows.values())
    if count != total[0] or not math.isclose(area, total[1], rel_tol=1e-3, abs_tol=0.1):
        raise FlowReportError(f"report_cell_usage rows add up to {count} cells and {area:.2f} um^2, "
                              f"its Total row says {total[0]} and {total[1]:.2f}")
    return rows


def logic_cells(usage):
    """Cell count and area without tap and fill cells."""
    kept = [value for name, value in usage.items() if name not in PHYSICAL_ONLY]
    count = sum(value[0] for value in kept)
    if not count:
        raise FlowReportError("no logic cells in report_cell_usage")
    return count, sum(value[1] for value in kept)


def corner(text):
    """The figures of one corner's timing session."""
    parts = sections(text)
    check_units(parts["units"])
    check_annotation(parts["annotation"])
    check_constraints(parts["check_setup"])
    cells, area = logic_cells(cell_usage(parts["cells"]))
    return {"setup_slack_ns": worst_slack(parts["setup"], "max"),
            "hold_slack_ns": worst_slack(parts["hold"], "min"),
            "power_mw": power_mw(parts["power"]),
            "cells": cells,
            "area_um2": area}


def worst(figures, name, corners):
    """The lowest value of a figure over the corners named, with the corner that gave it."""
    if not corners:
        raise FlowReportError(f"no corner to take the worst {name} from")
    missing = [each for each in corners if name not in figures.get(each, {})]
    if missing:
        raise FlowReportError(f"{name} is missing at {', '.join(missing)}")
    return min((figures[each][name], each) for each in corners)


# DETAILED ROUTING
# The flow routes again after each antenna repair, so only what follows the router's last
# "Complete detail routing" counts.
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


def _last_route(log):
    if "Design has unrouted nets" in log:
        raise FlowReportError("the detailed router left unrouted nets")
    end = log.rfind(ROUTE_DONE)
    if end < 0 or log.rfind("Start detail routing.") > end:
        raise FlowReportError("the detailed router's log does not show a finished route")
    return log[:end], log[end:]


def route_violations(report, log):
    """DRC violations left by the detailed router.

    The router's last count must agree with its final DRC report, which it leaves empty when the
    design is clean.
    """
    route, _ = _last_route(log)
    counts = re.findall(r"Number of violations = (\d+)\.", route)
    if not counts:
        raise FlowReportError("the detailed router's log has no count of violations")
    entries = len(re.findall(r"^violation type:", report, re.M))
    if report.strip() and not entries:
        raise FlowReportError("the DRC report has text but no violation entries")
    if entries != int(counts[-1]):
        raise FlowReportError(f"the DRC report lists {entries} violations, the router's log {counts[-1]}")
    return entries


def antenna_violations(log):
    """Nets that break the antenna rules in check_antennas after the last route."""
    _, after = _last_route(log)
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", after, re.M)
    if not found:
        raise FlowReportError("the detailed router's log has no antenna check after the last route")
    return int(found[-1])
