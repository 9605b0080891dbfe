#!/usr/bin/env python3
"""Types out benches/offset.sp, the offset bench: four slices with the controller and the macro's loads."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GROUPS = 4
PERIOD = 10.0  # ns; each cycle is a low half then a high half
RISE = 5.0  # clock rise inside a cycle, ns
EDGE = 0.1  # ns
RESET_RELEASE = 20.0  # ns, at a clock fall
CHANGE_AT = 2.0  # ns into a cycle's low half, na restored: codes and splits change
SAMPLE_AFTER_RISE = 4.5  # ns, dout read late in the high half
FIRST_SLOT_CYCLE = 5  # test mode: cal_done rises at the fall after edge 2 (40 ns); cycle 4 reads once spare

# Test-mode slots: code, the slot whose threshold centres the bracket (None: 0 V), bracket in mV of
# applied split about it, and bisection reads (each halves the bracket; the last width is 0.25 mV).
# The split at sae is about three quarters of the applied one (tt), so +-8 mV about the neighbour
# code holds every step that can pass the 4 mV limit. A search that never sees both answers voids
# the figures built on it, which then fail their rows.
SLOTS = [
    (16, None, -64, 64, 9),
    (15, 0, -8, 8, 6),
    (8, 0, -16, 112, 9),
    (7, 2, -8, 8, 6),
    (24, 0, -112, 16, 9),
    (23, 4, -8, 8, 6),
    (31, 0, -120, 8, 9),
    (0, 0, -8, 120, 9),
]
SETTLE_READS = 1  # a read after each code change before the judged ones, as the controller's settle fire
HELD_BRACKET_MV = 4.0  # offset at the held code: beyond it the 3 mV limit fails anyway
HELD_READS = 5  # 8 mV / 2**5 = 0.25 mV
CAL_EDGES = 49  # calibration is looked for up to the 49th rising edge (the limit is 48 cycles)
FAIL = 999.0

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


def slot_cycles():
    """First cycle (its settle read) of each slot, and the cycle after the last."""
    starts, cycle = [], FIRST_SLOT_CYCLE
    for *_, reads in SLOTS:
        starts.append(cycle)
        cycle += SETTLE_READS + reads
    return starts, cycle


def timeline():
    starts, end = slot_cycles()
    cal_reset = end  # rst_n low for two cycles, tm_en falls while it is low
    release = (cal_reset + 2) * PERIOD
    stop = release + (CAL_EDGES + HELD_READS + 2) * PERIOD
    return starts, cal_reset, release, stop


def pwl_text(points):
    return "pwl(" + " ".join(f"{time:g}n {value}" for time, value in points) + ")"


def step_points(changes, initial):
    """Levels that change at the given times (ns) with 100 ps edges."""
    points, level = [(0.0, initial)], initial
    for time, value in changes:
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    return points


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


def netlist():
    starts, cal_reset, release, stop = timeline()
    vdd = "{vdd}"
    rst_n = step_points([(RESET_RELEASE, vdd), (cal_reset * PERIOD + CHANGE_AT, "0"), (release, vdd)], "0")
    tm_en = step_points([(cal_reset * PERIOD + 3 * CHANGE_AT, "0")], vdd)
    lines = [
        "pucram offset bench: untrimmed offset and trim steps in test mode, calibration from reset, offset at the held codes",
        "* Generated by benches/gen_offset.py; edit that script, not this file.",
        "* Four slices, the cycle timing and the macro's wire on transistors, the controller as its RTL; no array or row decoder.",
        ".include ../cells/pucram_slice.spice",
        *[f".include ../cells/pucram_{cell}.spice" for cell in
          ("precharge", "colmux", "sa", "trim", "coldec", "ctrl", "saedly", "dout", "dff", "wdrv")],
        ".param vdd=1.8 $ signoff sets it per corner",
        "* ngspice lowers trtol to 1 when XSPICE devices are present, which more than doubles this run;",
        "* xtrtol puts back the usual 7, and gear integration keeps the latch decisions stable at that step",
        "* (trapezoidal steps at trtol 7 lost controller output edges in a trial run at tt)",
        ".option klu bypass=1 method=gear xtrtol=7",
        "",
        "* supplies: the blocks', and the bench drivers' own",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vddb vddb 0 {vdd}",
        "",
        "* drivers: hd buffers on their own supply, 100 ps edges at their inputs",
        "* test mode from the first reset; a second reset with tm_en low starts the calibration",
        f"vclk clk_in 0 pulse(0 {{vdd}} {RISE:g}n {EDGE:g}n {EDGE:g}n {PERIOD / 2 - EDGE:g}n {PERIOD:g}n)",
        f"vrst_n rst_n_in 0 {pwl_text(rst_n)}",
        f"vtm_en tm_en_in 0 {pwl_text(tm_en)}",
        "vce ce_in 0 {vdd} $ a read every cycle once cal_done is high",
        "vlow low_in 0 0 $ we and the column address: reads of column 0",
    ]
    for bit in range(5):
        changes = [(start * PERIOD + CHANGE_AT, vdd if code >> bit & 1 else "0") for start, (code, *_) in zip(starts, SLOTS)]
        lines.append(f"vtm_code{bit} tm_code{bit}_in 0 {pwl_text(step_points(changes, vdd if bit == 4 else '0'))}")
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
    lines += ["", "* split on pair 0 of each group, set by the search below: one line stays at vdd, the other",
              "* is lowered by the split, through a poly resistor of about 2 kOhm; the precharge overrides it in the low half"]
    for g in range(GROUPS):
        lines += [f"vsbl{g} sbl{g} 0 dc {{vdd}}",
                  f"vsblb{g} sblb{g} 0 dc {{vdd}}",
                  f"xrbl{g} sbl{g} bl{g}_0 sky130_fd_pr__res_generic_po w=1 l={SOURCE_L}",
                  f"xrblb{g} sblb{g} blb{g}_0 sky130_fd_pr__res_generic_po w=1 l={SOURCE_L}"]
    lines += ["", "* loads: a flop's D pin and 20 fF of wire on each dout, an inverter on cal_done"]
    for g in range(GROUPS):
        lines += [f"xload{g} 0 dout{g} 0 0 vddb vddb load_q{g} sky130_fd_sc_hd__dfxtp_1", f"cload{g} dout{g} 0 20f"]
    lines += ["xload_done cal_done 0 0 vddb vddb load_done sky130_fd_sc_hd__inv_1", "cload_done cal_done 0 10f", ""]
    saves = ["v(vdd)", "v(sae)", "v(cal_done)", *[f"v(dout{g})" for g in range(GROUPS)],
             *[f"v(xslice{g}.dl) v(xslice{g}.dlb)" for g in range(GROUPS)],
             *[f"v(code{g}_{b})" for g in range(GROUPS) for b in range(5)]]
    lines += [".save " + " ".join(saves), ""]
    return lines + control(stop) + [".end"]


def apply_splits(indent, lo, hi, index):
    """Control lines that set each group's pair to the middle of its bracket, lo[index(g)] to hi[index(g)]."""
    lines = []
    for g in range(GROUPS):
        lines += [f"{indent}let d = ({lo}[{index(g)}] + {hi}[{index(g)}]) / 2",
                  f"{indent}let level = vsup - (d lt 0) * (-d)",
                  f"{indent}alter vsbl{g} dc = $&level",
                  f"{indent}let level = vsup - (d gt 0) * d",
                  f"{indent}alter vsblb{g} dc = $&level"]
    return lines


def run_to(indent, time):
    """Control lines that let the transient run on to the time in the vector expression."""
    return [f"{indent}let t_stop = {time}", f"{indent}delete all", f"{indent}stop when time > $&t_stop", f"{indent}resume"]


def read_results(indent, rise, index, lo, hi, split_lo, split_hi, seen_lo, seen_hi, bad):
    """Control lines that judge the read whose clock rises at rise (a vector expression) and move each bracket."""
    lines = [f"{indent}let t_read = {rise}",
             f"{indent}let t_from = t_read - 0.5n",
             f"{indent}meas tran t_sae when v(sae)=$&level_sae rise=1 td=$&t_from",
             f"{indent}let fired = (t_sae gt t_from) * (t_sae lt t_read + 4n)",
             f"{indent}let t_q = t_read + {SAMPLE_AFTER_RISE}n"]
    for g in range(GROUPS):
        k = index(g)
        lines += [f"{indent}let k = {k}",
                  f"{indent}let d = ({lo}[k] + {hi}[k]) / 2",
                  f"{indent}let pair = v(xslice{g}.dl) - v(xslice{g}.dlb)",
                  f"{indent}meas tran split find pair at=$&t_sae",
                  f"{indent}meas tran q find v(dout{g}) at=$&t_q",
                  f"{indent}let won = q gt half",
                  "* sa_q = 1: dl won, so the offset lies below the split applied",
                  f"{indent}let {hi}[k] = {hi}[k] + (d - {hi}[k]) * won",
                  f"{indent}let {lo}[k] = {lo}[k] + (d - {lo}[k]) * (1 - won)",
                  f"{indent}let {split_hi}[k] = {split_hi}[k] + (split - {split_hi}[k]) * won",
                  f"{indent}let {split_lo}[k] = {split_lo}[k] + (split - {split_lo}[k]) * (1 - won)",
                  f"{indent}let {seen_hi}[k] = {seen_hi}[k] + won",
                  f"{indent}let {seen_lo}[k] = {seen_lo}[k] + 1 - won",
                  f"{indent}let {bad}[k] = {bad}[k] + 1 - fired"]
    return lines


def slot_report(slot, code, at):
    """Control lines that echo a slot's searches and void them if the code nets did not hold the slot's code."""
    lines = [f"let t_code = {at}"]
    for g in range(GROUPS):
        k = g * len(SLOTS) + slot
        lines += [f"meas tran bit{b} find v(code{g}_{b}) at=$&t_code" for b in range(5)]
        lines += ["let seen_code = " + " + ".join(f"{1 << b} * (bit{b} gt half)" for b in range(5)),
                  f"let bad[{k}] = bad[{k}] + (seen_code ne {code})",
                  f"let e1 = lo[{k}] * 1000", f"let e2 = hi[{k}] * 1000", f"let e3 = split_lo[{k}] * 1000", f"let e4 = split_hi[{k}] * 1000",
                  f"let e5 = seen_lo[{k}]", f"let e6 = seen_hi[{k}]",
                  f"echo \"code {code} amplifier {g}: code nets $&seen_code, applied $&e1 to $&e2 mV, at sae $&e3 to $&e4 mV, answers 0/1 $&e5 $&e6\""]
    return lines


def control(stop):
    starts, cal_reset, release, _ = timeline()
    count = len(SLOTS) * GROUPS
    zeros = f"0 * vector({count})"
    lines = [".control",
             "set num_threads=1",
             "* one transient; it halts at the end of each read, where the searches set the next splits",
             f"stop when time > {FIRST_SLOT_CYCLE * PERIOD + CHANGE_AT:g}n",
             f"tran 0.5n {stop:g}n",
             "let vsup = v(vdd)[0]",
             "let half = vsup / 2",
             "let level_sae = 0.1 * vsup",
             "* test mode; index = group * slots + slot",
             f"let lo = {zeros}", f"let hi = {zeros}", f"let split_lo = {zeros}", f"let split_hi = {zeros}",
             f"let seen_lo = {zeros}", f"let seen_hi = {zeros}", f"let bad = {zeros}"]
    for slot, ((code, ref, low, high, reads), start) in enumerate(zip(SLOTS, starts)):
        lines.append(f"* code {code}")
        for g in range(GROUPS):
            k = g * len(SLOTS) + slot
            base = "0" if ref is None else f"(lo[{g * len(SLOTS) + ref}] + hi[{g * len(SLOTS) + ref}]) / 2"
            lines += [f"let lo[{k}] = {base} + {low / 1000:g}", f"let hi[{k}] = {base} + {high / 1000:g}"]
        lines += ["let r = 0",
                  f"while r lt {SETTLE_READS + reads}",
                  *apply_splits("  ", "lo", "hi", lambda g, slot=slot: g * len(SLOTS) + slot),
                  f"  let cycle = {start} + r",
                  *run_to("  ", f"(cycle + 1) * {PERIOD:g}n + {CHANGE_AT:g}n"),
                  f"  if r ge {SETTLE_READS}",
                  *read_results("    ", f"cycle * {PERIOD:g}n + {RISE:g}n", lambda g, slot=slot: g * len(SLOTS) + slot,
                                "lo", "hi", "split_lo", "split_hi", "seen_lo", "seen_hi", "bad"),
                  "  end",
                  "  let r = r + 1",
                  "end",
                  *slot_report(slot, code, f"({start} + {SETTLE_READS + reads - 1}) * {PERIOD:g}n + {RISE + SAMPLE_AFTER_RISE:g}n")]
    edge = f"{release:g}n + n * {PERIOD:g}n - {PERIOD - RISE:g}n"
    lines += ["",
              "* calibration from reset: the pairs rest at vdd (the selects are off while cal = 1)",
              f"let rest = 0 * vector({GROUPS})",
              *apply_splits("", "rest", "rest", lambda g: g),
              "* cal_cycles: rising edges after the release that still see cal_done low, as the logic bench counts",
              f"let cal_cycles = {FAIL:g}",
              "let n = 1",
              f"let n_last = {23 + 1}",
              *run_to("", f"{release:g}n + n_last * {PERIOD:g}n - {PERIOD - RISE - CHANGE_AT:g}n"),
              f"while n le {CAL_EDGES}",
              "  if n gt n_last",
              "    let n_last = n",
              *run_to("    ", f"{release:g}n + n * {PERIOD:g}n - {PERIOD - RISE - CHANGE_AT:g}n"),
              "  end",
              f"  let t_edge = {edge}",
              "  meas tran level find v(cal_done) at=$&t_edge",
              "  if level gt half",
              "    let cal_cycles = n - 1",
              f"    let n = {CAL_EDGES + 1}",
              "  end",
              "  let n = n + 1",
              "end",
              "let at_end = length(v(vdd)) - 1"]
    for g in range(GROUPS):
        lines.append(f"let held{g} = " + " + ".join(f"{1 << b}*(v(code{g}_{b})[at_end] gt half)" for b in range(5)))
    lines += ["echo \"held codes: $&held0 $&held1 $&held2 $&held3\"",
              "* offset at the held codes, in normal reads from the edge after the one that found cal_done",
              f"let lo_c = -{HELD_BRACKET_MV / 1000:g} + 0 * vector({GROUPS})",
              f"let hi_c = {HELD_BRACKET_MV / 1000:g} + 0 * vector({GROUPS})",
              *[f"let {name} = 0 * vector({GROUPS})" for name in ("split_lo_c", "split_hi_c", "seen_lo_c", "seen_hi_c", "bad_c")],
              f"if cal_cycles lt {FAIL:g}",
              "  let r = 0",
              f"  while r lt {HELD_READS}",
              *apply_splits("    ", "lo_c", "hi_c", lambda g: g),
              "    let n = n_last + 1 + r",
              *run_to("    ", f"{release:g}n + n * {PERIOD:g}n + {CHANGE_AT:g}n"),
              *read_results("    ", edge, lambda g: g, "lo_c", "hi_c", "split_lo_c", "split_hi_c", "seen_lo_c", "seen_hi_c", "bad_c"),
              "    let r = r + 1",
              "  end",
              "end",
              "",
              "* offsets: the mean of the splits measured at sae either side of the flip, in mV",
              "let os = (split_lo + split_hi) / 2 * 1000",
              "let valid = (seen_lo gt 0) * (seen_hi gt 0) * (bad eq 0)",
              "let os_c = (split_lo_c + split_hi_c) / 2 * 1000",
              "let valid_c = (seen_lo_c gt 0) * (seen_hi_c gt 0) * (bad_c eq 0)"]
    for slot, (code, *_) in enumerate(SLOTS):
        lines += [f"let os{g} = os[{g * len(SLOTS) + slot}]" for g in range(GROUPS)]
        lines.append(f"echo \"offset mV at code {code}: " + " ".join(f"$&os{g}" for g in range(GROUPS)) + "\"")
    lines += [f"let os{g} = os_c[{g}]" for g in range(GROUPS)]
    lines.append("echo \"offset mV at the held codes: " + " ".join(f"$&os{g}" for g in range(GROUPS)) + "\"")
    lines.append(f"* figures; a search that never saw both answers gives {FAIL:g} (-{FAIL:g} for the margin), which fails its row")
    slot_of = {code: slot for slot, (code, *_) in enumerate(SLOTS)}
    for g in range(GROUPS):
        def at(code, g=g):
            return f"os[{g * len(SLOTS) + slot_of[code]}]"

        def ok(*codes, g=g):
            return " * ".join(f"valid[{g * len(SLOTS) + slot_of[code]}]" for code in codes)
        carries = [(15, 16), (7, 8), (23, 24)]
        lines += [f"* amplifier {g}",
                  f"let good = {ok(16)}",
                  f"let raw_offset_mv = abs({at(16)}) * good + {FAIL:g} * (1 - good)",
                  "print raw_offset_mv",
                  f"let good = valid_c[{g}]",
                  f"let cal_offset_mv = abs(os_c[{g}]) * good + {FAIL:g} * (1 - good)",
                  "print cal_offset_mv",
                  "let trim_step_mv = 0"]
        for low, high in carries:
            lines += [f"let value = abs({at(low)} - {at(high)})",
                      "let trim_step_mv = trim_step_mv + (value - trim_step_mv) * (value gt trim_step_mv)"]
        lines += [f"let good = {ok(*[code for pair in carries for code in pair])}",
                  f"let trim_step_mv = trim_step_mv * good + {FAIL:g} * (1 - good)",
                  "print trim_step_mv",
                  f"let positive = {at(16)} gt 0",
                  f"let good = {ok(16)} * (positive * {ok(31)} + (1 - positive) * {ok(0)})",
                  f"let range_margin_mv = (-{at(31)} * positive + {at(0)} * (1 - positive)) * good - {FAIL:g} * (1 - good)",
                  "print range_margin_mv"]
    lines += ["print cal_cycles", ".endc"]
    return lines


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("offset.sp")
    target.write_text("\n".join(netlist()) + "\n")
