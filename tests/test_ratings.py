"""Tests of measure/ratings.py: known answers, worst picked in both orders, signs, bad inputs."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import ratings  # noqa: E402

CELLS = """* two MOSFETs and a MIM unit
.subckt cell a b g vdd vss
XN1 a g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ comment
XP1 b g
+ a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
XC1 a m sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends cell
"""

DECK = """title
vdd vdd 0 1.8
x1 na nb gg vdd 0 cell
x2 nb na gg vdd 0 cell
"""


def raw_text(names, rows):
    head = ["Title: t", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    for k, name in enumerate(names):
        head.append(f"\t{k}\t{name}\tvoltage")
    head.append("Values:")
    for i, row in enumerate(rows):
        head.append(f" {i}\t{row[0]}")
        head += [f"\t{v}" for v in row[1:]]
    return "\n".join(head) + "\n"


def write_case(tmp_path, rows, names=("time", "v(na)", "v(nb)", "v(gg)", "v(vdd)"), cells=CELLS, deck=DECK):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "ratings.raw").write_text(raw_text(names, rows))


def run(tmp_path, capsys, *args):
    code = ratings.main(["--dir", str(tmp_path)] + list(args))
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        if " = " in line and not line.startswith("*"):
            key, value = line.split(" = ")
            figures[key] = float(value)
    return code, figures


def test_known_answer(tmp_path, capsys):
    # t1: na at 2.05 V with the gate at 0: x1.xn1 (na, gg, 0, 0) spans 2.05 V; x1.xp1 drain nb,
    # source na 2.05 V over its body at 1.8 V: 0.25 V forward
    rows = [(0.0, 1.8, 1.8, 0.0, 1.8), (1e-9, 2.05, 1.0, 0.0, 1.8), (2e-9, 1.8, 1.8, 1.8, 1.8)]
    write_case(tmp_path, rows)
    code, fig = run(tmp_path, capsys, "--check", "x1", "--low", "x1")
    assert code == 0
    assert fig["terminal_span_mv"] == pytest.approx(2050.0)
    assert fig["junction_fwd_mv"] == pytest.approx(250.0)
    assert fig["low_node_mv"] == pytest.approx(0.0)


def test_worst_in_both_orders(tmp_path, capsys):
    # na high in one row and nb high in another, by unequal amounts; x2 sees them swapped
    rows = [(0.0, 1.9, 1.8, 0.0, 1.8), (1e-9, 1.8, 2.1, 0.0, 1.8)]
    write_case(tmp_path, rows)
    _, one = run(tmp_path, capsys, "--check", "x1", "x2")
    _, other = run(tmp_path, capsys, "--check", "x2", "x1")
    assert one["terminal_span_mv"] == pytest.approx(2100.0)
    assert other["terminal_span_mv"] == pytest.approx(2100.0)
    assert one["junction_fwd_mv"] == pytest.approx(300.0)
    assert other["junction_fwd_mv"] == pytest.approx(300.0)


def test_nfet_junction_sign(tmp_path, capsys):
    # na at -0.3 V: x1.xn1's drain 0.3 V below its body (forward); the pfet stays reversed
    rows = [(0.0, 1.8, 1.8, 1.8, 1.8), (1e-9, -0.3, 1.8, 1.8, 1.8)]
    write_case(tmp_path, rows)
    _, fig = run(tmp_path, capsys, "--check", "x1", "--low", "x1")
    assert fig["junction_fwd_mv"] == pytest.approx(300.0)
    assert fig["low_node_mv"] == pytest.approx(-300.0)


def test_reversed_junctions_not_forward(tmp_path, capsys):
    # every node between the rails, na and nb below vdd: no junction forward; the nfet's source
    # sits on its body (0 V of bias), the pfet's diffusions 0.2 V below theirs
    rows = [(0.0, 1.6, 1.6, 1.8, 1.8), (1e-9, 1.6, 1.6, 0.0, 1.8)]
    write_case(tmp_path, rows)
    _, fig = run(tmp_path, capsys, "--check", "x1")
    assert fig["junction_fwd_mv"] == pytest.approx(0.0)  # the nfet's source on its body
    assert fig["terminal_span_mv"] == pytest.approx(1800.0)


def test_missing_vector_fails(tmp_path, capsys):
    rows = [(0.0, 1.8, 1.8, 0.0), (1e-9, 1.8, 1.8, 0.0)]
    write_case(tmp_path, rows, names=("time", "v(na)", "v(nb)", "v(gg)"))
    code, fig = run(tmp_path, capsys, "--check", "x1")
    assert code == 1 and not fig


def test_missing_file_fails(tmp_path, capsys):
    rows = [(0.0, 1.8, 1.8, 0.0, 1.8), (1e-9, 1.8, 1.8, 0.0, 1.8)]
    write_case(tmp_path, rows)
    os.remove(tmp_path / "ratings.raw")
    code, fig = run(tmp_path, capsys, "--check", "x1")
    assert code == 1 and not fig


def test_garbled_raw_fails(tmp_path, capsys):
    rows = [(0.0, 1.8, 1.8, 0.0, 1.8), (1e-9, 1.8, 1.8, 0.0, 1.8)]
    write_case(tmp_path, rows)
    text = (tmp_path / "ratings.raw").read_text().replace("\t1.8\n", "\tx1.8\n", 1)
    (tmp_path / "ratings.raw").write_text(text)
    code, fig = run(tmp_path, capsys, "--check", "x1")
    assert code == 1 and not fig


def test_short_raw_fails(tmp_path, capsys):
    rows = [(0.0, 1.8, 1.8, 0.0, 1.8), (1e-9, 1.8, 1.8, 0.0, 1.8)]
    write_case(tmp_path, rows)
    text = (tmp_path / "ratings.raw").read_text().replace("No. Points: 2", "No. Points: 3")
    (tmp_path / "ratings.raw").write_text(text)
    code, _ = run(tmp_path, capsys, "--check", "x1")
    assert code == 1


def test_unknown_instance_fails(tmp_path, capsys):
    rows = [(0.0, 1.8, 1.8, 0.0, 1.8), (1e-9, 1.8, 1.8, 0.0, 1.8)]
    write_case(tmp_path, rows)
    code, _ = run(tmp_path, capsys, "--check", "x9")
    assert code == 1


def test_low_threshold_pfet_checked(tmp_path, capsys):
    # the pfet as a low-threshold device: its source na 0.25 V over its body still counts as forward
    cells = CELLS.replace("a vdd sky130_fd_pr__pfet_01v8 ", "a vdd sky130_fd_pr__pfet_01v8_lvt ")
    rows = [(0.0, 1.8, 1.8, 1.8, 1.8), (1e-9, 2.05, 1.8, 1.8, 1.8)]
    write_case(tmp_path, rows, cells=cells)
    code, fig = run(tmp_path, capsys, "--check", "x1")
    assert code == 0
    assert fig["junction_fwd_mv"] == pytest.approx(250.0)


def test_unknown_transistor_fails(tmp_path, capsys):
    # a transistor model the script has no kind for must not pass unchecked
    cells = CELLS.replace("a vdd sky130_fd_pr__pfet_01v8 ", "a vdd sky130_fd_pr__pfet_g5v0d10v5 ")
    rows = [(0.0, 1.8, 1.8, 1.8, 1.8), (1e-9, 1.8, 1.8, 1.8, 1.8)]
    write_case(tmp_path, rows, cells=cells)
    code, fig = run(tmp_path, capsys, "--check", "x1")
    assert code == 1 and not fig


def test_unknown_transistor_outside_checked_cells(tmp_path, capsys):
    # a kit cell with a transistor model of its own, not among the checked instances, is left alone
    cells = CELLS + """.subckt other a
XQ1 a a 0 0 sky130_fd_pr__special_nfet_01v8 w=1 l=0.15
.ends other
"""
    rows = [(0.0, 1.8, 1.8, 0.0, 1.8), (1e-9, 2.05, 1.0, 0.0, 1.8)]
    write_case(tmp_path, rows, cells=cells)
    code, fig = run(tmp_path, capsys, "--check", "x1")
    assert code == 0
    assert fig["terminal_span_mv"] == pytest.approx(2050.0)
