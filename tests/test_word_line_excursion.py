"""Tests of the macro bench's unselected word-line measurement (benches/gen_benches.py), run in ngspice
on word lines drawn as piecewise-linear sources with known bumps."""

import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gen_benches as gen  # noqa: E402

ROWS = 16


def pattern(rows):
    """Cycles that access the given rows (None: ce = 0)."""
    cycles = gen.Pattern()
    for row in rows:
        if row is None:
            cycles.add(ce=0)
        else:
            cycles.add(ce=1, we=0, **gen.bits("addr", gen.address(row, 0), 6))
    return cycles


def word_line(bumps):
    """PWL text of a word line at 0 V with (start ns, level V) bumps 1 ns long."""
    points = [(0.0, 0.0)]
    for start, level in sorted(bumps):
        points += [(start, 0.0), (start + 0.1, level), (start + 1.0, level), (start + 1.1, 0.0)]
    return "pwl(" + " ".join(f"{time:g}n {value:g}" for time, value in points) + ")"


def run(rows, bumps, missing=None):
    """wl_unselected_mv from ngspice for word lines with bumps {row: [(start ns, level V)]}."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    cycles = pattern(rows)
    stop = len(rows) * gen.PERIOD
    sources = [f"v{row} wl{row} ground {word_line(bumps.get(row, []))}" for row in range(ROWS) if row != missing]
    # the word lines are inner nets of xdut, as in the macro (v(xdut.wl3))
    deck = ["word-line measurement test", ".subckt lines ground",
            *sources, *[f"r{row} wl{row} ground 1k" for row in range(ROWS) if row != missing], ".ends",
            "xdut 0 lines",
            f".tran 50p {stop:g}n", ".control", "run", *gen.unselected_word_lines(cycles, 0), ".endc", ".end"]
    done = subprocess.run(["ngspice", "-b"], input="\n".join(deck), capture_output=True, text=True, timeout=120)
    # as in sign-off, an ngspice error voids the run
    errors = [line for line in (done.stdout + done.stderr).splitlines() if line.lower().startswith("error")]
    if errors:
        raise RuntimeError(f"ngspice: {errors[0]}")
    for line in done.stdout.splitlines():
        if line.startswith("wl_unselected_mv"):
            return float(line.split("=")[1])
    raise RuntimeError(f"no figure: {done.stdout[-500:]} {done.stderr[-500:]}")


def test_known_bump_on_an_unselected_row():
    # cycle 1 accesses row 3 (its word line at 1.8 V is the selected one); row 5 rises to 0.5 V
    # in the same high half, 6 ns into the cycle
    value = run([None, 3, None], {3: [(16.0, 1.8)], 5: [(16.0, 0.5)]})
    assert value == pytest.approx(500.0, abs=5.0)


def test_selected_row_and_low_halves_do_not_count():
    # the accessed row at full level, and a bump on another row in a low half (2 ns into a cycle)
    value = run([3, 3], {3: [(6.0, 1.8), (16.0, 1.8)], 7: [(12.0, 0.9)]})
    assert value == pytest.approx(0.0, abs=5.0)


def test_largest_bump_in_both_orders():
    assert run([1, 2], {4: [(6.0, 0.3)], 9: [(16.0, 0.6)]}) == pytest.approx(600.0, abs=5.0)
    assert run([1, 2], {4: [(6.0, 0.6)], 9: [(16.0, 0.3)]}) == pytest.approx(600.0, abs=5.0)


def test_a_missing_word_line_fails():
    with pytest.raises(RuntimeError):
        run([1, 2], {4: [(6.0, 0.3)]}, missing=9)
