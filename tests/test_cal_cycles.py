"""Tests of the macro bench's cal_cycles measurement (benches/gen_benches.py), run in ngspice on a
clock, rst_n and cal_done drawn as sources with known edges."""

import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gen_benches as gen  # noqa: E402


def run(done_at, glitch=False, release=gen.RESET_RELEASE):
    """cal_cycles from ngspice for cal_done rising at done_at ns (None: never); rst_n released at
    release ns, with a 0.5 ns start-up pulse at 5 ps when glitch is set."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    rst = [(0.0, 0.0)]
    if glitch:
        rst += [(0.005, 1.8), (0.5, 1.8), (0.6, 0.0)]
    rst += [(release, 0.0), (release + 0.1, 1.8)]
    done = "0" if done_at is None else f"pwl(0 0 {done_at:g}n 0 {done_at + 0.1:g}n 1.8)"
    stop = release + (gen.CAL_EDGES + 2) * gen.PERIOD
    deck = ["cal_cycles measurement test", "vdd vdd 0 1.8",
            f"vclk clk 0 pulse(0 1.8 {gen.RISE:g}n 0.1n 0.1n {gen.PERIOD / 2 - 0.1:g}n {gen.PERIOD:g}n)",
            "vrst rst_n 0 pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in rst) + ")",
            f"vdone cal_done 0 {done}",
            *[f"r{net} {net} 0 1k" for net in ("clk", "rst_n", "cal_done")],
            f".tran 50p {stop:g}n", ".control", "run", *gen.cal_cycles(), ".endc", ".end"]
    result = subprocess.run(["ngspice", "-b"], input="\n".join(deck), capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    # as in sign-off, an ngspice error or a failed measure voids the run
    errors = [line for line in text.splitlines() if line.lower().startswith("error") or "failed" in line.lower()]
    if errors:
        raise RuntimeError(f"ngspice: {errors[0]}")
    for line in result.stdout.splitlines():
        if line.startswith("cal_cycles"):
            return float(line.split("=")[1])
    raise RuntimeError(f"no figure: {text[-500:]}")


def test_known_count():
    # released at 20 ns (a clock fall); edges at 25, 35, ...; cal_done at the fall after the 23rd edge
    assert run(250.0) == 23
    assert run(150.0) == 13


def test_start_up_pulse_is_not_a_release():
    # a pulse on rst_n at 5 ps (uic start of the pin's buffer) must not add the edges at 5 and 15 ns
    assert run(250.0, glitch=True) == 23


def test_done_just_before_and_after_an_edge():
    # cal_done 0.5 ns before the 24th edge (255 ns) and 0.5 ns after it
    assert run(254.5) == 23
    assert run(255.5) == 24


def test_missing_cal_done_fails():
    with pytest.raises(RuntimeError):
        run(None)
