"""Tests of the whole-macro decks as benches/gen_benches.py types them out."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gen_benches as gen  # noqa: E402

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")


def test_committed_decks_are_the_generators(tmp_path):
    # the committed decks are what the script types out (the access deck also takes the controller's lines
    # from benches/gen_offset.py, so a change there must be typed out again)
    gen.main(tmp_path)
    for name in ("macro.sp", "access.sp", "leak.sp", "power.sp"):
        assert (tmp_path / name).read_text() == open(os.path.join(BENCHES, name)).read(), name


def test_access_deck_has_no_synthesised_controller(tmp_path):
    gen.main(tmp_path)
    access = (tmp_path / "access.sp").read_text()
    macro = (tmp_path / "macro.sp").read_text()
    assert "pucram_cal.spice" not in access and "xcal " not in access
    assert 'simulation="ivlng"' in access and "pucram_top_rtl" in access
    # the macro bench keeps the synthesised controller and no co-simulation
    assert ".include ../build/pucram_cal.spice" in macro and "d_cosim" not in macro


def test_top_rtl_is_gen_top_without_the_controller():
    # every line of gen_top's macro but the controller's two, the ports extended by the controller's nets
    rtl = gen.top_rtl()
    top = gen.load_module("gen_top", os.path.join(BENCHES, "..", "cells", "gen_top.py")).netlist().splitlines()
    assert len(rtl) == len(top) - 2
    body = [line for line in top if not line.startswith((".subckt", ".ends", "*", "xcal "))]
    assert [line for line in rtl if not line.startswith((".subckt", ".ends", "*"))] == body
    ports = rtl[[i for i, line in enumerate(rtl) if line.startswith(".subckt")][0]].split()
    assert ports[-3:] == ["cal", "vdd", "vss"] and "code3_4" in ports
