# ------------------------------------------------------------------------------
# flow.py: figures of the logic's routed result
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

CORNERS  = ("slow", "fast")
STAGE    = Path("ihp-sg13g2") / "paprika_logic" / "base"

WORST    = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
CORNER   = re.compile(r"^corner (\S+)\s*$", re.M)
PROBLEM  = re.compile(r"^\s*(\[(ERROR|WARNING) [^\]]*\].*|Error:.*|Warning:.*)$", re.M)
DONE     = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
DRC      = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA  = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
MARKER   = re.compile(r"^\s*violation type:", re.M)
AREA     = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.\s*$", re.M)
USAGE    = re.compile(r"^\s{2}(\S.*?)\s{2,}(\d+)\s+(\d+(?:\.\d+)?)\s*$")


class FlowError(RuntimeError):
    pass


def _number(text, label):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{label} reads {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{label} reads {text!r}")
    return value


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def corner_slack(text, corner):
    """Worst setup and hold slack in ns from one corner's timing log."""
    names = CORNER.findall(text)
    if names != [corner]:
        raise FlowError(f"timing log of {corner} names corners {names}")
    problem = PROBLEM.search(text)
    if problem:
        raise FlowError(f"timing log of {corner}: {problem.group(0).strip()}")

    found = {}
    for side, value in WORST.findall(text):
        if side in found:
            raise FlowError(f"timing log of {corner} prints worst slack {side} twice")
        found[side] = _number(value, f"worst slack {side} at {corner}")
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"timing log of {corner} has no worst slack {side}")
    return {"setup": found["max"], "hold": found["min"]}


def worst_slack(corners):
    """Least setup and least hold over {corner: {setup, hold}}."""
    if not corners:
        raise FlowError("no corner timed")
    return {side: min(values[side] for values in corners.values()) for side in ("setup", "hold")}


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def route_violations(log, report):
    """DRC count of the final detailed route and antenna nets after it."""
    done = list(DONE.finditer(log))
    if not done:
        raise FlowError("the detailed route log never completes")
    counts = DRC.findall(log[:done[-1].start()])
    if not counts:
        raise FlowError("the detailed route log has no violation count")
    drc = int(counts[-1])

    antennas = ANTENNA.findall(log[done[-1].end():])
    if not antennas:
        raise FlowError("the detailed route log has no antenna check after routing")

    listed = len(MARKER.findall(report))
    if listed != drc:
        raise FlowError(f"the DRC report lists {listed} violations against {drc} in the log")
    return {"drc": drc, "antenna": int(antennas[-1])}


# ------------------------------------------------------------------------------
# Cells and area
# ------------------------------------------------------------------------------

def cell_usage(text):
    """Placed cells other than fill, and their area in um^2."""
    start = text.rfind("Cell type report:")
    if start < 0:
        raise FlowError("the final report has no cell type report")
    rows = {}
    for line in text[start:].splitlines()[1:]:
        match = USAGE.match(line)
        if not match:
            break
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    if "Total" not in rows:
        raise FlowError("the cell type report has no total")
    total = rows.pop("Total")
    if sum(count for count, _ in rows.values()) != total[0]:
        raise FlowError("the cell type report's rows miss its total")
    fill = rows.get("Fill cell", (0, 0.0))

    areas = AREA.findall(text)
    if not areas:
        raise FlowError("the final report has no design area")
    area, utilisation = map(float, areas[-1])
    if abs(total[1] - fill[1] - area) > 1.0:
        raise FlowError(f"design area {area} um^2 against {total[1] - fill[1]:.0f} um^2 of cells")
    return {"cells": total[0] - fill[0], "area": area, "utilisation": utilisation}


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(work):
    """Every figure of a finished run under WORK (its WORK_HOME), in print order."""
    work = Path(work)
    slack = {corner: corner_slack(_read(work / f"timing_{corner}.log"), corner) for corner in CORNERS}
    worst = worst_slack(slack)
    route = route_violations(_read(work / "logs" / STAGE / "5_2_route.log"),
                             _read(work / "reports" / STAGE / "5_route_drc.rpt"))
    usage = cell_usage(_read(work / "logs" / STAGE / "6_report.log"))

    values = {
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns":  worst["hold"],
        "violations":     route["drc"] + route["antenna"],
    }
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slack[corner]["setup"]
        values[f"hold_slack_{corner}_ns"] = slack[corner]["hold"]
    values["route_violations"] = route["drc"]
    values["antenna_violations"] = route["antenna"]
    values["cells"] = usage["cells"]
    values["area_um2"] = usage["area"]
    values["utilisation_pct"] = usage["utilisation"]
    return values


def lines(values):
    return [f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
            for name, value in values.items()]


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m paprika.flow WORK_HOME")
    for line in lines(figures(arguments[0])):
        print(line)


if __name__ == "__main__":
    main(sys.argv[1:])
