#!/usr/bin/env python3
"""Types out cells/pucram_array.spice: 16 rows x 16 columns of pucram_bitcell and the estimated wire
of each bitline and word line (the array is the level above the bitcell)."""

import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16
PITCH_X = 2.5  # um, cell width along the word line (first estimate)
PITCH_Y = 1.5  # um, cell height along the bitline (first estimate)
WIRE_FF_PER_UM = 0.2  # fF/um, metal line with its neighbours, first estimate


def bus(name, count):
    return " ".join(f"{name}{i}" for i in range(count))


def netlist():
    bitline_um = ROWS * PITCH_Y
    wordline_um = COLUMNS * PITCH_X
    bitline_ff = round(bitline_um * WIRE_FF_PER_UM, 1)
    wordline_ff = round(wordline_um * WIRE_FF_PER_UM, 1)
    lines = ["* pucram_array: typed out by cells/gen_array.py; edit that script, not this file",
             f"* {ROWS} x {COLUMNS} pucram_bitcell; row r on wl r, column c on bl c / blb c",
             f".subckt pucram_array {bus('bl', COLUMNS)} {bus('blb', COLUMNS)} {bus('wl', ROWS)} vdd vss", ""]
    for row in range(ROWS):
        lines += [f"x_r{row}_c{col} bl{col} blb{col} wl{row} vdd vss pucram_bitcell" for col in range(COLUMNS)]
    lines += ["", f"* estimated wire: bitlines {bitline_um:g} um ({ROWS} cells x {PITCH_Y} um),"
                  f" word lines {wordline_um:g} um ({COLUMNS} cells x {PITCH_X} um), {WIRE_FF_PER_UM} fF/um"]
    for col in range(COLUMNS):
        for name in ("bl", "blb"):
            lines.append(f"cw_{name}{col} {name}{col} vss {bitline_ff:g}f $ bitline across {ROWS} cells, {bitline_um:g} um")
    for row in range(ROWS):
        lines.append(f"cw_wl{row} wl{row} vss {wordline_ff:g}f $ word line across {COLUMNS} cells, {wordline_um:g} um")
    lines.append(".ends pucram_array")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("pucram_array.spice"))
    target.write_text(netlist())
