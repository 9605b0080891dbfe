#!/usr/bin/env python3
"""Types out benches/offset.sp and benches/curve.sp: four slices with the controller and the macro's loads.

    python3 benches/gen_offset.py                   the committed decks, into benches/
    python3 benches/gen_offset.py --out DIR --reltol 1e-5 --bypass 0 --resolution 0.05
                                                    variant decks into DIR (never over the committed ones)
    python3 benches/gen_offset.py --convergence DIR writes DIR/convergence.toml and its decks (make convergence)
    python3 benches/gen_offset.py --choose DIR      prints the loosest reltol within the rule, from DIR's runs
    python3 benches/gen_offset.py --table DIR       prints the convergence table from DIR's runs
    python3 benches/gen_offset.py --drift DIR [--cal-at=-40,1.98] [--read-at=125,1.62/-40,1.62]
                                                    writes DIR/drift.toml, the drift bench (make drift)
    python3 benches/gen_offset.py --drift-run ...   that bench's command, in signoff's run folder

The defaults are the committed bench's settings; the convergence run (the page on the offset bench's convergence) sets RELTOL.
"""

import argparse
import importlib.util
import math
import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GROUPS = 4
PERIOD = 10.0  # ns; each cycle is a low half then a high half
RISE = 5.0  # clock rise inside a cycle, ns
EDGE = 0.1  # ns
RESET_RELEASE = 10.0  # ns, at a clock fall (the first; rst_n is low through the first rising edge)
CHANGE_AT = 2.0  # ns into a cycle's low half, na restored: codes and splits change
SAMPLE_AFTER_RISE = 6.8  # ns: dout read 1.8 ns into the next low half, where the dout latch holds the read.
# At ss, -40 C a read near the flip changes dout 4.3 to 5.8 ns after the rise (the latch resolves slowly
# from a split of a few tenths of a mV), so a read at 4.5 ns took the last read's data (design failures,
# offset bench read dout before it settled); the bench halts 7.0 ns after the rise
FIRST_SLOT_CYCLE = 3  # test mode: cal_done rises at the fall after edge 2 (30 ns), so cycle 3 (its rise at 35 ns)
# reads; it was left spare, reading a split of 0 that no search used, and is now code 16's first read. A read
# that did not fire voids its search (cut_lead_ns and the valid flags), so a late cal_done cannot pass unseen

# Run time (today's minutes on the bench minutes page; the profile below). A run is one transient of whole cycles,
# each about 335 time points at reltol 1e-4, set by truncation error in the 2 ns after the clock falls and
# the 3 ns after it rises; the quiet rest of a cycle holds 12 % of them, so the time is cut by cycles.
# Entering test mode, the second reset and the controller's 23 calibration cycles (not shortened) take 29;
# the rest are judged reads. Cut, without changing a figure's meaning or the 0.25 mV resolution:
#   - test mode one cycle earlier (reset released at the first clock fall) and the second reset one cycle
#     shorter (over one rising edge; the controller resets asynchronously);
#   - searches that bisect inside their predicted windows instead of closing a bracket at a window's end
#     first, with half-widths that leave 0.05 mV for a read landing beside its aim (one read a search);
#   - reads aimed with a ratio taken only from reads far apart at sae and with the shift of a read's split
#     by the decisions before it allowed for (reads that missed their aims cost one to three a search).
# At tt with no mismatch: 49 judged reads and 81 cycles before, 43 and 73 after (42 and 72 before the
# decisions' shift was allowed for, which keeps searches from cycling when that shift is larger).
# Then, on the far-plate trim (profile of a run at tt with no mismatch, ngspice alone with rusage: 24,348
# accepted and 10,869 rejected time points, 132,223 Newton iterations, 68 % of the time in loading the
# devices; 334 points a cycle, 40 % in the 2 ns after the clock falls and 48 % in the 3 ns after it rises):
#   - code 16's first read in cycle 3, which read a split of 0 for no search before (FIRST_SLOT_CYCLE);
#   - code 24's prediction from the far-plate trim's step (STEP0_MV).
# At tt with no mismatch: 43 judged reads and 73 cycles before, 41 and 70 after; the time a cycle is
# unchanged. Tried and not kept: trapezoidal integration at the same reltol, xtrtol and bypass (METHOD;
# 28 % fewer accepted time points and 31 % less time over the same 16 cycles at tt, splits at sae within
# 2.1 uV, every figure within 0.05 mV of gear's at tt, but offsets 0.11 to 0.19 mV apart at ss, -40 C);
# a 2 ns largest step (the quiet parts hold 12 % of the points; splits at sae moved by up to 8.6 uV in 9
# cycles) and abstol 1e-11 with vntol 1e-5 (moved them by 5.6 uV), tolerances the convergence rule has
# not judged.
# Then the bench at its floor (test mode, reset and calibration as before): test mode searches only the codes
# its figures need, 16, the end code on the offset's side (31 or 0) and the carry 15/16 (SLOTS), and the held
# code's search predicts from those; the run prints its length in cycles (cycles). With no mismatch (no
# amplifier negative, so code 0 is not searched) a run took 50 cycles at tt (20 judged reads in test mode,
# 2 at the held code) where it took 70, and 51 at ss, -40 C where it took 79 (bench minutes page).

# Settings of the committed decks (command-line options override them for variant decks)
RELTOL = 1e-4  # ngspice's reltol (1e-3 voids searches at 0.05 mV; see the page on the offset bench's convergence for the choice)
BYPASS = 1  # device bypass
XTRTOL = 7  # the truncation-error factor (ngspice's trtol, which it lowers to 1 with XSPICE devices unless set)
METHOD = "gear"  # integration. Trapezoidal took 28 % fewer time points at the same reltol and xtrtol. On the 3.0/0.5 um
# latch pair it held every figure within 0.05 mV of gear's at tt but moved offsets at ss, -40 C by 0.11 to 0.19 mV; on
# the 6.0/0.5 um pair it lay within 0.091 mV of gear's at tt and ss, -40 C (searches to 0.05 mV, no mismatch;
# convergence page), still over the 0.05 mV the check asks before the bench leaves gear
RESOLUTION_MV = 0.25  # a search ends when its two splits at sae either side of the flip are this close
SETTLE_READS = 0  # reads after each code change before the judged ones: on the steered trim at tt one moved no
# offset by more than 0.22 mV (convergence page), so none is spent

# The searches work in the split measured at sae (v(dl) - v(dlb) as sae crosses a tenth of vdd). Each
# starts from a predicted offset p and a half-width u taken from the codes measured before it, and bisects
# the window p - u to p + u from its first read at p: each read lies at the middle of the window, and a
# read that dl won becomes its upper end, one that dl lost its lower end. An end no read has shown yet
# (the prediction's) is read once the window is within the resolution; if that read shows the flip beyond
# it, the window reaches twice as far on that side and the bisection goes on. A prediction within u so
# ends in log2(2u / resolution) reads, one fewer than a bracket closed at p - u or p + u first. Each
# half-width is 0.1 mV x a power of two, so that the last window is 0.2 mV and a read landing up to
# 0.05 mV beside its aim still ends the search (at 0.25 mV, one landing off by a few uV cost a read).
# The applied split that should give a wanted split at sae steps from the last read by the ratio of
# split at sae to applied split (RATIO0 before any): at ss, -40 C one applied split gave splits at sae
# 2 mV apart after different earlier reads, so the bracket's ends are not a reliable map. The ratio is
# taken again only from two reads whose splits at sae lie RATIO_SPAN_MV apart or more: at tt a read's
# split at sae moves by about 0.1 mV with the decision of the read before it (0.05 mV either way, fixed
# applied splits, tt, no mismatch), so a ratio from two reads 0.07 mV apart at sae (0.3 mV applied, the
# earlier rule) could be off by a factor of two, and one from reads 1 mV apart by 10 %, which put the
# first read of the next search, tens of mV from the last, mV from its aim (a run at tt with no mismatch
# spent 47 reads where its windows promised 40). The bisections' own steps (3.2 mV at the most after
# code 16) never retake it; the first read of each search (2 to 37 mV from the last read) does, within
# about 1 %. At tt the ratio is the same at every level within 0.5 % (0.2248 at code 24, 0.2238 at 8).
RATIO0 = 0.22  # split at sae over applied split at tt, no mismatch: 0.2235 between 1 and 5 mV applied
RATIO_SPAN_MV = 4.0
# Each read steps from the last read of the run, so its split at sae carries the change in that shift:
# hh x ds, where ds is the sign the last decision gives (+1 after a read dl lost, -1 after one it won) less
# the sign the read before gave the last read. hh starts at 0 and is learnt from reads whose splits lie
# under HISTORY_SPAN_MV apart (where the ratio's error is far under the shift), half of each residual at a
# time. Without it, a shift of 0.1 mV either way held a search on amplifiers drawn as sources in a cycle of
# reads landing outside the window (20 reads, void), and 0.05 mV cost up to two reads a search.
HISTORY_SPAN_MV = 1.0
HISTORY_GAIN = 0.5
HISTORY_MAX_MV = 1.0  # an estimate beyond this is dropped (back to 0)
STEP0_MV = 1.9  # a first guess of one code step at sae, only to place code 24's first read: the far-plate trim's
# steps at tt, no mismatch, from 16 to 24 and 8 to 16 on the 3.0/0.5 um latch pair (1.91 and 1.88 mV; 1.3 at ss,
# -40 C). At 2.3 mV code 24's prediction lay 3.0 mV from its flip at tt, at the end of its 3.2 mV window, and the
# search took 7 reads; at 1.9 it took 5. At ss, -40 C the prediction is still about 5 mV off (12 reads); on the
# 6.0/0.5 um pair the step at ss is about 1.0 mV, and the convergence decks' code-24 searches at ss (0.05 mV)
# did not end within MAX_READS (convergence page): a guess that does not follow the corner is open
MAX_READS = 20  # a search that has not ended by then fails its figures
CODE_RETRIES = 2  # re-sends of a code whose nets did not follow tm_code (see the bench's note)
CAL_EDGES = 49  # calibration is looked for up to the 49th rising edge (the limit is 48 cycles)
FAIL = 999.0

# Test-mode slots of the offset bench, in order: (code, prediction, constant mV, half-width mV, side).
# The prediction is a sum of weight x offset at an earlier code, each term optionally gated by the validity
# of a third code's search (a term (code, weight, gate) counts only for the amplifiers whose search at the
# gate code ended); side 0 searches every amplifier, +1 only those whose untrimmed offset (code 16) is
# positive, -1 only the negative ones (the end code that sets their range margin).
# The bench searches only what its figures need (its floor): the untrimmed offset at code 16, the end code on
# the offset's side (31 or 0, the range margin), the carry 15/16 (the step) and, after calibration, the held
# code. The carry is the one where all five bits change: every unit of the trim switches, so its step holds
# the sum of every unit's error, where 7/8 and 23/24 hold four; the trim's block bench judges the 7/8, 15/16
# and 23/24 steps against the mean (trim_carry_ratio) and the curve bench every step. Codes 24, 8, 23 and 7,
# searched before only to place the next predictions and for two more carries, cost 20 judged reads at tt.
# Half-widths (reads when the prediction holds): code 16 25.6 mV (8 reads), wider than any untrimmed offset
# seen (18.7 mV, ss); the end codes 12.8 mV (7 reads) about 15 or 16 steps of END_STEP_MV, which covers steps
# of 0.85 to 2.55 mV at sae (about 1.0 at ss, -40 C and 1.9 at tt on the far-plate trim); code 15 1.6 mV (4
# reads) about one mean step from code 16, taken from the end code's search (a carry lay within 0.25 of a step
# of the mean in the trim's block bench, 0.5 mV at tt). A prediction missed by its window costs about
# log2(2u / resolution) reads more.
END_STEP_MV = 1.7
SLOTS = [
    (16, [], 0.0, 25.6, 0),
    (31, [(16, 1)], -15 * END_STEP_MV, 12.8, 1),
    (0, [(16, 1)], 16 * END_STEP_MV, 12.8, -1),
    (15, [(16, 1), (16, 1 / 15, 31), (31, -1 / 15, 31), (16, -1 / 16, 0), (0, 1 / 16, 0)], 0.0, 1.6, 0),
]
CARRIES = [(15, 16)]
HELD_HALF_MV = (0.4, 0.8)  # the held code's search (2 and 3 reads): at a code measured in test mode, between measured codes

# bitline load of the 16 cells the bench leaves out: access devices off, 0.28 fF each at vdd
# (ac run of pucram_halfcell, tt), and the array's 4.8 fF of wire
BITLINE_FF = 9.2
SOURCE_L = 40  # res_generic_po, w = 1 um: about 2.0 kOhm at tt
FLOPS = ["addr0", "addr1", "we", "ce"]
FLOP_OUT = {"addr0": "a0", "addr1": "a1", "we": "we_q", "ce": "ce_q"}


def wires():
    """The macro's estimated wire, from cells/gen_top.py, on the nets this bench has."""
    spec = importlib.util.spec_from_file_location("gen_top", ROOT / "cells" / "gen_top.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    absent = {f"a{i}" for i in range(2, 6)} | {f"d{g}" for g in range(GROUPS)}
    return [wire for wire in module.WIRES if wire[0] not in absent]


def cycle_time(cycle, offset):
    """A vector expression: the time offset ns into the cycle held by the control variable named cycle."""
    return f"{cycle} * {PERIOD:g}n + {offset:g}n"


def controller():
    """The controller as its own RTL in Icarus, behind bridges: its outputs reach the blocks through hd buffers."""
    inputs = ["clk", "rst_n", *[f"dout{g}" for g in reversed(range(GROUPS))], "tm_en", *[f"tm_code{b}" for b in reversed(range(5))]]
    outputs = [*[f"code{g}_{b}" for g in range(GROUPS) for b in reversed(range(5))], "cal", "cal_done"]
    lines = ["* calibration controller: rtl/pucram_cal.sv through d_cosim; both vectors are listed from their top bit down",
             "* inputs switch at vdd/2 with the 50 ps of an hd input gate; outputs leave 0.35 ns after their clock edge",
             "* (an hd flop's clk to q at tt) and ramp in 100 ps into an hd buffer, which drives the net as the flop would",
             "aadc_cal [" + " ".join(inputs) + "] [" + " ".join(f"{net}_d" for net in inputs) + "] adc_cal",
             ".model adc_cal adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p",
             "acal [" + " ".join(f"{net}_d" for net in inputs) + "] [" + " ".join(f"{net}_d" for net in outputs) + "] pucram_cal_rtl",
             '.model pucram_cal_rtl d_cosim delay=0.35n simulation="ivlng" sim_args=["$ROOT/build/pucram_cal_cosim.vvp"]',
             "adac_cal [" + " ".join(f"{net}_d" for net in outputs) + "] [" + " ".join(f"{net}_a" for net in outputs) + "] dac_cal",
             ".model dac_cal dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p"]
    lines += [f"xdrv_{net} {net}_a vss vss vdd vdd {net} sky130_fd_sc_hd__buf_1" for net in outputs]
    lines += ["* the controller's input gates on each sa_q (dout): a maj3 and two mux2 inputs, as synthesised"]
    for g in range(GROUPS):
        lines += [f"xsaq_maj{g} dout{g} vss vss vss vss vdd vdd saq_maj{g} sky130_fd_sc_hd__maj3_1",
                  f"xsaq_mux{g}a dout{g} vss vss vss vss vdd vdd saq_mux{g}a sky130_fd_sc_hd__mux2_1",
                  f"xsaq_mux{g}b vss dout{g} vss vss vss vdd vdd saq_mux{g}b sky130_fd_sc_hd__mux2_1"]
    return lines


def stack_middles(trim=Path(__file__).resolve().parent.parent / "cells" / "pucram_trim.spice", code=16, cal=0):
    """.ic of the trim's stack middles at the mean of their plates, read from the trim's netlist: a stack
    whose far plate is on vss at this code (its nfet's gate high) at vdd / 2, one whose far plate is tied
    to its node at vdd. The middles are metal between two MIM plates with no DC path in the kit's models,
    so the operating point needs them set; a middle's charge moves no offset (the plates are linear)."""
    high = {f"code{bit}": bool(code >> bit & 1) for bit in range(5)}
    high.update({f"c{bit}b": not high[f"code{bit}"] for bit in range(5)})
    high.update({"cal": bool(cal), "calb": not cal, "vdd": True, "vss": False})
    near, far, gate = {}, {}, {}
    for line in trim.read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("X"):
            continue
        if words[-1].startswith("sky130_fd_pr__cap_mim_m3_1") or "sky130_fd_pr__cap_mim_m3_1" in words[:4]:
            top, bottom = words[1], words[2]
            if bottom in ("na", "nb"):
                near[top] = bottom
            else:
                far[bottom] = top
        elif "sky130_fd_pr__nfet_01v8" in words[:6] and words[3] == "vss":
            gate[words[1]] = words[2]
    if not near or set(near) - set(far):
        raise SystemExit(f"gen_offset: stack middles of {trim} not read")
    levels = {}
    for middle in sorted(near):
        plate = far[middle]
        if plate not in gate or gate[plate] not in high:
            raise SystemExit(f"gen_offset: far plate {plate} of {trim} has no switch this script knows")
        levels[middle] = "{vdd/2}" if high[gate[plate]] else "{vdd}"
    return levels


def middles_ic(instances):
    """.ic lines for every trim instance path given (e.g. xslice0.xtrim)."""
    levels = stack_middles()
    return [".ic " + " ".join(f"v({path}.{middle})={level}" for middle, level in levels.items()) for path in instances]


def netlist(control_lines, settings, cells="../cells"):
    vdd = "{vdd}"
    options = f".option klu bypass={settings.bypass} method={getattr(settings, 'method', METHOD)} xtrtol={settings.xtrtol:g}"
    if settings.reltol:
        options += f" reltol={settings.reltol:g}"
    lines = [
        "pucram offset bench: untrimmed offset and trim steps in test mode, calibration from reset, offset at the held codes",
        "* Generated by benches/gen_offset.py; edit that script, not this file.",
        "* Four slices, the cycle timing and the macro's wire on transistors, the controller as its RTL; no array or row decoder.",
        f".include {cells}/pucram_slice.spice",
        *[f".include {cells}/pucram_{cell}.spice" for cell in
          ("precharge", "colmux", "sa", "trim", "coldec", "ctrl", "saedly", "dout", "dff", "wdrv")],
        ".param vdd=1.8 $ signoff sets it per corner",
        "* ngspice lowers trtol to 1 when XSPICE devices are present, which more than doubles this run;",
        "* xtrtol puts back the usual 7. Gear integration: trapezoidal takes 28 % fewer time points at this",
        "* reltol and xtrtol but lay up to 0.091 mV from gear at tt and ss, -40 C, over the 0.05 mV its check",
        "* asks (make convergence runs that check). reltol and device bypass are the converged setting of the",
        "* convergence run",
        options,
        "",
        "* supplies: the blocks', and the bench drivers' own",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vddb vddb 0 {vdd}",
        "",
        "* drivers: hd buffers on their own supply, 100 ps edges at their inputs",
        "* test mode from the first reset; a second reset with tm_en low starts the calibration. The searches",
        "* decide when the code changes, so the control below sets tm_code, tm_en and the second reset by",
        "* altering dc sources in a clock's low half; the hd buffers give the pins their edges",
        f"vclk clk_in 0 pulse(0 {{vdd}} {RISE:g}n {EDGE:g}n {EDGE:g}n {PERIOD / 2 - EDGE:g}n {PERIOD:g}n)",
        f"vrst_n rst_pwl 0 pwl(0n 0 {RESET_RELEASE:g}n 0 {RESET_RELEASE + EDGE:g}n {{vdd}})",
        "vrst_hold rst_n_src rst_pwl dc 0 $ set to -vdd for the second reset",
        "vtm_en tm_en_src 0 dc {vdd}",
        "vce ce_in 0 {vdd} $ a read every cycle once cal_done is high",
        "vlow low_in 0 0 $ we and the column address: reads of column 0",
    ]
    for bit in range(5):
        lines.append(f"vtm_code{bit} tm_code{bit}_src 0 dc {vdd if 16 >> bit & 1 else 0}")
    lines += ["* each altered source reaches its buffer through a poly resistor and 50 fF, so a change is an edge;",
              "* the tm_code bits take 2, 6, 10, 14 and 18 kOhm (0.1 to 0.9 ns), so that bits that change together",
              "* reach the controller about 0.14 ns apart (a code whose bits all arrived in one time step lost some",
              "* of them at fs, -40 C)"]
    for net, length in [("rst_n", SOURCE_L), ("tm_en", SOURCE_L), *[(f"tm_code{bit}", SOURCE_L * (1 + 2 * bit)) for bit in range(5)]]:
        lines += [f"xr_{net} {net}_src {net}_in sky130_fd_pr__res_generic_po w=1 l={length}",
                  f"xc_{net} {net}_in vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5"]
    driven = {"clk": "clk_in", "rst_n": "rst_n_in", "tm_en": "tm_en_in", "ce": "ce_in", "we": "low_in",
              "addr0": "low_in", "addr1": "low_in", **{f"tm_code{bit}": f"tm_code{bit}_in" for bit in range(5)}}
    for pin, source in driven.items():
        lines.append(f"xbuf_{pin} {source} 0 0 vddb vddb {pin} sky130_fd_sc_hd__buf_2")
    lines += ["", "* input flops of the pins this bench moves, as the macro"]
    lines += [f"xff_{pin} {pin} clk {FLOP_OUT[pin]} vdd vss pucram_dff" for pin in FLOPS]
    lines += ["cclk_flops clk vss 16f $ clock pins of the macro's other 8 input flops, about 2 fF each",
              "", "* column decoder and timing",
              "xcoldec a0 a1 we_q cal rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 vdd vss pucram_coldec",
              "xctrl clk ce_q we_q cal_done cal sae fire pre_b wlen wen dlat calb vdd vss pucram_ctrl",
              "xsaedly fire sae vdd vss pucram_saedly",
              "", "* column groups; no writes, so the write drivers see din = 0"]
    for g in range(GROUPS):
        bitlines = " ".join(f"bl{g}_{c}" for c in range(4)) + " " + " ".join(f"blb{g}_{c}" for c in range(4))
        code = " ".join(f"code{g}_{b}" for b in range(5))
        lines += [f"xslice{g} {bitlines} rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 wdl{g} wdlb{g} pre_b sae cal calb {code} q{g} qb{g} vdd vss pucram_slice",
                  f"xwdrv{g} vss wen wdl{g} wdlb{g} vdd vss pucram_wdrv",
                  f"xdout{g} q{g} qb{g} dlat dout{g} vdd vss pucram_dout"]
    lines += ["", *controller(),
              "", "* estimated wire, as cells/gen_top.py gives the macro"]
    lines += [f"cw_{net} {net} vss {ff}f $ {route}" for net, ff, route in wires()]
    lines += ["", f"* bitlines: estimated load of 16 cells, {BITLINE_FF:g} fF (access junctions 4.4 fF, wire 4.8 fF)"]
    for g in range(GROUPS):
        for c in range(4):
            lines += [f"cbl{g}_{c} bl{g}_{c} vss {BITLINE_FF:g}f", f"cblb{g}_{c} blb{g}_{c} vss {BITLINE_FF:g}f"]
    lines += ["", "* split on pair 0 of each group, set by the searches below: one line stays at vdd, the other is",
              "* lowered by the split, through a poly resistor of about 2 kOhm and a transmission gate. The precharge",
              "* overrides the source in the low half; the split grows once pre_b releases the bitlines. The gates open",
              "* a delay cell after the macro's own fire, which starts the sense-enable chain, so every source is cut",
              "* off before sae and the pair floats at sae, as behind the column mux in a read. Hung on fire with 10 fF,",
              "* the delay cell's _1 size switched 0.23 (ff) to 0.43 ns (sf) before sae at the five corners; each read",
              "* measures the lead (cut_lead_ns prints the least), and a read whose source was not cut before sae is",
              "* void. The delay cell loads fire with about 2 fF beside its 10 fF of wire.",
              "xcut_dly fire vss vss vddb vddb cut sky130_fd_sc_hd__clkdlybuf4s25_2",
              "xcut_inv cut vss vss vddb vddb cut_b sky130_fd_sc_hd__inv_1"]
    for g in range(GROUPS):
        for side in ("bl", "blb"):
            lines += [f"vs{side}{g} s{side}{g} 0 dc {{vdd}}",
                      f"xr{side}{g} s{side}{g} s{side}{g}_r sky130_fd_pr__res_generic_po w=1 l={SOURCE_L}",
                      f"xtp{side}{g} {side}{g}_0 cut s{side}{g}_r vddb sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58"
                      " $ passes the near-vdd levels",
                      f"xtn{side}{g} {side}{g}_0 cut_b s{side}{g}_r 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
                      " $ the gate's other half; off near vdd in any case"]
    lines += ["", "* loads: a flop's D pin and 20 fF of wire on each dout, an inverter on cal_done"]
    for g in range(GROUPS):
        lines += [f"xload{g} 0 dout{g} 0 0 vddb vddb load_q{g} sky130_fd_sc_hd__dfxtp_1", f"cload{g} dout{g} 0 20f"]
    lines += ["xload_done cal_done 0 0 vddb vddb load_done sky130_fd_sc_hd__inv_1", "cload_done cal_done 0 10f", ""]
    lines += ["* the trims' stack middles at the mean of their plates at code 16 (the test-mode code at the start)",
              *middles_ic([f"xslice{g}.xtrim" for g in range(GROUPS)]), ""]
    saves = ["v(vdd)", "v(sae)", "v(cut)", "v(cal_done)", *[f"v(dout{g})" for g in range(GROUPS)],
             *[f"v(xslice{g}.dl) v(xslice{g}.dlb)" for g in range(GROUPS)],
             *[f"v(code{g}_{b})" for g in range(GROUPS) for b in range(5)]]
    lines += [".save " + " ".join(saves), ""]
    return lines + control_lines + [".end"]


def run_on(indent, cycles=1):
    """Control lines that let the transient run on by whole cycles, to the same point of a later low half."""
    return [f"{indent}let cyc = cyc + {cycles}", f"{indent}let t_stop = {cycle_time('cyc', CHANGE_AT)}",
            f"{indent}delete all", f"{indent}stop when time > $&t_stop", f"{indent}resume"]


def set_code(indent, code):
    """Control lines that set tm_code (the dc sources behind the hd buffers) to the value of a vector expression."""
    lines = []
    for bit in range(5):
        lines += [f"{indent}let level = vsup * (floor(({code}) / {1 << bit}) - 2 * floor(({code}) / {2 << bit}))",
                  f"{indent}alter vtm_code{bit} dc = $&level"]
    return lines


def check_code(indent, code, at):
    """Control lines that count the groups whose code nets do not hold the code at the time given."""
    lines = [f"{indent}let t_code = {at}", f"{indent}let wrong = 0"]
    for g in range(GROUPS):
        lines += [f"{indent}meas tran bit{b} find v(code{g}_{b}) at=$&t_code" for b in range(5)]
        lines += [f"{indent}let seen = " + " + ".join(f"{1 << b} * (bit{b} gt half)" for b in range(5)),
                  f"{indent}let wrong = wrong + (seen ne {code})"]
    return lines


def search(indent, label, settings, check):
    """Control lines of one search on all four amplifiers at once, read by read.

    Each amplifier g with need{g} = 1 starts from its prediction pred{g} and half-width u{g} (volts at sae).
    lo/hi are the window's ends at sae, vl/vh say whether a read has shown each (vl: a read at lo that
    dl lost, so the flip lies above; vh: a read at hi that dl won), alo/ahi the applied splits there. sa_q = 1
    (dl won) puts the flip below the split at sae. Each read aims at the window's middle until the window
    is within the resolution, then at an end no read has shown (end{g}); a read there that shows the flip
    beyond it moves that end out by w{g}, which doubles each time. With check set, the first read also checks that the
    code nets hold `code`, and a code that did not arrive is sent again (its complement for a cycle) up to
    CODE_RETRIES times before the search gives up. ok{g} says which amplifiers ended with every read fired
    and its source cut off before sae.
    """
    res = settings.resolution * 1.001e-3
    inner = indent + "  "
    lines = []
    for g in range(GROUPS):
        lines += [f"{indent}let lo{g} = pred{g} - u{g}", f"{indent}let hi{g} = pred{g} + u{g}", f"{indent}let w{g} = 2 * u{g}",
                  f"{indent}let done{g} = 1 - need{g}",
                  *[f"{indent}let {v}{g} = 0" for v in ("vl", "vh", "alo", "ahi", "bad", "n", "ap", "sc")]]
    lines += [f"{indent}let r = 0", f"{indent}let tries = 0", f"{indent}let codeok = 1",
              f"{indent}let checked = {0 if check else 1}", f"{indent}let go = (done0 * done1 * done2 * done3) lt 1",
              f"{indent}while go gt 0"]
    for g in range(GROUPS):
        lines += [f"{inner}if done{g} lt 1",
                  f"{inner}  let wide{g} = (((hi{g} - lo{g}) gt {res:g}) + ((vl{g} + vh{g}) eq 0)) gt 0",
                  f"{inner}  let end{g} = (1 - wide{g}) * ((vl{g} + vh{g}) eq 1)",
                  f"{inner}  if wide{g} gt 0",
                  f"{inner}    let t{g} = (lo{g} + hi{g}) / 2",
                  f"{inner}  else",
                  f"{inner}    let t{g} = vl{g} * hi{g} + vh{g} * lo{g}",
                  f"{inner}  end",
                  f"{inner}  let ds{g} = (1 - 2 * wl{g}) - sg{g}",
                  f"{inner}  let ap{g} = apo{g} + (t{g} - sp{g} - hh{g} * ds{g}) / gain{g}",
                  f"{inner}  let level = vsup - (ap{g} lt 0) * (-ap{g})",
                  f"{inner}  alter vsbl{g} dc = $&level",
                  f"{inner}  let level = vsup - (ap{g} gt 0) * ap{g}",
                  f"{inner}  alter vsblb{g} dc = $&level",
                  f"{inner}end"]
    lines += run_on(inner)
    lines += [f"{inner}let t_read = {cycle_time('(cyc - 1)', RISE)}",
              f"{inner}let t_from = t_read - 0.5n",
              f"{inner}meas tran t_sae when v(sae)=$&level_sae rise=1 td=$&t_from",
              f"{inner}meas tran t_cut when v(cut)=$&half rise=1 td=$&t_from",
              f"{inner}let fired = (t_sae gt t_from) * (t_sae lt t_read + 4n) * (t_cut gt t_from) * (t_cut lt t_sae)",
              f"{inner}let lead = (t_sae - t_cut) * 1e9",
              f"{inner}let lead_min = lead_min + (lead - lead_min) * (lead lt lead_min)",
              f"{inner}let t_q = t_read + {SAMPLE_AFTER_RISE}n",
              f"{inner}let use = 1"]
    if check:
        lines += [f"{inner}if checked lt 1",
                  *check_code(inner + "  ", "code", "t_read"),
                  f"{inner}  if wrong gt 0",
                  f"{inner}    let use = 0",
                  f"{inner}    let tries = tries + 1",
                  f"{inner}    let codeok = tries le {CODE_RETRIES}",
                  f"{inner}    if codeok gt 0",
                  "* a code whose nets did not follow is sent again: its complement for a cycle, then the code",
                  *set_code(inner + "      ", "31 - code"), *run_on(inner + "      "), *set_code(inner + "      ", "code"),
                  *(run_on(inner + "      ", settings.settle) if settings.settle else []),
                  f"{inner}    end",
                  f"{inner}  else",
                  f"{inner}    let checked = 1",
                  f"{inner}  end",
                  f"{inner}end"]
    lines += [f"{inner}if use gt 0"]
    body = inner + "  "
    for g in range(GROUPS):
        lines += [f"{body}if done{g} lt 1",
                  f"{body}  let pair = v(xslice{g}.dl) - v(xslice{g}.dlb)",
                  f"{body}  meas tran split find pair at=$&t_sae",
                  f"{body}  meas tran split_cut find pair at=$&t_cut",
                  f"{body}  meas tran q find v(dout{g}) at=$&t_q",
                  f"{body}  let won = q gt half",
                  *([f"{body}  let e1 = ap{g} * 1000", f"{body}  let e2 = split_cut * 1000", f"{body}  let e3 = split * 1000",
                     f"{body}  echo \"{label} amplifier {g} read $&r: applied $&e1 mV, $&e2 mV at the cut, $&e3 mV at sae, sa_q $&won\""]
                    if settings.trace and g == 0 else []),
                  f"{body}  if won gt 0",
                  f"{body}    if ((1 - vh{g}) + (split lt hi{g})) gt 0",
                  f"{body}      let hi{g} = split", f"{body}      let ahi{g} = ap{g}", f"{body}      let vh{g} = 1",
                  f"{body}    end",
                  f"{body}    if ((1 - vl{g}) * end{g} + (lo{g} ge hi{g})) gt 0",
                  f"{body}      let lo{g} = hi{g} - w{g}", f"{body}      let vl{g} = 0", f"{body}      let w{g} = 2 * w{g}",
                  f"{body}    end",
                  f"{body}  else",
                  f"{body}    if ((1 - vl{g}) + (split gt lo{g})) gt 0",
                  f"{body}      let lo{g} = split", f"{body}      let alo{g} = ap{g}", f"{body}      let vl{g} = 1",
                  f"{body}    end",
                  f"{body}    if ((1 - vh{g}) * end{g} + (hi{g} le lo{g})) gt 0",
                  f"{body}      let hi{g} = lo{g} + w{g}", f"{body}      let vh{g} = 0", f"{body}      let w{g} = 2 * w{g}",
                  f"{body}    end",
                  f"{body}  end",
                  "* the ratio of split at sae to applied split, from two reads far enough apart at sae (the last read",
                  "* of one search and the first of the next, or the first reads of code 16's); the shift that the",
                  "* earlier decisions give a read's split (hh x ds) from two reads close together",
                  f"{body}  if seen{g} gt 0",
                  f"{body}    let da = ap{g} - apo{g}",
                  f"{body}    let dsplit = split - sp{g} - hh{g} * ds{g}",
                  f"{body}    if (abs(da) gt 0.3m) * (abs(split - sp{g}) ge {RATIO_SPAN_MV * 1e-3:g})",
                  f"{body}      let ratio = dsplit / da",
                  f"{body}      if ((ratio gt 0.1) * (ratio lt 2)) gt 0",
                  f"{body}        let gain{g} = ratio",
                  f"{body}      end",
                  f"{body}    end",
                  f"{body}    if (abs(ds{g}) gt 1) * (abs(split - sp{g}) lt {HISTORY_SPAN_MV * 1e-3:g})",
                  f"{body}      let hh{g} = hh{g} + {HISTORY_GAIN:g} * (dsplit - gain{g} * da) / ds{g}",
                  f"{body}      let hh{g} = hh{g} * (abs(hh{g}) lt {HISTORY_MAX_MV * 1e-3:g})",
                  f"{body}    end",
                  f"{body}  end",
                  f"{body}  let sg{g} = 1 - 2 * wl{g}", f"{body}  let wl{g} = won", f"{body}  let seen{g} = 1",
                  f"{body}  let apo{g} = ap{g}", f"{body}  let sp{g} = split", f"{body}  let sc{g} = split_cut",
                  f"{body}  let n{g} = n{g} + 1",
                  f"{body}  let bad{g} = bad{g} + (1 - fired)",
                  f"{body}  let done{g} = vl{g} * vh{g} * ((hi{g} - lo{g}) le {res:g})",
                  f"{body}end"]
    lines += [f"{body}let r = r + 1",
              f"{inner}end",
              f"{inner}let go = ((done0 * done1 * done2 * done3) lt 1) * (r lt {MAX_READS}) * codeok",
              f"{indent}end"]
    for g in range(GROUPS):
        lines += [f"{indent}let ok{g} = need{g} * done{g} * (bad{g} eq 0) * codeok",
                  f"{indent}if need{g} gt 0",
                  f"{indent}  let e1 = lo{g} * 1000", f"{indent}  let e2 = hi{g} * 1000", f"{indent}  let e3 = alo{g} * 1000",
                  f"{indent}  let e4 = ahi{g} * 1000", f"{indent}  let e5 = sc{g} * 1000", f"{indent}  let e6 = sp{g} * 1000",
                  f"{indent}  let e7 = ok{g}",
                  f"{indent}  echo \"{label} amplifier {g}: flips between $&e1 and $&e2 mV at sae (applied $&e3 and $&e4 mV);"
                  f" last read $&e5 mV at the cut, $&e6 mV at sae; $&n{g} reads, valid $&e7\"",
                  f"{indent}end"]
    return lines


def table(name, values):
    """A control vector of the values given (compose reads a negative number only in parentheses)."""
    return f"compose {name} values " + " ".join(f"({value:.6g})" for value in values)


def slots(indent, settings, plan):
    """Control lines that run the test-mode slots of a plan in turn: set the code, predict, search, store.

    A plan is a list of (code, terms, constant mV, half-width mV, side); a term (slot index, weight) adds
    weight x the offset found in an earlier slot, and a term (slot index, weight, gate slot index) adds it
    only where that amplifier's search in the gate slot ended (valid). The offsets at sae go to os[slot * 4 + amplifier] (volts),
    their validity to valid[...].
    """
    count = len(plan)
    terms = max(1, max(len(t) for _, t, *_ in plan))
    columns = {"slot_code": [code for code, *_ in plan],
               "slot_const": [c / 1000 for _, _, c, _, _ in plan],
               "slot_u": [u / 1000 for *_, u, _ in plan],
               "slot_side": [side for *_, side in plan]}
    gated = any(len(term) > 2 for _, t, *_ in plan for term in t)
    for j in range(terms):
        columns[f"slot_k{j}"] = [t[j][0] if j < len(t) else -1 for _, t, *_ in plan]
        columns[f"slot_w{j}"] = [t[j][1] if j < len(t) else 0 for _, t, *_ in plan]
        if gated:
            columns[f"slot_g{j}"] = [t[j][2] if j < len(t) and len(t[j]) > 2 else -1 for _, t, *_ in plan]
    inner = indent + "  "
    lines = [table(name, values) for name, values in columns.items()]
    lines += [f"{indent}let os = 0 * vector({count * GROUPS})", f"{indent}let valid = os",
              f"{indent}let si = 0",
              f"{indent}while si lt {count}",
              f"{inner}let code = slot_code[si]"]
    for g in range(GROUPS):
        lines += [f"{inner}let side = slot_side[si]",
                  f"{inner}let need{g} = (side eq 0) + (side gt 0) * (os[{g}] gt 0) + (side lt 0) * (os[{g}] le 0)",
                  f"{inner}let pred{g} = slot_const[si]", f"{inner}let u{g} = slot_u[si]"]
        for j in range(terms):
            lines += [f"{inner}if slot_k{j}[si] ge 0",
                      f"{inner}  let kk = slot_k{j}[si] * {GROUPS} + {g}"]
            if gated:
                lines += [f"{inner}  let gate = 1",
                          f"{inner}  if slot_g{j}[si] ge 0",
                          f"{inner}    let kg = slot_g{j}[si] * {GROUPS} + {g}",
                          f"{inner}    let gate = valid[kg]",
                          f"{inner}  end",
                          f"{inner}  let pred{g} = pred{g} + slot_w{j}[si] * os[kk] * gate"]
            else:
                lines.append(f"{inner}  let pred{g} = pred{g} + slot_w{j}[si] * os[kk]")
            lines.append(f"{inner}end")
    lines += [f"{inner}if (need0 + need1 + need2 + need3) gt 0",
              *set_code(inner + "  ", "code"),
              *(run_on(inner + "  ", settings.settle) if settings.settle else []),
              f"{inner}  let e0 = code",
              *search(inner + "  ", "code $&e0", settings, check=True),
              f"{inner}  echo \"code $&e0: code nets right after $&tries re-sends: $&codeok\"",
              *[f"{inner}  let kk = si * {GROUPS} + {g}\n{inner}  let os[kk] = (lo{g} + hi{g}) / 2\n{inner}  let valid[kk] = ok{g}"
                for g in range(GROUPS)],
              f"{inner}end",
              f"{inner}let si = si + 1",
              f"{indent}end"]
    return lines


def begin(cycles):
    """The transient's start: test mode from the first reset, halted before the first slot's low-half change."""
    return [".control",
            "set num_threads=1",
            "* one transient; it halts in each low half, where the searches set the next splits",
            f"let cyc = {FIRST_SLOT_CYCLE}",
            f"stop when time > {FIRST_SLOT_CYCLE * PERIOD + CHANGE_AT:g}n",
            f"tran 0.5n {cycles * PERIOD:g}n",
            "let vsup = v(vdd)[0]",
            "let half = vsup / 2",
            "let level_sae = 0.1 * vsup",
            "let lead_min = 1",
            *[f"let gain{g} = {RATIO0:g}\nlet sp{g} = 0\nlet apo{g} = 0\nlet hh{g} = 0\nlet wl{g} = 0.5\nlet sg{g} = 0\nlet seen{g} = 0"
              for g in range(GROUPS)]]


def plan_indices(plan):
    """A plan with its terms' codes (and gate codes) replaced by slot indices (the last slot of that code before it)."""
    out = []
    for index, (code, terms, const, half, side) in enumerate(plan):
        resolved = []
        for ref, weight, *gate in terms:
            if isinstance(ref, tuple):  # (order, code) in the curve's two orders
                slot = ref[0]
            else:
                slot = max(i for i in range(index) if plan[i][0] == ref)
            if gate:
                resolved.append((slot, weight, max(i for i in range(index) if plan[i][0] == gate[0])))
            else:
                resolved.append((slot, weight))
        out.append((code, resolved, const, half, side))
    return out


def calibration_path(indent=""):
    """Control lines that echo amplifier 0's calibration, a line a bit: the trial code and the three sa_q votes.

    The controller (rtl/pucram_cal.sv) votes on bit 4 - j at rising edges 5 + 4j, 6 + 4j and 7 + 4j after the
    release of reset and decides at the last of them; the code nets are read at the first vote and in the low
    half after the decision.
    """
    return [f"{indent}let j = 0",
            f"{indent}while j lt 5",
            f"{indent}  let bit = 4 - j",
            f"{indent}  let t1 = {cycle_time('(release + 4 + 4 * j)', RISE)}",
            *[f"{indent}  meas tran b{b} find v(code0_{b}) at=$&t1" for b in range(5)],
            f"{indent}  let trial = " + " + ".join(f"{1 << b} * (b{b} gt half)" for b in range(5)),
            *[f"{indent}  let tv = t1 + {10 * k:g}n\n{indent}  meas tran q find v(dout0) at=$&tv\n{indent}  let vote{k} = q gt half"
              for k in range(3)],
            f"{indent}  let t2 = t1 + {2 * PERIOD + PERIOD - RISE + CHANGE_AT:g}n",
            *[f"{indent}  meas tran b{b} find v(code0_{b}) at=$&t2" for b in range(5)],
            f"{indent}  let after = " + " + ".join(f"{1 << b} * (b{b} gt half)" for b in range(5)),
            f"{indent}  let kept = (vote0 + vote1 + vote2) lt 2",
            f"{indent}  echo \"calibration of amplifier 0, bit $&bit: code $&trial on trial, sa_q votes $&vote0 $&vote1 $&vote2"
            f" (1: dl won), bit kept $&kept, code $&after next\"",
            f"{indent}  let j = j + 1",
            f"{indent}end"]


def held_prediction(g):
    """Control lines: pred{g} and u{g} of the held code's search, from the offsets found in test mode.

    From code 16 up and from code 15 down the prediction runs at the amplifier's mean step, measured over
    the half it searched to its end code: (os(16) - os(31)) / 15, or (os(0) - os(15)) / 15. The half-width
    is the smaller one at a measured code (15 or 16, or the end code searched).
    """
    slot_of = {code: index for index, (code, *_) in enumerate(SLOTS)}

    def m(code):
        return f"os[{slot_of[code] * GROUPS + g}]"

    def v(code):
        return f"valid[{slot_of[code] * GROUPS + g}]"
    step = f"({v(31)} * ({m(16)} - {m(31)}) + {v(0)} * ({m(0)} - {m(15)})) / 15"
    at_measured = f"(h eq 15) + (h eq 16) + (h eq 31) * {v(31)} + (h eq 0) * {v(0)}"
    return [f"let h = held{g}",
            f"let step{g} = {step}",
            f"let pred{g} = (h ge 16) * ({m(16)} - (h - 16) * step{g}) + (h le 15) * ({m(15)} + (15 - h) * step{g})",
            f"let u{g} = ({HELD_HALF_MV[1]:g} - ({HELD_HALF_MV[1]:g} - {HELD_HALF_MV[0]:g}) * ({at_measured})) * 1m",
            f"let need{g} = 1"]


def figure_lines(g):
    """Control lines that print amplifier g's four figures from the test-mode offsets (os, valid) and the held
    code's search (lo{g}, hi{g}, ok{g}); a search that did not end gives 999 (-999 for the margin)."""
    slot_of = {code: index for index, (code, *_) in enumerate(SLOTS)}
    lines = []

    def at(code, g=g):
        return f"os[{slot_of[code] * GROUPS + g}] * 1000"

    def ok(*codes, g=g):
        return " * ".join(f"valid[{slot_of[code] * GROUPS + g}]" for code in codes)
    lines += [f"* amplifier {g}",
              f"let good = {ok(16)}",
              f"let raw_offset_mv = abs({at(16)}) * good + {FAIL:g} * (1 - good)",
              "print raw_offset_mv",
              f"let good = ok{g}",
              f"let cal_offset_mv = abs(lo{g} + hi{g}) / 2 * 1000 * good + {FAIL:g} * (1 - good)",
              "print cal_offset_mv",
              "let trim_step_mv = 0"]
    for low, high in CARRIES:
        lines += [f"let value = abs({at(low)} - {at(high)})",
                  "let trim_step_mv = trim_step_mv + (value - trim_step_mv) * (value gt trim_step_mv)"]
    lines += ["* and the mean step of the half searched to its end code, the larger (a lower bound of that half's",
              "* largest step)",
              f"let positive = os[{g}] gt 0",
              f"let value = (positive * ({at(16)} - {at(31)}) + (1 - positive) * ({at(0)} - {at(15)})) / 15",
              "let trim_step_mv = trim_step_mv + (value - trim_step_mv) * (value gt trim_step_mv)",
              f"let good = {ok(*[code for pair in CARRIES for code in pair])} * (positive * {ok(31)} + (1 - positive) * {ok(0)})",
              f"let trim_step_mv = trim_step_mv * good + {FAIL:g} * (1 - good)",
              "print trim_step_mv",
              f"let good = {ok(16)} * (positive * {ok(31)} + (1 - positive) * {ok(0)})",
              f"let range_margin_mv = (-({at(31)}) * positive + ({at(0)}) * (1 - positive)) * good - {FAIL:g} * (1 - good)",
              "print range_margin_mv"]
    return lines


def control(settings):
    lines = [*begin(400),
             *slots("", settings, plan_indices(SLOTS)),
             "",
             "* calibration from reset: rst_n low from this low half to the next clock fall, over one rising edge",
             "* (the controller resets asynchronously), tm_en falls while it is low; the pairs rest at vdd",
             *[f"alter vsbl{g} dc = $&vsup\nalter vsblb{g} dc = $&vsup" for g in range(GROUPS)],
             "let minus = -vsup",
             "alter vrst_hold dc = $&minus",
             f"let t_stop = {cycle_time('cyc', 3 * CHANGE_AT)}",
             "delete all", "stop when time > $&t_stop", "resume",
             "alter vtm_en dc = 0",
             f"let t_stop = {cycle_time('(cyc + 1)', 0)}",
             "delete all", "stop when time > $&t_stop", "resume",
             "alter vrst_hold dc = 0",
             "let release = cyc + 1",
             "let cyc = release - 1",
             "* cal_cycles: rising edges after the release that still see cal_done low, as the logic bench counts",
             f"let cal_cycles = {FAIL:g}",
             "let n = 1",
             *run_on("", 23 + 1),
             f"while n le {CAL_EDGES}",
             "  if release + n gt cyc",
             *run_on("    "),
             "  end",
             f"  let t_edge = {cycle_time('(release + n - 1)', RISE)}",
             "  meas tran level find v(cal_done) at=$&t_edge",
             "  if level gt half",
             "    let cal_cycles = n - 1",
             f"    let n = {CAL_EDGES + 1}",
             "  end",
             "  let n = n + 1",
             "end",
             *calibration_path(),
             "let at_end = length(v(vdd)) - 1"]
    for g in range(GROUPS):
        lines.append(f"let held{g} = " + " + ".join(f"{1 << b}*(v(code{g}_{b})[at_end] gt half)" for b in range(5)))
    lines += ["echo \"held codes: $&held0 $&held1 $&held2 $&held3\"",
              "* offset at the held codes, in normal reads from the cycle after the edge that found cal_done,",
              "* each search from the offset that test mode found at that code (or between the codes it measured)",
              *[f"let ok{g} = 0\nlet lo{g} = 0\nlet hi{g} = 0" for g in range(GROUPS)],
              f"if cal_cycles lt {FAIL:g}",
              *["  " + line for g in range(GROUPS) for line in held_prediction(g)],
              *search("  ", "held code", settings, check=False),
              "end",
              f"* figures; a search that did not end gives {FAIL:g} (-{FAIL:g} for the margin), which fails its row"]
    for g in range(GROUPS):
        lines += figure_lines(g)
    lines += ["* the least time from the source cut-off to sae over every read (must be positive for a valid read)",
              "let cut_lead_ns = lead_min", "print cut_lead_ns", "print cal_cycles",
              "* the run's length: whole clock cycles simulated (the transient halts 2 ns into the next one)",
              "let cycles = cyc", "print cycles", ".endc"]
    return lines


# The 32-code curve (make curve, outside CI), in two orders in one run: A is 16 down to 0, then 17 up to
# 31, each code predicted one local step beyond the two before it (half-width 0.8 mV, 3 reads); B is 16
# up to 31, then 15 down to 0, each code predicted at the offset A found there (0.4 mV, 2 reads). The
# curve runs with no mismatch, where adjacent steps lay within 0.90 to 1.12 of the mean. With a trim
# that remembers no earlier code the two orders agree within the resolution at every code.
ORDER_A = [16, *range(15, -1, -1), *range(17, 32)]
ORDER_B = [16, *range(17, 32), *range(15, -1, -1)]


def curve_plan():
    plan = []
    index_a = {}
    for position, code in enumerate(ORDER_A):
        if position == 0:
            entry = (code, [], 0.0, 25.6, 0)
        elif code == 15:
            entry = (code, [((index_a[16],), 1)], STEP0_MV, 1.6, 0)
        elif code == 17:
            entry = (code, [((index_a[16],), 2), ((index_a[15],), -1)], 0.0, 1.6, 0)
        else:
            step = 1 if code < 16 else -1
            entry = (code, [((index_a[code + step],), 2), ((index_a[code + 2 * step],), -1)], 0.0, 0.8, 0)
        index_a[code] = len(plan)
        plan.append(entry)
    for code in ORDER_B:
        plan.append((code, [((index_a[code],), 1)], 0.0, 0.4, 0))
    return plan, index_a


def curve_control(settings):
    """Test-mode offsets at all 32 codes in both orders, the steps over the mean (order A), the orders' difference."""
    plan, index_a = curve_plan()
    index_b = {code: len(ORDER_A) + position for position, code in enumerate(ORDER_B)}
    lines = [*begin(1000), *slots("", settings, plan_indices(plan)), f"* figures; a search that did not end gives {FAIL:g}"]
    for g in range(GROUPS):
        at = [f"os[{index_a[code] * GROUPS + g}] * 1000" for code in range(32)]
        at_b = [f"os[{index_b[code] * GROUPS + g}] * 1000" for code in range(32)]
        ok = " * ".join(f"valid[{index_a[code] * GROUPS + g}]" for code in range(32))
        ok_b = " * ".join(f"valid[{index_b[code] * GROUPS + g}]" for code in range(32))
        lines += [f"* amplifier {g}",
                  f"let good = {ok}",
                  f"let good_b = {ok_b}",
                  *[f"let c{code} = {at[code]}" for code in range(32)],
                  "echo \"offset mV from code 0 to 31, amplifier " + str(g) + ", order A: " + " ".join(f"$&c{code}" for code in range(32)) + "\"",
                  *[f"let c{code} = {at_b[code]}" for code in range(32)],
                  "echo \"offset mV from code 0 to 31, amplifier " + str(g) + ", order B: " + " ".join(f"$&c{code}" for code in range(32)) + "\"",
                  f"let mean_step = ({at[0]} - {at[31]}) / 31",
                  "let step_min_ratio = 1e6",
                  "let step_max_ratio = 0",
                  "let order_diff_mv = 0"]
        for code in range(31):
            lines += [f"let value = ({at[code]} - {at[code + 1]}) / mean_step",
                      "let step_min_ratio = step_min_ratio + (value - step_min_ratio) * (value lt step_min_ratio)",
                      "let step_max_ratio = step_max_ratio + (value - step_max_ratio) * (value gt step_max_ratio)"]
        for code in range(32):
            lines += [f"let value = abs({at[code]} - {at_b[code]})",
                      "let order_diff_mv = order_diff_mv + (value - order_diff_mv) * (value gt order_diff_mv)"]
        lines += [f"let mean_step_mv = mean_step * good + {FAIL:g} * (1 - good)",
                  f"let step_min_ratio = step_min_ratio * good + {FAIL:g} * (1 - good)",
                  f"let step_max_ratio = step_max_ratio * good + {FAIL:g} * (1 - good)",
                  f"let order_diff_mv = order_diff_mv * good * good_b + {FAIL:g} * (1 - good * good_b)",
                  "print mean_step_mv step_min_ratio step_max_ratio order_diff_mv"]
    return lines + ["let cut_lead_ns = lead_min", "print cut_lead_ns", ".endc"]


def write_decks(folder, settings):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = os.path.relpath(ROOT / "cells", folder.resolve())
    (folder / "offset.sp").write_text("\n".join(netlist(control(settings), settings, cells)) + "\n")
    curve = netlist(curve_control(settings), settings, cells)
    curve[0] = "pucram trim curve: offsets at all 32 codes in test mode in two orders, no calibration"
    (folder / "curve.sp").write_text("\n".join(curve) + "\n")


# The drift run (make drift, outside CI): the calibrated offset at the other supply end. One ngspice process
# calibrates from reset at one supply and temperature end and prints the held codes; then, since temperature
# cannot change inside one transient, one process a reading end holds those codes through test mode
# (tm_code) and searches each amplifier's offset at its held code. Both processes include signoff's header
# and netlist of one corner and sample, so they hold the same mismatch draw. drift_mv is the magnitude of
# that offset, each amplifier and reading end; the plan holds it to 8 mV.
DRIFT_CAL_AT = (-40.0, 1.98)  # (temp C, vdd V) of the calibration
DRIFT_READ_AT = [(125.0, 1.62), (-40.0, 1.62)]  # the opposite supply end with each temperature end
DRIFT_HALF_MV = 12.8  # the search at a held code starts at 0 mV (calibrated) and bisects 12.8 mV either side (7 reads)
DRIFT_CAL_CYCLES = 28  # the release at the first clock fall, 23 cycles of calibration by design, and 4 to spare
DRIFT_LIMIT_MV = 8.0
DRIFT_CELLS = ["pucram_precharge", "pucram_colmux", "pucram_sa", "pucram_trim", "pucram_coldec", "pucram_ctrl",
               "pucram_saedly", "pucram_dout", "pucram_dff", "pucram_wdrv", "sky130_fd_sc_hd__buf_1",
               "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__mux2_1",
               "sky130_fd_sc_hd__clkdlybuf4s25_2", "sky130_fd_sc_hd__dfxtp_1"]


def drift_deck(control_lines, settings, header, cells_file, temp, vdd):
    """The offset bench's netlist on signoff's header and cells, at the temperature and supply given."""
    lines = netlist(control_lines, settings, str(ROOT / "cells"))
    leaves = {f"pucram_{cell}.spice" for cell in ("precharge", "colmux", "sa", "trim", "coldec", "ctrl", "saedly", "dout", "dff", "wdrv")}
    kept = [line for line in lines if not (line.startswith(".include") and Path(line.split()[1]).name in leaves)
            and not line.startswith(".param vdd=")]
    kept = [line.replace("$ROOT", str(ROOT)) for line in kept]
    title = "pucram offset drift: calibration at one end, the held codes read in test mode at another"
    return [title, f".include {header}", f".include {cells_file}", f".temp {temp:g}", f".param vdd={vdd:g}", *kept[1:]]


def drift_cal_control():
    """Calibration from the first reset with tm_en low; prints the held codes once cal_done is high."""
    return [".control",
            "set num_threads=1",
            "alter vtm_en dc = 0",
            f"tran 0.5n {DRIFT_CAL_CYCLES * PERIOD:g}n",
            "let half = v(vdd)[0] / 2",
            "let at_end = length(v(vdd)) - 1",
            "let done = v(cal_done)[at_end] gt half",
            *[f"let held{g} = " + " + ".join(f"{1 << b}*(v(code{g}_{b})[at_end] gt half)" for b in range(5)) for g in range(GROUPS)],
            "echo \"drift calibration: cal_done $&done, held codes $&held0 $&held1 $&held2 $&held3\"",
            ".endc"]


def drift_read_control(settings, held):
    """Test mode from the first reset; a search at each distinct held code, of the amplifiers that hold it."""
    lines = [*begin(FIRST_SLOT_CYCLE + 1 + len(set(held)) * MAX_READS * (1 + CODE_RETRIES)),
             *[f"let dr{g} = 0\nlet dok{g} = 0" for g in range(GROUPS)]]
    for code in dict.fromkeys(held):
        lines += [f"* code {code}", f"let code = {code}",
                  *[f"let need{g} = {int(held[g] == code)}\nlet pred{g} = 0\nlet u{g} = {DRIFT_HALF_MV / 1000:g}" for g in range(GROUPS)],
                  *set_code("", "code"),
                  *search("", f"held code {code}", settings, check=True)]
        lines += [f"let dr{g} = (lo{g} + hi{g}) / 2\nlet dok{g} = ok{g}" for g in range(GROUPS) if held[g] == code]
    for g in range(GROUPS):
        lines += [f"let e1 = dr{g} * 1000", f"let e2 = dok{g}", f"echo \"drift amplifier {g}: $&e1 mV valid $&e2\""]
    return lines + [".endc"]


def ngspice_errors(text):
    """The lines of an ngspice log that void a run: any error, and any failure but a stepping method's that a later
    method completed (ngspice tries dynamic gmin stepping, then true gmin stepping, then source stepping, for one
    operating point; "Dynamic gmin stepping failed" followed by "True gmin stepping completed" found it)."""
    lines = text.splitlines()
    errors = []
    for i, line in enumerate(lines):
        low = line.lower()
        if low.startswith("error"):
            errors.append(line)
        elif "failed" in low:
            stepping = "stepping failed" in low
            rescued = any("stepping completed" in later.lower() for later in lines[i + 1:i + 4])
            if not (stepping and rescued):
                errors.append(line)
    return errors


def drift_run(settings, cal_at, read_at):
    """The command of the drift bench: two or more ngspice processes in $SIGNOFF_DIR; prints drift_mv."""
    import subprocess
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, cells_file = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    def simulate(name, control_lines, temp, vdd):
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join(drift_deck(control_lines, settings, header, cells_file, temp, vdd) + [".end"]) + "\n")
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        text = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(text)
        errors = ngspice_errors(text)
        if result.returncode or errors:
            raise SystemExit(f"{name}: ngspice failed: {(errors or text.splitlines()[-3:])[0]}")
        return text

    held = held_codes(simulate("drift_cal", drift_cal_control(), *cal_at))
    print(f"calibrated at {cal_at[0]:g} C, {cal_at[1]:g} V: held codes {' '.join(map(str, held))}")
    for temp, vdd in read_at:
        offsets = drift_offsets(simulate(f"drift_read_{temp:g}C_{vdd:g}V", drift_read_control(settings, held), temp, vdd))
        for g, offset in enumerate(offsets):
            print(f"read at {temp:g} C, {vdd:g} V, amplifier {g} at code {held[g]}: {offset:.3f} mV")
            print(f"drift_mv = {abs(offset):.4f}")


def held_codes(text):
    """The four held codes from the calibrating process's log; fails unless cal_done was high at its end."""
    match = re.search(r"drift calibration: cal_done (\S+), held codes (\S+) (\S+) (\S+) (\S+)", text)
    if not match or float(match.group(1)) != 1:
        raise SystemExit("drift: the calibration did not end")
    codes = [float(value) for value in match.groups()[1:]]
    if any(code != int(code) or not 0 <= code <= 31 for code in codes):
        raise SystemExit(f"drift: held codes out of range: {codes}")
    return [int(code) for code in codes]


def drift_offsets(text):
    """Each amplifier's offset at its held code (mV, signed) from a reading process's log; fails on a void search."""
    offsets = []
    for g in range(GROUPS):
        found = re.search(rf"drift amplifier {g}: (\S+) mV valid (\S+)", text)
        if not found or float(found.group(2)) != 1:
            raise SystemExit(f"drift: amplifier {g}'s search did not end")
        offsets.append(float(found.group(1)))
    return offsets


def write_drift(folder, cal_at, read_at):
    """The drift bench's configuration, which includes the project's (make drift)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ends = f"--cal-at={cal_at[0]:g},{cal_at[1]:g} --read-at=" + "/".join(f"{t:g},{v:g}" for t, v in read_at)
    lines = ["# Typed out by benches/gen_offset.py --drift (make drift); not the product's configuration",
             'include = "signoff/pucram.toml"', 'name = "pucram-drift"', "",
             "[[bench]]", 'name = "offset_drift"', f'command = "python3 benches/gen_offset.py --drift-run {ends}"',
             "cell = [" + ", ".join(f'"{cell}"' for cell in DRIFT_CELLS) + "]", "minutes = 90", "",
             "[[spec]]", 'name = "offset_drift"', 'about = "Calibrated offset at the other supply end, each temperature end"',
             'figure = "offset_drift.drift_mv"', f"max = {DRIFT_LIMIT_MV:g}", 'unit = "mV"', "samples = 8",
             'corners = ["sf"]', ""]
    (folder / "drift.toml").write_text("\n".join(lines))


def ends(text):
    """TEMP,VDD pairs separated by slashes: -40,1.98 or 125,1.62/-40,1.62."""
    pairs = [tuple(float(value) for value in pair.split(",")) for pair in text.split("/")]
    if any(len(pair) != 2 for pair in pairs):
        raise argparse.ArgumentTypeError(f"{text}: give TEMP,VDD pairs separated by slashes")
    return pairs


# The convergence run (make convergence, outside CI; recorded on the convergence page): signoff's first mismatch samples
# (signoff sim takes two at the least) at tt and at ss, at each reltol with device bypass, the searches
# bisecting to 0.05 mV; then the chosen reltol without bypass. The bench runs at the loosest reltol whose
# figures all lie within AGREE_MV of the tightest run's, at both corners and in both samples.
CONVERGENCE_RELTOLS = [1e-3, 1e-4, 1e-5]
CONVERGENCE_RESOLUTION_MV = 0.05
AGREE_MV = 0.25
FIGURES = ["raw_offset_mv", "cal_offset_mv", "trim_step_mv", "range_margin_mv"]


def variant_name(reltol, bypass):
    return f"conv_r{-round(math.log10(reltol))}" + ("" if bypass else "_nobypass")


def write_convergence(folder, settings):
    """Decks of every reltol with and without bypass, and a configuration that includes the project's."""
    folder = Path(folder)
    lines = ["# Typed out by benches/gen_offset.py --convergence (make convergence); not the product's configuration",
             'include = "signoff/pucram.toml"', 'name = "pucram-convergence"', ""]
    for reltol in CONVERGENCE_RELTOLS:
        for bypass in (1, 0):
            name = variant_name(reltol, bypass)
            variant = argparse.Namespace(**{**vars(settings), "reltol": reltol, "bypass": bypass,
                                            "resolution": CONVERGENCE_RESOLUTION_MV})
            write_decks(folder / name, variant)
            deck = os.path.relpath((folder / name / "offset.sp").resolve(), ROOT)
            lines += ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"', "minutes = 120", "",
                      "# a reported row, so that --samples 2 runs signoff's first two mismatch samples of this deck",
                      "[[spec]]", f'name = "{name}_raw"', f'figure = "{name}.raw_offset_mv"', 'unit = "mV"',
                      "samples = 8", 'corners = ["tt", "ss"]', "stretch = true", ""]
    (folder / "convergence.toml").write_text("\n".join(lines))


METHODS = ["trap", "gear"]


def write_method(folder, settings):
    """The integration-method check (the last step of make convergence): the deck in each method, searches to 0.05 mV, and a
    configuration that includes the product's. The bench would leave gear for trapezoidal only if every figure lay
    within 0.05 mV of gear's at tt and at ss, -40 C (convergence page)."""
    folder = Path(folder)
    lines = ["# Typed out by benches/gen_offset.py --method-check (make convergence); not the product's configuration",
             'include = "signoff/pucram.toml"', 'name = "pucram-method"', ""]
    for method in METHODS:
        variant = argparse.Namespace(**{**vars(settings), "method": method, "resolution": CONVERGENCE_RESOLUTION_MV})
        write_decks(folder / method, variant)
        deck = os.path.relpath((folder / method / "offset.sp").resolve(), ROOT)
        lines += ["[[bench]]", f'name = "method_{method}"', f'deck = "{deck}"', "minutes = 60", ""]
    (folder / "method.toml").write_text("\n".join(lines))


def read_runs(folder):
    """{(bench, corner): (figures by name, each a list over the amplifiers; minutes)} from signoff sim's run folders."""
    runs = {}
    for log in sorted(Path(folder).glob("**/spec/*/*/run.log")):
        bench, where = log.parent.parent.name, log.parent.name
        figures = {name: [] for name in FIGURES}
        for line in log.read_text(errors="replace").splitlines():
            match = re.match(r"^(\w+)\s+=\s+(\S+)$", line.strip())
            if match and match.group(1) in figures:
                figures[match.group(1)].append(float(match.group(2)))
        deck = log.parent / "run.sp"
        minutes = (log.stat().st_mtime - deck.stat().st_mtime) / 60 if deck.exists() else float("nan")
        runs[(bench, where)] = (figures, minutes)
    return runs


def deviation(run, reference):
    """The largest difference between two runs' figures, mV (999 where either lacks a figure)."""
    worst = 0.0
    for name in FIGURES:
        a, b = run[0][name], reference[0][name]
        if len(a) != GROUPS or len(b) != GROUPS:
            return FAIL
        worst = max(worst, *[abs(x - y) for x, y in zip(a, b)])
    return worst


def choose(folder):
    """The loosest reltol whose runs at every corner lie within AGREE_MV of the tightest reltol's."""
    runs = read_runs(folder)
    tightest = variant_name(min(CONVERGENCE_RELTOLS), 1)
    corners = sorted({where for bench, where in runs if bench == tightest})
    for reltol in sorted(CONVERGENCE_RELTOLS, reverse=True):
        name = variant_name(reltol, 1)
        if corners and all((name, c) in runs and deviation(runs[(name, c)], runs[(tightest, c)]) <= AGREE_MV for c in corners):
            return reltol
    return min(CONVERGENCE_RELTOLS)


def convergence_table(folder):
    """The convergence table, markdown: one row per run, each amplifier's four figures and the deviation."""
    runs = read_runs(folder)
    tightest = variant_name(min(CONVERGENCE_RELTOLS), 1)
    out = ["| corner | reltol | bypass | amplifier | raw | cal | step | range | largest difference from reltol 1e-5, mV | minutes |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for (bench, where), run in sorted(runs.items(), key=lambda item: (item[0][1], item[0][0])):
        reltol = bench.split("_")[1].replace("r", "1e-")
        bypass = "off" if bench.endswith("nobypass") else "on"
        dev = deviation(run, runs[(tightest, where)]) if (tightest, where) in runs else float("nan")
        dev_text = "void: a search did not end" if dev >= FAIL else f"{dev:.2f}"
        corner = where.replace("_sample_", ", sample ")
        for g in range(GROUPS):
            values = [run[0][name][g] if len(run[0][name]) > g else float("nan") for name in FIGURES]
            out.append(f"| {corner} | {reltol} | {bypass} | {g} | " + " | ".join(f"{v:.2f}" for v in values)
                       + (f" | {dev_text} | {run[1]:.1f} |" if g == 0 else " | | |"))
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent), help="folder for offset.sp and curve.sp")
    parser.add_argument("--reltol", type=float, default=RELTOL)
    parser.add_argument("--bypass", type=int, choices=(0, 1), default=BYPASS)
    parser.add_argument("--xtrtol", type=float, default=XTRTOL)
    parser.add_argument("--method", choices=("trap", "gear"), default=METHOD, help="ngspice's integration method")
    parser.add_argument("--resolution", type=float, default=RESOLUTION_MV, help="mV at sae")
    parser.add_argument("--settle", type=int, default=SETTLE_READS)
    parser.add_argument("--trace", action="store_true", help="echo every read of amplifier 0")
    parser.add_argument("--convergence", metavar="DIR", help="write the convergence decks and configuration into DIR")
    parser.add_argument("--method-check", metavar="DIR", help="write the integration-method check's decks and configuration")
    parser.add_argument("--choose", metavar="DIR", help="print the chosen reltol's variant name from DIR's runs")
    parser.add_argument("--table", metavar="DIR", help="print the convergence table from the runs under DIR")
    parser.add_argument("--drift", metavar="DIR", help="write the drift bench's configuration into DIR")
    parser.add_argument("--drift-run", action="store_true", help="the drift bench's command (in signoff's run folder)")
    parser.add_argument("--cal-at", type=ends, default=[DRIFT_CAL_AT], help="TEMP,VDD of the drift run's calibration")
    parser.add_argument("--read-at", type=ends, default=DRIFT_READ_AT, help="TEMP,VDD of each reading, slash-separated")
    settings = parser.parse_args(argv)
    settings.cal_at = settings.cal_at[0]
    if settings.drift_run:
        drift_run(settings, settings.cal_at, settings.read_at)
    elif settings.drift:
        write_drift(settings.drift, settings.cal_at, settings.read_at)
    elif settings.convergence:
        write_convergence(settings.convergence, settings)
    elif settings.method_check:
        write_method(settings.method_check, settings)
    elif settings.choose:
        print(variant_name(choose(settings.choose), 1))
    elif settings.table:
        print(convergence_table(settings.table))
        print(f"\nchosen: reltol {choose(settings.table):g}")
    else:
        write_decks(settings.out, settings)


if __name__ == "__main__":
    main()
