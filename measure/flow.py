"""Slack and violations of the controller's run through the stock OpenROAD flow, from the flow's reports.

scripts/flow.sh runs the flow (ORFS, sky130hd, slow and fast corners in one session, 5 % derate in the
SDC) into one folder, its WORK_HOME. This script reads there:

  logs/.../6_report.log     the final report's log: both corners' Liberty must have been read
  logs/.../6_report.json    finish__timing__setup__ws and finish__timing__hold__ws: worst setup and
                            hold slack over both corners on the routed, extracted (OpenRCX) design, ns
  results/.../6_final.sdc   the constraints the final report timed: the 5 % derate, early and late
  logs/.../5_2_route.json   detailedroute__route__drc_errors (the router's last DRC count) and
                            detailedroute__antenna__violating__nets (check_antennas on the routed wires)
  reports/.../6_drc.lyrdb   the flow's KLayout DRC of the final GDS: one item per violation

and prints slack_ns (the worse of setup and hold) and violations (router DRC errors, antenna nets
and KLayout DRC items, added). A missing or unreadable report, or a missing figure, is an error.

    python3 measure/flow.py RUN_FOLDER
"""

import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

PLATFORM = "sky130hd"
DESIGN = "pucram_cal"
VARIANT = "base"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}


class FlowReportError(Exception):
    """A flow report is missing, garbled or lacks a figure."""


def paths(run):
    """Where the flow writes each report in its WORK_HOME."""
    tail = os.path.join(PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(run, "logs", tail)
    return {
        "final_log": os.path.join(logs, "6_report.log"),
        "final_metrics": os.path.join(logs, "6_report.json"),
        "final_sdc": os.path.join(run, "results", tail, "6_final.sdc"),
        "route_metrics": os.path.join(logs, "5_2_route.json"),
        "drc": os.path.join(run, "reports", tail, "6_drc.lyrdb"),
    }


def read_text(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"{path}: missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def read_metrics(path):
    """One stage's metrics file (a JSON object)."""
    text = read_text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a JSON object")
    return metrics


def figure(metrics, key, path, integer=False):
    """A numeric metric; missing, non-numeric or not finite is an error."""
    if key not in metrics:
        raise FlowReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is {value!r}, not a number")
    if integer and (value != int(value) or value < 0):
        raise FlowReportError(f"{path}: {key} is {value!r}, not a count")
    return int(value) if integer else float(value)


def worst_slack(*slacks):
    """The worst (most negative) of several slacks, ns."""
    if not slacks:
        raise FlowReportError("no slack to compare")
    return min(slacks)


def check_corners(log_text, path):
    """The final report's session read Liberty at every corner of CORNERS."""
    loaded = set(re.findall(r"^read_liberty -corner (\S+) ", log_text, re.MULTILINE))
    missing = [corner for corner in CORNERS if corner not in loaded]
    if missing:
        raise FlowReportError(f"{path}: no Liberty read at corner {', '.join(missing)}")


def check_derates(sdc_text, path):
    """The timed SDC holds the 5 % derate, early and late."""
    for side, value in DERATES.items():
        found = re.findall(rf"^set_timing_derate -{side} ([0-9.]+)\s*$", sdc_text, re.MULTILINE)
        if not found or any(abs(float(f) - value) > 1e-6 for f in found):
            raise FlowReportError(f"{path}: no set_timing_derate -{side} {value}")


def drc_items(lyrdb_text, path):
    """Violations in a KLayout report database: its items, each counted by its multiplicity."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{path}: not a report database ({error})") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowReportError(f"{path}: not a report database with an items list")
    count = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", default="1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise FlowReportError(f"{path}: an item has multiplicity {multiplicity!r}")
        count += int(multiplicity)
    return count


def measure(run):
    """slack_ns, violations and their parts from the flow's reports in the folder run."""
    where = paths(run)
    check_corners(read_text(where["final_log"]), where["final_log"])
    check_derates(read_text(where["final_sdc"]), where["final_sdc"])
    final = read_metrics(where["final_metrics"])
    setup = figure(final, "finish__timing__setup__ws", where["final_metrics"])
    hold = figure(final, "finish__timing__hold__ws", where["final_metrics"])
    route = read_metrics(where["route_metrics"])
    route_drc = figure(route, "detailedroute__route__drc_errors", where["route_metrics"], integer=True)
    antenna = figure(route, "detailedroute__antenna__violating__nets", where["route_metrics"], integer=True)
    drc = drc_items(read_text(where["drc"]), where["drc"])
    return {
        "slack_ns": worst_slack(setup, hold),
        "violations": route_drc + antenna + drc,
        "setup_ns": setup,
        "hold_ns": hold,
        "route_drc": route_drc,
        "antenna_nets": antenna,
        "drc": drc,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 measure/flow.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        result = measure(argv[1])
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: worst setup slack {result['setup_ns']:.3f} ns, worst hold slack {result['hold_ns']:.3f} ns "
          f"(corners {' and '.join(CORNERS)}, routed and extracted)")
    print(f"flow: router DRC errors {result['route_drc']}, antenna nets {result['antenna_nets']}, "
          f"KLayout DRC items {result['drc']}")
    print(f"slack_ns = {result['slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
