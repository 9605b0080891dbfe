#!/usr/bin/env python3
"""Types out two Yosys inputs for the kit's sky130_fd_sc_hd cells, so that `write_spice` writes each
cell instance with its pins in the kit SPICE `.subckt` order and its supply pins tied.

  hd_cells_bb.v   one blackbox module a cell, ports in the kit SPICE `.subckt` order (supply pins
                  included); directions from the kit's Verilog blackbox file
  hd_cells_pwr.v  a techmap file: each cell without supply pins becomes the same cell with VPWR and
                  VPB tied to 1 and VGND and VNB to 0 (write_spice -pos vdd -neg vss names them)

Cells with supply pins other than these four (lpflow cells) are left out; the synthesis does not use them.

usage: hd_cells.py KIT_SPICE KIT_VERILOG_BLACKBOX OUT_DIR
"""

import re
import sys
from pathlib import Path

SUPPLY = {"VPWR": "1'b1", "VPB": "1'b1", "VGND": "1'b0", "VNB": "1'b0"}


def spice_pins(path):
    """cell name -> pin list in the .subckt order (continuation lines joined)."""
    cells, text = {}, Path(path).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].startswith("sky130_fd_sc_hd__"):
            cells[words[1]] = words[2:]
    return cells


def directions(path):
    """cell name -> {pin: input|output|inout} from the kit's blackbox modules (no supply pins there)."""
    result, cell = {}, None
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*module\s+(\w+)", line)
        if match:
            cell = match.group(1)
            result[cell] = {}
            continue
        match = re.match(r"\s*(input|output|inout)\s+(?:\[[^\]]*\]\s*)?([\w\s,]+);", line)
        if match and cell:
            for pin in match.group(2).replace(",", " ").split():
                result[cell][pin] = match.group(1)
    return result


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    pins, dirs = spice_pins(sys.argv[1]), directions(sys.argv[2])
    out = Path(sys.argv[3])
    out.mkdir(parents=True, exist_ok=True)
    bb = ["// typed out by scripts/hd_cells.py from the kit; do not edit"]
    pwr = list(bb)
    skipped = []
    for cell in sorted(pins):
        order, logic = pins[cell], dirs.get(cell, {})
        missing = [p for p in order if p not in SUPPLY and p not in logic]
        if missing:  # low-power cells with other supplies (KAPWR, VPWRIN, ...): the flow does not use them
            skipped.append(cell)
            continue
        decl = [f"  {SUPPLY.get(p) and 'input' or logic[p]} {p};" for p in order]
        bb += [f"(* blackbox *)", f"module {cell} ({', '.join(order)});", *decl, "endmodule"]
        signals = [p for p in order if p not in SUPPLY]
        conn = ", ".join(f".{p}({SUPPLY.get(p, p)})" for p in order)
        pwr += [f"(* techmap_celltype = \"{cell}\" *)",
                f"module _pwr_{cell} ({', '.join(signals)});",
                *[f"  {logic[p]} {p};" for p in signals],
                f"  {cell} _TECHMAP_REPLACE_ ({conn});",
                "endmodule"]
    print(f"hd_cells: {len(pins) - len(skipped)} cells typed, {len(skipped)} skipped (other supply pins)")
    (out / "hd_cells_bb.v").write_text("\n".join(bb) + "\n")
    (out / "hd_cells_pwr.v").write_text("\n".join(pwr) + "\n")


if __name__ == "__main__":
    main()
