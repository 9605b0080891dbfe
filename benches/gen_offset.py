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

# Test-mode slots, in order. Each search begins at a guess (applied split) made from the slots before
# it, widens by doubling steps until it has seen both answers, then bisects until the two splits
# measured at sae either side of the flip are within 0.25 mV. A slot is (code, base, k, (p, q), first
# step in mV): the guess is centre(base) + k * (centre(p) - centre(q)), with a nominal step when (p, q)
# is None, and 0 V when base is None. The far codes come first, so the carries start from local steps.
SLOTS = [
    (16, None, 0, None, 2.0),
    (24, 16, -8, None, 4.0),
    (8, 16, 1, (16, 24), 2.0),
    (15, 16, 1 / 8, (8, 16), 1.0),
    (7, 8, 1 / 8, (8, 16), 1.0),
    (23, 24, 1 / 8, (16, 24), 1.0),
    (31, 24, 7 / 8, (24, 16), 2.0),
    (0, 8, 1, (8, 16), 2.0),
]
NOMINAL_STEP_MV = 4.4  # applied split of the first guess for one code step; the trim curve gives 2.5 mV at sae at tt (about 3.3 applied), and a search widens from any guess
# the split at sae is about three quarters of the applied one (tt), and it wanders by about 0.1 mV
# from read to read at the same applied split; a search also ends once its applied bracket is
# 0.3 mV, which is 0.25 mV at sae for any ratio up to 0.83
APPLIED_END_MV = 0.3
RESOLUTION_MV = 0.25  # the two splits at sae either side of the flip
MAX_READS = 18  # a search that has not ended by then fails its figures
CODE_RETRIES = 2  # re-sends of a code whose nets did not follow tm_code (see the bench's note)
SETTLE_READS = 1  # a read after each code change before the judged ones, as the controller's settle fire
HELD_FIRST_MV = 1.0  # first step of the search at the held code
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


def netlist(control_lines=None):
    vdd = "{vdd}"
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
        lines.append(f"vtm_code{bit} tm_code{bit}_src 0 dc {vdd if SLOTS[0][0] >> bit & 1 else 0}")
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
    lines += ["", "* split on pair 0 of each group, set by the search below: one line stays at vdd, the other",
              "* is lowered by the split, through a poly resistor of about 2 kOhm (time constant about 0.1 ns);",
              "* the precharge overrides it in the low half"]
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
    return lines + (control_lines or control()) + [".end"]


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


def check_code(indent, code, rise):
    """Control lines that count the groups whose code nets do not hold the code at the rise of the cycle given."""
    lines = [f"{indent}let t_code = {rise}", f"{indent}let wrong = 0"]
    for g in range(GROUPS):
        lines += [f"{indent}meas tran bit{b} find v(code{g}_{b}) at=$&t_code" for b in range(5)]
        lines += [f"{indent}let seen = " + " + ".join(f"{1 << b} * (bit{b} gt half)" for b in range(5)),
                  f"{indent}let wrong = wrong + (seen ne {code})"]
    return lines


def search(indent, label, first, extra):
    """Control lines of one search on all four amplifiers at once, read by read, from the guesses guess0..3.

    Each amplifier starts at its guess (applied split), widens by doubling steps from the first one until it
    has seen both answers, then bisects until its two splits at sae either side of the flip are within the
    resolution; an amplifier that has ended keeps its split and its bracket. sa_q = 1 (dl won) puts the flip
    below the split applied. The search ends when all four have ended (or their applied brackets are
    APPLIED_END_MV wide) or after MAX_READS reads; ok0..3 say which ended with every read fired (and the
    extra condition).
    """
    lines = []
    for g in range(GROUPS):
        lines += [f"{indent}let lo{g} = guess{g}", f"{indent}let hi{g} = guess{g}", f"{indent}let w{g} = {first}",
                  *[f"{indent}let {v}{g} = 0" for v in ("cl", "ch", "done", "bad", "slo", "shi")]]
    lines += [f"{indent}let r = 0", f"{indent}let go = 1", f"{indent}while go gt 0"]
    inner = indent + "  "
    for g in range(GROUPS):
        lines += [f"{inner}let both = cl{g} * ch{g}",
                  f"{inner}let d{g} = both * (lo{g} + hi{g}) / 2 + (1 - both) * ((1 - cl{g}) * (1 - ch{g}) * guess{g}"
                  f" + cl{g} * (1 - ch{g}) * (lo{g} + w{g}) + (1 - cl{g}) * ch{g} * (hi{g} - w{g}))",
                  f"{inner}let widening{g} = (1 - both) * ((cl{g} + ch{g}) gt 0)",
                  f"{inner}let level = vsup - (d{g} lt 0) * (-d{g})",
                  f"{inner}alter vsbl{g} dc = $&level",
                  f"{inner}let level = vsup - (d{g} gt 0) * d{g}",
                  f"{inner}alter vsblb{g} dc = $&level"]
    lines += run_on(inner)
    lines += [f"{inner}let t_read = {cycle_time('(cyc - 1)', RISE)}",
              f"{inner}let t_from = t_read - 0.5n",
              f"{inner}meas tran t_sae when v(sae)=$&level_sae rise=1 td=$&t_from",
              f"{inner}let fired = (t_sae gt t_from) * (t_sae lt t_read + 4n)",
              f"{inner}let t_q = t_read + {SAMPLE_AFTER_RISE}n"]
    for g in range(GROUPS):
        lines += [f"{inner}let pair = v(xslice{g}.dl) - v(xslice{g}.dlb)",
                  f"{inner}meas tran split find pair at=$&t_sae",
                  f"{inner}meas tran q find v(dout{g}) at=$&t_q",
                  f"{inner}let won = q gt half",
                  f"{inner}let open = 1 - done{g}",
                  f"{inner}let w{g} = w{g} * (1 + widening{g} * open)",
                  f"{inner}let hi{g} = hi{g} + (d{g} - hi{g}) * won * open",
                  f"{inner}let shi{g} = shi{g} + (split - shi{g}) * won * open",
                  f"{inner}let ch{g} = ch{g} + (1 - ch{g}) * won * open",
                  f"{inner}let lo{g} = lo{g} + (d{g} - lo{g}) * (1 - won) * open",
                  f"{inner}let slo{g} = slo{g} + (split - slo{g}) * (1 - won) * open",
                  f"{inner}let cl{g} = cl{g} + (1 - cl{g}) * (1 - won) * open",
                  f"{inner}let bad{g} = bad{g} + (1 - fired) * open",
                  f"{inner}let done{g} = cl{g} * ch{g} * (((shi{g} - slo{g}) le {RESOLUTION_MV * 1.001e-3:g}) + ((hi{g} - lo{g}) le {APPLIED_END_MV * 1.001e-3:g}) gt 0)"]
    lines += [f"{inner}let r = r + 1",
              f"{inner}let go = (done0 * done1 * done2 * done3 lt 1) * (r lt {MAX_READS})",
              f"{indent}end"]
    for g in range(GROUPS):
        lines += [f"{indent}let ok{g} = done{g} * (bad{g} eq 0) * ({extra})",
                  f"{indent}let e1 = lo{g} * 1000", f"{indent}let e2 = hi{g} * 1000", f"{indent}let e3 = slo{g} * 1000",
                  f"{indent}let e4 = shi{g} * 1000", f"{indent}let e5 = ok{g}",
                  f"{indent}echo \"{label} amplifier {g}: applied $&e1 to $&e2 mV, at sae $&e3 to $&e4 mV, after $&r reads, valid $&e5\""]
    return lines


def slots(indent, table=SLOTS, every=False):
    """Control lines that run the test-mode slots in turn: set the code, a settle read, the code check, the search.

    Unless every is set, an end code is searched only where an amplifier's untrimmed offset lies on its side.
    """
    SLOTS = table  # noqa: N806 (the slot table of this deck)
    codes = [code for code, *_ in SLOTS]

    def index(code):
        return -1 if code is None else codes.index(code)
    column = {name: " ".join(f"{value:g}" for value in values) for name, values in (
        ("code", codes),
        ("base", [index(base) for _, base, *_ in SLOTS]),
        ("k", [k for _, _, k, _, _ in SLOTS]),
        ("p", [index(pair[0] if pair else None) for *_, pair, _ in SLOTS]),
        ("q", [index(pair[1] if pair else None) for *_, pair, _ in SLOTS]),
        ("first", [first / 1000 for *_, first in SLOTS]))}
    inner = indent + "  "
    # element by element: compose would read "0 -8" as one expression
    lines = []
    for name, values in column.items():
        lines.append(f"{indent}let slot_{name} = 0 * vector({len(SLOTS)})")
        lines += [f"{indent}let slot_{name}[{index}] = {value}" for index, value in enumerate(values.split())]
    lines += [f"{indent}let centre = 0 * vector({len(SLOTS) * GROUPS})", f"{indent}let os = centre", f"{indent}let valid = centre",
              f"{indent}let si = 0",
              f"{indent}while si lt {len(SLOTS)}",
              f"{inner}let code = slot_code[si]",
              "* an end code is searched only if an amplifier's untrimmed offset (slot 0) lies on its side",
              f"{inner}let positive = " + " + ".join(f"(os[{g}] gt 0)" for g in range(GROUPS)),
              f"{inner}let needed = (code ne 31) * (code ne 0) + (code eq 31) * (positive gt 0) + (code eq 0) * (positive lt {GROUPS})"
              + " + 1" * every,
              f"{inner}if needed gt 0",
              *set_code(inner + "  ", "code"), *run_on(inner + "  ", SETTLE_READS),
              *check_code(inner + "  ", "code", cycle_time("(cyc - 1)", RISE)),
              f"{inner}  let tries = 0",
              f"{inner}  let retry = wrong gt 0",
              "* a code whose nets did not follow is sent again: its complement for a cycle, then the code and a settle read",
              f"{inner}  while retry gt 0",
              *set_code(inner + "    ", "31 - code"), *run_on(inner + "    "), *set_code(inner + "    ", "code"),
              *run_on(inner + "    ", SETTLE_READS), *check_code(inner + "    ", "code", cycle_time("(cyc - 1)", RISE)),
              f"{inner}    let tries = tries + 1",
              f"{inner}    let retry = (wrong gt 0) * (tries lt {CODE_RETRIES})",
              f"{inner}  end",
              f"{inner}  let e0 = code",
              f"{inner}  echo \"code $&e0: code nets of $&wrong groups differ after $&tries re-sends\"",
              f"{inner}  let known = slot_base[si] ge 0",
              f"{inner}  let local = slot_p[si] ge 0",
              f"{inner}  let b = known * slot_base[si] * {GROUPS}",
              f"{inner}  let p = local * slot_p[si] * {GROUPS}",
              f"{inner}  let q = local * slot_q[si] * {GROUPS}",
              *[f"{inner}  let guess{g} = known * (centre[b + {g}] + slot_k[si] * (local * (centre[p + {g}] - centre[q + {g}])"
                f" + (1 - local) * {NOMINAL_STEP_MV / 1000:g}))" for g in range(GROUPS)],
              *search(inner + "  ", "code $&e0", "slot_first[si]", "wrong eq 0"),
              *[f"{inner}  let k = si * {GROUPS} + {g}\n{inner}  let centre[k] = (lo{g} + hi{g}) / 2\n"
                f"{inner}  let os[k] = (slo{g} + shi{g}) / 2 * 1000\n{inner}  let valid[k] = ok{g}" for g in range(GROUPS)],
              f"{inner}end",
              f"{inner}let si = si + 1",
              f"{indent}end"]
    return lines


def control():
    last = 400 * PERIOD  # the transient's end; the control stops well before it
    slot_of = {code: index for index, (code, *_) in enumerate(SLOTS)}
    lines = [".control",
             "set num_threads=1",
             "* one transient; it halts in each low half, where the searches set the next splits",
             f"let cyc = {FIRST_SLOT_CYCLE}",
             f"stop when time > {FIRST_SLOT_CYCLE * PERIOD + CHANGE_AT:g}n",
             f"tran 0.5n {last:g}n",
             "let vsup = v(vdd)[0]",
             "let half = vsup / 2",
             "let level_sae = 0.1 * vsup",
             *slots(""),
             "",
             "* calibration from reset: rst_n low for two cycles, tm_en falls while it is low; the pairs rest at vdd",
             *[f"alter vsbl{g} dc = $&vsup\nalter vsblb{g} dc = $&vsup" for g in range(GROUPS)],
             "let minus = -vsup",
             "alter vrst_hold dc = $&minus",
             f"let t_stop = {cycle_time('cyc', 3 * CHANGE_AT)}",
             "delete all", "stop when time > $&t_stop", "resume",
             "alter vtm_en dc = 0",
             f"let t_stop = {cycle_time('(cyc + 2)', 0)}",
             "delete all", "stop when time > $&t_stop", "resume",
             "alter vrst_hold dc = 0",
             "let release = cyc + 2",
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
             "let at_end = length(v(vdd)) - 1"]
    for g in range(GROUPS):
        lines.append(f"let held{g} = " + " + ".join(f"{1 << b}*(v(code{g}_{b})[at_end] gt half)" for b in range(5)))
    lines += ["echo \"held codes: $&held0 $&held1 $&held2 $&held3\"",
              "* offset at the held codes, in normal reads from the cycle after the edge that found cal_done",
              *[f"let ok{g} = 0\nlet slo{g} = 0\nlet shi{g} = 0\nlet guess{g} = 0" for g in range(GROUPS)],
              f"if cal_cycles lt {FAIL:g}",
              *search("  ", "held code", f"{HELD_FIRST_MV / 1000:g}", "1"),
              "end",
              f"* figures; a search that did not end gives {FAIL:g} (-{FAIL:g} for the margin), which fails its row"]
    carries = [(15, 16), (7, 8), (23, 24)]
    for g in range(GROUPS):
        def at(code, g=g):
            return f"os[{slot_of[code] * GROUPS + g}]"

        def ok(*codes, g=g):
            return " * ".join(f"valid[{slot_of[code] * GROUPS + g}]" for code in codes)
        lines += [f"* amplifier {g}",
                  f"let good = {ok(16)}",
                  f"let raw_offset_mv = abs({at(16)}) * good + {FAIL:g} * (1 - good)",
                  "print raw_offset_mv",
                  f"let good = ok{g}",
                  f"let cal_offset_mv = abs(slo{g} + shi{g}) / 2 * 1000 * good + {FAIL:g} * (1 - good)",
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


# The 32-code curve (make curve, outside CI): every code from 16 down to 0, then 17 up to 31, each
# search starting one local step beyond the code before it
CURVE = [(16, None, 0, None, 2.0), (15, 16, 1, None, 1.0),
         *[(code, code + 1, 1, (code + 1, code + 2), 1.0) for code in range(14, -1, -1)],
         (17, 16, 1, (16, 15), 1.0),
         *[(code, code - 1, 1, (code - 1, code - 2), 1.0) for code in range(18, 32)]]


def curve_control():
    """Test-mode offsets at all 32 codes, and each amplifier's smallest and largest adjacent step over the mean."""
    last = 400 * PERIOD
    slot_of = {code: index for index, (code, *_) in enumerate(CURVE)}
    lines = [".control",
             "set num_threads=1",
             f"let cyc = {FIRST_SLOT_CYCLE}",
             f"stop when time > {FIRST_SLOT_CYCLE * PERIOD + CHANGE_AT:g}n",
             f"tran 0.5n {last:g}n",
             "let vsup = v(vdd)[0]",
             "let half = vsup / 2",
             "let level_sae = 0.1 * vsup",
             *slots("", CURVE, every=True),
             f"* figures; a search that did not end gives {FAIL:g}"]
    for g in range(GROUPS):
        at = [f"os[{slot_of[code] * GROUPS + g}]" for code in range(32)]
        ok = " * ".join(f"valid[{slot_of[code] * GROUPS + g}]" for code in range(32))
        lines += [f"* amplifier {g}",
                  f"let good = {ok}",
                  *[f"let c{code} = {at[code]}" for code in range(32)],
                  "echo \"offset mV from code 0 to 31, amplifier " + str(g) + ": " + " ".join(f"$&c{code}" for code in range(32)) + "\"",
                  f"let mean_step = ({at[0]} - {at[31]}) / 31",
                  "let step_min_ratio = 1e6",
                  "let step_max_ratio = 0"]
        for code in range(31):
            lines += [f"let value = ({at[code]} - {at[code + 1]}) / mean_step",
                      "let step_min_ratio = step_min_ratio + (value - step_min_ratio) * (value lt step_min_ratio)",
                      "let step_max_ratio = step_max_ratio + (value - step_max_ratio) * (value gt step_max_ratio)"]
        lines += [f"let mean_step_mv = mean_step * good + {FAIL:g} * (1 - good)",
                  f"let step_min_ratio = step_min_ratio * good + {FAIL:g} * (1 - good)",
                  f"let step_max_ratio = step_max_ratio * good + {FAIL:g} * (1 - good)",
                  "print mean_step_mv step_min_ratio step_max_ratio"]
    return lines + [".endc"]


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    (folder / "offset.sp").write_text("\n".join(netlist()) + "\n")
    curve = netlist(curve_control())
    curve[0] = "pucram trim curve: offsets at all 32 codes in test mode, no calibration"
    (folder / "curve.sp").write_text("\n".join(curve) + "\n")
