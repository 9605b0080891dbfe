"""Tests of the flow measurement (measure/flow.py) on report excerpts in tests/cases/flow."""

import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from measure import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")
CLEAN = {
    "final_log": "6_report.log",
    "final_metrics": "6_report.json",
    "final_sdc": "6_final.sdc",
    "route_metrics": "5_2_route.json",
    "drc": "6_drc.lyrdb",
}


def make_run(tmp_path, **cases):
    """A run folder laid out as the flow writes it, from the clean excerpts or the cases given."""
    where = flow.paths(str(tmp_path))
    for report, case in {**CLEAN, **cases}.items():
        if case is None:
            continue
        os.makedirs(os.path.dirname(where[report]), exist_ok=True)
        shutil.copy(os.path.join(CASES, case), where[report])
    return str(tmp_path), where


def write_metrics(where, report, changes):
    with open(where[report]) as handle:
        metrics = json.load(handle)
    metrics.update(changes)
    with open(where[report], "w") as handle:
        json.dump(metrics, handle)


def test_known_answer_clean_run(tmp_path):
    # the excerpt's slacks are 0.47478 (setup) and 0.115947 (hold); no violation anywhere
    run, _ = make_run(tmp_path)
    result = flow.measure(run)
    assert result["slack_ns"] == pytest.approx(0.115947, abs=1e-6)
    assert result["setup_ns"] == pytest.approx(0.47478, abs=1e-6)
    assert result["violations"] == 0


def test_known_answer_violations_add(tmp_path):
    # router: 2 DRC errors and 1 antenna net; KLayout: two items, one of multiplicity 2
    run, _ = make_run(tmp_path, route_metrics="5_2_route_violations.json", drc="6_drc_violations.lyrdb")
    result = flow.measure(run)
    assert (result["route_drc"], result["antenna_nets"], result["drc"]) == (2, 1, 3)
    assert result["violations"] == 6


def test_negative_slack_keeps_its_sign(tmp_path):
    run, where = make_run(tmp_path)
    write_metrics(where, "final_metrics", {"finish__timing__setup__ws": -0.21})
    assert flow.measure(run)["slack_ns"] == pytest.approx(-0.21, abs=1e-6)


@pytest.mark.parametrize("setup, hold, worst", [
    (0.5, -0.03, -0.03), (-0.03, 0.5, -0.03), (0.12, 0.47, 0.12), (0.47, 0.12, 0.12),
])
def test_worse_of_setup_and_hold_in_both_orders(tmp_path, setup, hold, worst):
    run, where = make_run(tmp_path)
    write_metrics(where, "final_metrics", {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold})
    assert flow.measure(run)["slack_ns"] == pytest.approx(worst, abs=1e-9)
    assert flow.worst_slack(setup, hold) == flow.worst_slack(hold, setup) == worst


@pytest.mark.parametrize("report", sorted(CLEAN))
def test_missing_report_fails(tmp_path, report):
    run, _ = make_run(tmp_path, **{report: None})
    with pytest.raises(flow.FlowReportError, match="missing"):
        flow.measure(run)


@pytest.mark.parametrize("report, text", [
    ("final_metrics", '{"finish__timing__setup__ws": 0.47, "finish__timing__ho'),
    ("route_metrics", "detailedroute__route__drc_errors 0\n"),
    ("drc", "<report-database>\n <items>\n  <item>\n"),
    ("drc", "<report-database><description>no items list</description></report-database>"),
    ("final_log", "read_liberty -corner slow /x/ss.lib\n"),
    ("final_sdc", "set_timing_derate -early 0.9500\nset_timing_derate -late 1.1000\n"),
])
def test_garbled_report_fails(tmp_path, report, text):
    run, where = make_run(tmp_path)
    with open(where[report], "w") as handle:
        handle.write(text)
    with pytest.raises(flow.FlowReportError):
        flow.measure(run)


@pytest.mark.parametrize("report, key, value", [
    ("final_metrics", "finish__timing__hold__ws", None),
    ("final_metrics", "finish__timing__setup__ws", "0.47"),
    ("route_metrics", "detailedroute__antenna__violating__nets", None),
    ("route_metrics", "detailedroute__route__drc_errors", -1),
])
def test_missing_or_bad_figure_fails(tmp_path, report, key, value):
    run, where = make_run(tmp_path)
    with open(where[report]) as handle:
        metrics = json.load(handle)
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    with open(where[report], "w") as handle:
        json.dump(metrics, handle)
    with pytest.raises(flow.FlowReportError):
        flow.measure(run)


def test_command_prints_figures_and_fails_without_reports(tmp_path):
    run, _ = make_run(tmp_path / "good")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "flow.py"), run],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "slack_ns = 0.1159\n" in done.stdout
    assert "violations = 0\n" in done.stdout
    empty = tmp_path / "empty"
    empty.mkdir()
    done = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "flow.py"), str(empty)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "slack_ns" not in done.stdout
