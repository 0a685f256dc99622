"""Figures of the sequencer's run through the stock OpenROAD flow."""
import json
import math
import re
import sys
from pathlib import Path

from measure.waves import MeasureError, figure

KIT_CELLS = {"sync_clock_cell": "sky130_fd_sc_hd__or2b_", "clock_gate": "sky130_fd_sc_hd__dlclkp_"}
CORNERS = ("slow", "fast")


def route_violations(metrics_text, drc_report_text):
    """Violations left by the detailed router, from its metrics and its DRC report, which must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise MeasureError("route metrics hold no count of DRC errors")
    listed = len(re.findall(r"^\s*violation type:", drc_report_text, re.MULTILINE))
    if listed != count:
        raise MeasureError(f"the router counts {count} violations and its report lists {listed}")
    return count


def _section(text, title):
    marker = f"== {title}\n"
    start = text.find(marker)
    if start < 0:
        raise MeasureError(f"the timing report has no section {title!r}")
    body = text[start + len(marker):]
    end = re.search(r"^== ", body, re.MULTILINE)
    return body if end is None else body[:end.start()]


def worst_slacks(report_text):
    """Worst setup and hold slack in ns of one corner's timing report."""
    complaints = [line for line in _section(report_text, "check_setup").splitlines() if line.strip()]
    if complaints:
        raise MeasureError(f"check_setup is not clean: {complaints[0].strip()}")
    worst = _section(report_text, "worst")
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", worst, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"the timing report gives {len(found)} worst {kind} slacks, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"worst {kind} slack {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"worst {kind} slack is {found[0]}, so no path was timed")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def check_kit_cells(netlist_text):
    """The RTL's two kit-cell instances must be in the netlist, each of its own cell."""
    for instance, cell in KIT_CELLS.items():
        if not re.search(rf"^\s*{cell}\d+\s+{instance}\s*\(", netlist_text, re.MULTILINE):
            raise MeasureError(f"the netlist has no {cell}* instance {instance}")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text()


def main(work, results, logs, reports):
    for netlist in ("1_2_yosys.v", "6_final.v"):
        check_kit_cells(_read(Path(results) / netlist))
    violations = route_violations(_read(Path(logs) / "5_2_route.json"), _read(Path(reports) / "5_route_drc.rpt"))
    setups, holds = [], []
    for corner in CORNERS:
        setup, hold = worst_slacks(_read(Path(work) / f"sta_{corner}.rpt"))
        print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
        setups.append(setup)
        holds.append(hold)
    figure("route_violations", violations)
    figure("setup_slack_ns", min(setups))
    figure("hold_slack_ns", min(holds))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: python3 -m measure.seqflow WORK RESULTS LOGS REPORTS")
    try:
        main(*sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"seqflow: {error}")
