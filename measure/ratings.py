"""Device ratings over a bench's transient: MOSFET terminal spans, junction forward bias, lowest node.

A bench that runs this as its post script writes its saved vectors as an ASCII rawfile
(`set filetype=ascii`, `write ratings.raw`) in its run folder, where signoff also leaves the deck
(run.sp) and the netlist of the cells (cells.spice). Given the instances to check, this script reads
every sky130 MOSFET of their subcircuits (one level: the amplifier and the trim hold MOSFETs and MIM
units only), maps each terminal to a saved node voltage and prints, over the whole transient:

- terminal_span_mv: the largest difference between any two terminals of one MOSFET (drain, gate,
  source, body), at one time point, in mV;
- junction_fwd_mv: the largest forward bias of a source or drain junction (nfet: body above the
  diffusion; pfet: diffusion above the body), in mV; negative when every junction stays reversed;
- low_node_mv: the lowest voltage of any MOSFET terminal of the instances named with --low (the
  trim's nodes), in mV.

The worst device and time of each are printed as comment lines. Any missing file, instance, device
terminal or vector, or a rawfile that is not numbers, is an error (exit status 1), never a pass.

Usage: python3 measure/ratings.py [--dir DIR] --check xsa0 xtrim0 [--low xtrim0]
"""

import argparse
import os
import sys

import numpy as np

MOSFETS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}
GROUND = {"0", "gnd"}


class RatingsError(Exception):
    """An input is missing or garbled, so the ratings cannot be judged."""


def read_lines(path):
    if not os.path.isfile(path):
        raise RatingsError(f"{path}: missing")
    with open(path) as handle:
        return handle.read().splitlines()


def logical_lines(lines):
    """Netlist lines with '+' continuations joined and comments dropped."""
    out = []
    for line in lines:
        text = line.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not out:
                raise RatingsError("continuation line before any line")
            out[-1] += " " + text.lstrip()[1:]
        else:
            out.append(text.strip())
    return out


def read_subckts(lines):
    """Subcircuits as {name: (ports, [(device, kind, (d, g, s, b))])}, names lowercase."""
    subckts = {}
    current = None
    for line in logical_lines(lines):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            ports = [f for f in fields[2:] if "=" not in f]
            current = (fields[1], ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise RatingsError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and fields[0].startswith("x"):
            nets = [f for f in fields[1:] if "=" not in f]
            if len(nets) >= 5 and nets[4] in MOSFETS:
                current[2].append((fields[0], MOSFETS[nets[4]], tuple(nets[:4])))
            elif any("fet" in net for net in nets):
                # a transistor this script has no kind for would go unchecked: marked, and refused
                # if a checked instance holds it
                current[2].append((fields[0], None, tuple(nets[:4])))
    return subckts


def read_instances(lines):
    """Top-level instances as {name: (nets, subcircuit)}, names lowercase."""
    instances = {}
    depth = 0
    for line in logical_lines(lines):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            depth += 1
        elif fields[0] == ".ends":
            depth -= 1
        elif depth == 0 and fields[0].startswith("x"):
            nets = [f for f in fields[1:] if "=" not in f]
            if nets:
                instances[fields[0]] = (nets[:-1], nets[-1])
    return instances


def read_raw(path):
    """An ASCII rawfile's vectors as {name: array}, names lowercase without v( )."""
    lines = read_lines(path)
    try:
        nvars = npoints = None
        i = 0
        while i < len(lines):
            head = lines[i].strip()
            if head.startswith("No. Variables:"):
                nvars = int(head.split(":")[1])
            elif head.startswith("No. Points:"):
                npoints = int(head.split(":")[1])
            elif head.startswith("Variables:"):
                break
            i += 1
        if nvars is None or npoints is None or i >= len(lines):
            raise RatingsError(f"{path}: no rawfile header")
        names = []
        for j in range(nvars):
            fields = lines[i + 1 + j].split()
            name = fields[1].lower()
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            names.append(name)
        i += 1 + nvars
        if not lines[i].strip().startswith("Values:"):
            raise RatingsError(f"{path}: no Values section")
        numbers = " ".join(lines[i + 1:]).split()
    except (IndexError, ValueError) as err:
        raise RatingsError(f"{path}: garbled header ({err})")
    if npoints < 2:
        raise RatingsError(f"{path}: {npoints} points")
    if len(numbers) != npoints * (nvars + 1):
        raise RatingsError(f"{path}: {len(numbers)} fields, want {npoints * (nvars + 1)}")
    try:
        table = np.array(numbers, dtype=float).reshape(npoints, nvars + 1)[:, 1:]
    except ValueError as err:
        raise RatingsError(f"{path}: not numbers ({err})")
    if not np.all(np.isfinite(table)):
        raise RatingsError(f"{path}: values not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def resolve(net, ports, nets, instance):
    """The saved-vector name of a subcircuit net in one instance."""
    if net in GROUND:
        return "0"
    if net in ports:
        top = nets[ports.index(net)]
        return "0" if top in GROUND else top
    return f"{instance}.{net}"


def device_terminals(instance, instances, subckts):
    if instance not in instances:
        raise RatingsError(f"instance {instance} not in the deck")
    nets, cell = instances[instance]
    if cell not in subckts:
        raise RatingsError(f"subcircuit {cell} of {instance} not in the netlist")
    ports, devices = subckts[cell]
    for name, kind, _ in devices:
        if kind is None:
            raise RatingsError(f"{name} in {cell}: transistor model not known")
    if len(ports) != len(nets):
        raise RatingsError(f"{instance}: {len(nets)} nets for {len(ports)} ports of {cell}")
    if not devices:
        raise RatingsError(f"{cell}: no MOSFETs")
    out = []
    for name, kind, terms in devices:
        out.append((f"{instance}.{name}", kind, tuple(resolve(t, ports, nets, instance) for t in terms)))
    return out


def voltage(vectors, name, length):
    if name == "0":
        return np.zeros(length)
    if name not in vectors:
        raise RatingsError(f"node {name} not saved")
    return vectors[name]


def judge(devices, vectors, time, low_prefixes):
    """Worst terminal span, junction forward bias and lowest node, each with (value, device, time)."""
    length = len(time)
    span = (-np.inf, "", 0.0)
    fwd = (-np.inf, "", 0.0)
    low = (np.inf, "", 0.0)
    for name, kind, terms in devices:
        d, g, s, b = (voltage(vectors, t, length) for t in terms)
        stack = np.vstack([d, g, s, b])
        spans = stack.max(axis=0) - stack.min(axis=0)
        k = int(np.argmax(spans))
        if spans[k] > span[0]:
            span = (float(spans[k]), name, float(time[k]))
        if kind == "n":
            bias = np.maximum(b - d, b - s)
        else:
            bias = np.maximum(d - b, s - b)
        k = int(np.argmax(bias))
        if bias[k] > fwd[0]:
            fwd = (float(bias[k]), name, float(time[k]))
        if any(name.startswith(p + ".") for p in low_prefixes):
            lows = stack.min(axis=0)
            k = int(np.argmin(lows))
            if lows[k] < low[0]:
                low = (float(lows[k]), name, float(time[k]))
    return span, fwd, low


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", default="ratings.raw")
    parser.add_argument("--check", nargs="+", required=True)
    parser.add_argument("--low", nargs="*", default=[])
    args = parser.parse_args(argv)
    try:
        subckts = read_subckts(read_lines(os.path.join(args.dir, "cells.spice")))
        instances = read_instances(read_lines(os.path.join(args.dir, "run.sp")))
        vectors = read_raw(os.path.join(args.dir, args.raw))
        if "time" not in vectors:
            raise RatingsError("no time vector")
        devices = []
        for instance in args.check:
            devices += device_terminals(instance.lower(), instances, subckts)
        low_prefixes = [p.lower() for p in args.low]
        for p in low_prefixes:
            if p not in [c.lower() for c in args.check]:
                raise RatingsError(f"--low {p} is not among the checked instances")
        span, fwd, low = judge(devices, vectors, vectors["time"], low_prefixes)
    except RatingsError as err:
        print(f"ratings: {err}", file=sys.stderr)
        return 1
    print(f"* widest terminal span: {span[1]} at {span[2] * 1e9:.3f} ns")
    print(f"* most forward junction: {fwd[1]} at {fwd[2] * 1e9:.3f} ns")
    print(f"terminal_span_mv = {span[0] * 1e3:.3f}")
    print(f"junction_fwd_mv = {fwd[0] * 1e3:.3f}")
    if low_prefixes:
        print(f"* lowest node: {low[1]} at {low[2] * 1e9:.3f} ns")
        print(f"low_node_mv = {low[0] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
