#!/usr/bin/env python3
"""Rewrites Yosys' write_spice netlist of pucram_cal into the port order the macro instances it with.

Bus bits `name.i` become `namei` (`code0.i` becomes `code0_i`), the .SUBCKT line takes the port order
below with the supplies vdd vss last (write_spice -pos vdd -neg vss already named the cells' tied
supply pins), and the check fails on anything but kit cell instances (no jumper sources) or on a cell
whose pin count differs from the kit's .subckt.

usage: spice_ports.py YOSYS_SPICE KIT_SPICE OUT_SPICE
"""

import re
import sys
from pathlib import Path

PORTS = (["clk", "rst_n"] + [f"sa_q{i}" for i in range(4)] + ["tm_en"] + [f"tm_code{i}" for i in range(5)]
         + [f"code{k}_{i}" for k in range(4) for i in range(5)] + ["cal", "cal_done", "vdd", "vss"])


def net(name):
    match = re.fullmatch(r"(\w+)\.(\d+)", name)
    if not match:
        return name
    base, bit = match.groups()
    return f"{base}_{bit}" if re.fullmatch(r"code\d", base) else f"{base}{bit}"


def kit_pin_counts(path):
    text = Path(path).read_text().replace("\n+", " ")
    return {w[1]: len(w) - 2 for w in (line.split() for line in text.splitlines())
            if len(w) >= 2 and w[0].lower() == ".subckt"}


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    kit = kit_pin_counts(sys.argv[2])
    body, ports, errors = [], None, []
    for line in Path(sys.argv[1]).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            ports = [net(w) for w in words[2:]]
        elif words[0].upper() == ".ENDS":
            continue
        elif words[0].startswith("X"):
            cell = words[-1]
            if kit.get(cell) != len(words) - 2:
                errors.append(f"{words[0]}: {cell} has {len(words) - 2} pins, the kit {kit.get(cell)}")
            body.append(" ".join([words[0]] + [net(w) for w in words[1:-1]] + [cell]))
        else:
            errors.append(f"not a cell instance: {line}")
    if ports is None or sorted(ports + ["vdd", "vss"]) != sorted(PORTS):
        errors.append(f"ports differ: {ports}")
    if errors:
        sys.exit("spice_ports: " + "\n".join(errors))
    out = ["* pucram_cal: synthesised by Yosys from rtl/pucram_cal.sv to sky130_fd_sc_hd (see the Makefile);",
           "* pins in the kit SPICE order, supplies tied to vdd and vss. Generated: do not edit.",
           f".subckt pucram_cal {' '.join(PORTS)}", *body, ".ends pucram_cal"]
    Path(sys.argv[3]).write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
