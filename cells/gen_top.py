#!/usr/bin/env python3
"""Types out cells/pucram_top.spice, the macro's netlist, from the block list below."""

import sys
from pathlib import Path

GROUPS = 4
ROWS = 16

# net, estimated wire in fF, route
WIRES = [
    ("clk", 60, "pin to 12 flops, ctrl and the controller's clock gate, about 300 um"),
    ("pre_b", 100, "across 16 columns and 4 amplifiers, about 500 um"),
    ("sae", 60, "chain to 4 amplifiers and ctrl, about 300 um"),
    ("fire", 10, "ctrl to chain, short"),
    ("dlat", 40, "ctrl to 4 dout latches, about 200 um"),
    ("wlen", 30, "ctrl to the row decoder, about 150 um"),
    ("wen", 40, "ctrl to 4 write drivers, about 200 um"),
    ("cal", 50, "controller to ctrl, coldec, 4 amplifiers and trims"),
    ("calb", 40, "ctrl to 4 amplifiers"),
    ("we_q", 20, "flop to ctrl and coldec"),
    ("ce_q", 10, "flop to ctrl"),
    ("cal_done", 20, "controller to ctrl and the pin"),
    *[(f"a{i}", 20, "flop to decoder, about 100 um") for i in range(6)],
    *[(f"d{g}", 15, "flop to its write driver") for g in range(GROUPS)],
    *[(f"rsel{i}", 40, "across the 4 column groups, about 200 um") for i in range(4)],
    *[(f"wsel{i}", 40, "across the 4 column groups, about 200 um") for i in range(4)],
    *[(f"{name}{g}", 5, "driver to mux") for name in ("wdl", "wdlb") for g in range(GROUPS)],
    *[(f"{name}{g}", 5, "amplifier to its dout latch") for name in ("q", "qb") for g in range(GROUPS)],
    *[(f"dout{g}", 20, "latch to the controller's sa_q input") for g in range(GROUPS)],
    *[(f"code{g}_{b}", 15, f"controller to the trim of group {g}") for g in range(GROUPS) for b in range(5)],
]


def bus(name, count):
    return " ".join(f"{name}{i}" for i in range(count))


def netlist():
    ports = f"clk rst_n ce we {bus('addr', 6)} {bus('din', 4)} {bus('dout', 4)} cal_done tm_en {bus('tm_code', 5)} vdd vss"
    lines = ["* pucram_top: typed out by cells/gen_top.py; edit that script, not this file",
             f".subckt pucram_top {ports}", "", "* input flops"]
    lines += [f"xff_addr{i} addr{i} clk a{i} vdd vss pucram_dff" for i in range(6)]
    lines += ["xff_we we clk we_q vdd vss pucram_dff", "xff_ce ce clk ce_q vdd vss pucram_dff"]
    lines += [f"xff_din{g} din{g} clk d{g} vdd vss pucram_dff" for g in range(GROUPS)]
    lines += ["", "* decoders",
              f"xrowdec a2 a3 a4 a5 wlen {bus('wl', ROWS)} vdd vss pucram_rowdec",
              f"xcoldec a0 a1 we_q cal {bus('rsel', 4)} {bus('wsel', 4)} vdd vss pucram_coldec",
              "", "* timing",
              "xctrl clk ce_q we_q cal_done cal sae fire pre_b wlen wen dlat calb vdd vss pucram_ctrl",
              "xsaedly fire sae vdd vss pucram_saedly",
              "", "* array",
              f"xarray {bus('bl', 16)} {bus('blb', 16)} {bus('wl', ROWS)} vdd vss pucram_array",
              "", "* column groups"]
    for g in range(GROUPS):
        columns = range(4 * g, 4 * g + 4)
        bitlines = " ".join(f"bl{c}" for c in columns) + " " + " ".join(f"blb{c}" for c in columns)
        code = " ".join(f"code{g}_{b}" for b in range(5))
        lines += [f"xslice{g} {bitlines} {bus('rsel', 4)} {bus('wsel', 4)} wdl{g} wdlb{g} pre_b sae cal calb {code} q{g} qb{g} vdd vss pucram_slice",
                  f"xwdrv{g} d{g} wen wdl{g} wdlb{g} vdd vss pucram_wdrv",
                  f"xdout{g} q{g} qb{g} dlat dout{g} vdd vss pucram_dout"]
    codes = " ".join(f"code{g}_{b}" for g in range(GROUPS) for b in range(5))
    lines += ["", "* calibration controller, synthesised to hd cells",
              f"xcal clk rst_n {bus('dout', 4)} tm_en {bus('tm_code', 5)} {codes} cal cal_done vdd vss pucram_cal",
              "", "* estimated wire"]
    lines += [f"cw_{net} {net} vss {ff}f $ {route}" for net, ff, route in WIRES]
    lines.append(".ends pucram_top")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("pucram_top.spice"))
    target.write_text(netlist())
