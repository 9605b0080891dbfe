#!/usr/bin/env python3
"""Types out the whole-macro benches (macro.sp, access.sp, leak.sp, power.sp) from the cycle patterns below.

Every input pin is driven from a sky130_fd_sc_hd__buf_2 on its own supply, fed by a PWL source with
100 ps edges; each dout is loaded with a sky130_fd_sc_hd__dfxtp_1 D pin and 20 fF of wire.
"""

import importlib.util
import sys
from pathlib import Path

PERIOD = 10.0  # ns
RISE = 5.0  # clock rise inside a cycle, ns
EDGE = 0.1  # ns
RESET_RELEASE = 20.0  # ns, at a clock fall
# cal_done rises at the clock fall that starts cycle 25 (23 edges after the release at cycle 2);
# the first access is cycle 26, one spare cycle for a slow corner
FIRST_ACCESS = 26
# in test mode cal_done rises at the clock fall after the second edge from the release (40 ns): the
# first access is cycle 5, one spare cycle
FIRST_TEST_ACCESS = 5
CAL_EDGES = 60  # rising edges after the release that the cycle count looks at (the limit is 48)
STANDBY_CYCLES = 8  # cycles of stopped clock before the standby current is averaged
HEAD_CELLS = ["pucram_halfcell", "pucram_bitcell", "pucram_array", "pucram_rowdec", "pucram_coldec",
              "pucram_precharge", "pucram_colmux", "pucram_wdrv", "pucram_sa", "pucram_trim", "pucram_slice",
              "pucram_dout", "pucram_saedly", "pucram_ctrl", "pucram_dff", "pucram_top"]
PINS = ["clk", "rst_n", "ce", "we"] + [f"addr{i}" for i in range(6)] + [f"din{g}" for g in range(4)]
STATIC = ["tm_en"] + [f"tm_code{i}" for i in range(5)]


def address(row, column):
    return row << 2 | column


def write_pattern():
    """64 (address, data) writes: the row and the data change every cycle, and every column holds both values."""
    writes = []
    for index in range(64):
        row, column = index % 16, index // 16
        data = (index * 7 + column * 3) & 0xF
        if index % 2:
            data ^= 0x2
        writes.append((address(row, column), data))
    for first, second in zip(writes, writes[1:]):
        assert first[0] >> 2 != second[0] >> 2 and first[1] != second[1]
    for group in range(4):
        for column in range(4):
            bits = {data >> group & 1 for addr, data in writes if addr & 3 == column}
            assert bits == {0, 1}, (group, column)
    assert len({addr for addr, _ in writes}) == 64
    return writes


def read_order(writes):
    """Every word once, in another order, with the row changing every cycle."""
    order = [writes[(63 - index) ^ 16][0] for index in range(64)]
    assert len(set(order)) == 64
    for first, second in zip(order, order[1:]):
        assert first >> 2 != second >> 2
    return order


class Pattern:
    """Cycle-by-cycle pin levels; cycle k's inputs change at k * PERIOD and are captured at k * PERIOD + RISE."""

    def __init__(self):
        self.cycles = []  # dicts of pin levels

    def add(self, **levels):
        self.cycles.append(levels)
        return len(self.cycles) - 1

    def idle(self, count):
        for _ in range(count):
            self.add(ce=0)

    def free_running(self):
        """True when the clock runs through every cycle (a pulse source then drives it)."""
        return all(levels.get("clock", "run") == "run" for levels in self.cycles)

    def pwl(self, pin):
        points, level = [(0.0, 0)], 0
        if pin == "clk":
            # each cycle is a low half then a high half; a stopped clock holds one level through both
            halves = []
            for levels in self.cycles:
                clock = levels.get("clock", "run")
                halves += {"run": [0, 1], "low": [0, 0], "high": [1, 1]}[clock]
            for index, value in enumerate(halves):
                if value != level:
                    start = index * PERIOD / 2
                    points += [(start, level), (start + EDGE, value)]
                    level = value
            return points
        if pin == "rst_n":
            return [(0.0, 0), (RESET_RELEASE, 0), (RESET_RELEASE + EDGE, 1)]
        for cycle, levels in enumerate(self.cycles):
            value = levels.get(pin, level)
            if pin in ("ce", "we"):
                value = levels.get(pin, 0)
            if value != level:
                start = cycle * PERIOD
                points += [(start, level), (start + EDGE, value)]
                level = value
        return points


def tran(stop, largest=0.5):
    # uic: the whole macro's operating point did not converge at -40 C (gmin stepping ran for minutes),
    # so the run starts from the stated cell pattern with every other node at 0 and the circuit's own
    # reset. A 0.5 ns largest step keeps the long whole-macro runs cheap (0.1 ns cost 25 % more
    # iterations over their first 400 ns); the access bench, whose figures are times and splits, takes
    # 0.1 ns (see access())
    return f".tran 50p {stop:g}n 0 {largest:g}n uic"


def pwl_text(points):
    words = " ".join(f"{time:g}n {{vdd*{level}}}" if level else f"{time:g}n 0" for time, level in points)
    return f"pwl({words})"


def head(title, pattern, test_code=None, top="pucram_top", extra_ports="", options=""):
    """The deck's start: models, cells, supplies, the macro, its pin drivers and loads, the cell pattern.

    extra_ports are nets of the macro's variant brought out beside the pins (the access bench's controller
    nets); with them the synthesised controller is not included. options are added to the .option line.
    """
    lines = [title,
             ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt",
             ".include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             *[f".include ../cells/{cell}.spice" for cell in HEAD_CELLS],
             *([] if extra_ports else [".include ../build/pucram_cal.spice"]),
             ".param vdd=1.8",
             "* KLU and device bypass: about three times faster on this macro than the defaults",
             ".option klu bypass=1" + (f" {options}" if options else ""),
             "",
             "* supplies: the macro's, and the bench drivers' own",
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             "vddb vddb 0 {vdd}",
             "",
             "* macro",
             "xdut clk rst_n ce we " + " ".join(f"addr{i}" for i in range(6)) + " " + " ".join(f"din{g}" for g in range(4))
             + " " + " ".join(f"dout{g}" for g in range(4)) + " cal_done tm_en " + " ".join(f"tm_code{i}" for i in range(5))
             + (f" {extra_ports}" if extra_ports else "") + f" vdd vss {top}",
             "",
             "* drivers: hd buffers on their own supply, 100 ps edges at their inputs"]
    static = {pin: "0" for pin in STATIC}
    if test_code is not None:
        static = {"tm_en": "{vdd}", **{f"tm_code{bit}": "{vdd}" if test_code >> bit & 1 else "0" for bit in range(5)}}
    for pin in PINS + STATIC:
        source = pwl_text(pattern.pwl(pin)) if pin in PINS else static[pin]
        if pin == "clk" and pattern.free_running():
            source = f"pulse(0 {{vdd}} {PERIOD / 2:g}n {EDGE:g}n {EDGE:g}n {PERIOD / 2 - EDGE:g}n {PERIOD:g}n)"
        lines += [f"v{pin} {pin}_in 0 {source}", f"xbuf_{pin} {pin}_in 0 0 vddb vddb {pin} sky130_fd_sc_hd__buf_2"]
    lines += ["", "* loads: a flop's D pin and 20 fF of wire on each dout, an inverter on cal_done"]
    for group in range(4):
        lines += [f"xload{group} 0 dout{group} 0 0 vddb vddb load_q{group} sky130_fd_sc_hd__dfxtp_1",
                  f"cload{group} dout{group} 0 20f"]
    lines += ["xload_done cal_done 0 0 vddb vddb load_done sky130_fd_sc_hd__inv_1", "cload_done cal_done 0 10f", ""]
    return lines + cell_pattern_ic() + [""]


def read_check(reads, expected, addresses=None):
    """Control lines that count the reads whose four dout bits all match, sampled 8 ns after the clock rise.

    Each read that does not match is echoed with its cycle, address (when given), the word expected and
    the word read, so a failing corner names its word.
    """
    times = " ".join(f"{cycle * PERIOD + RISE + 8.0:g}n" for cycle in reads)
    addresses = addresses or [64] * len(reads)  # 64: no address given (compose reads "-1 -1" as one sum)
    lines = ["linearize v(dout0) v(dout1) v(dout2) v(dout3) v(vdd)",
             f"compose read_at values {times}",
             "compose read_cycle values " + " ".join(str(cycle) for cycle in reads),
             "compose read_addr values " + " ".join(str(addr) for addr in addresses),
             "compose expect_word values " + " ".join(str(word) for word in expected)]
    for group in range(4):
        lines.append(f"compose expect{group} values " + " ".join(str(word >> group & 1) for word in expected))
    lines += ["let half = v(vdd)[0] / 2",
              "let words_ok = 0",
              "let step = 50p",
              "let k = 0",
              f"while k < {len(reads)}",
              "  let at = floor(read_at[k] / step + 0.5)",
              "  let good = ((v(dout0)[at] gt half) eq expect0[k]) * ((v(dout1)[at] gt half) eq expect1[k])"
              " * ((v(dout2)[at] gt half) eq expect2[k]) * ((v(dout3)[at] gt half) eq expect3[k])",
              "  let words_ok = words_ok + good",
              "  if good lt 1",
              "    let got = (v(dout0)[at] gt half) + 2 * (v(dout1)[at] gt half) + 4 * (v(dout2)[at] gt half) + 8 * (v(dout3)[at] gt half)",
              "    let e1 = read_cycle[k]",
              "    let e2 = read_addr[k]",
              "    let e3 = expect_word[k]",
              "    echo \"wrong read: cycle $&e1, address $&e2, expected $&e3, read $&got\"",
              "  end",
              "  let k = k + 1",
              "end"]
    return lines


def macro():
    writes = write_pattern()
    order = read_order(writes)
    memory = dict(writes)
    pattern = Pattern()
    pattern.idle(FIRST_ACCESS)
    for addr, data in writes:
        pattern.add(ce=1, we=1, **bits("addr", addr, 6), **bits("din", data, 4))
    reads = []
    for addr in order:
        reads.append(pattern.add(ce=1, we=0, **bits("addr", addr, 6)))
    # timing-order cases: a write, then a read of the same column holding the opposite word, then the
    # written word read back; a read, then a read at the address with every bit flipped
    held = address(9, 1)
    flipped_word = ~memory[held] & 0xF
    memory[address(3, 1)] = flipped_word
    pattern.add(ce=1, we=1, **bits("addr", address(3, 1), 6), **bits("din", flipped_word, 4))
    order_reads = [held, address(3, 1), 0b010101, 0b101010]
    order_cycles = [pattern.add(ce=1, we=0, **bits("addr", addr, 6)) for addr in order_reads]
    power_from = len(pattern.cycles)
    for index in range(8):
        read_addr, write_addr = order[(index * 9) % 64], writes[(index * 13 + 5) % 64][0]
        pattern.add(ce=1, we=0, **bits("addr", read_addr, 6))
        pattern.add(ce=1, we=1, **bits("addr", write_addr, 6), **bits("din", (index * 5 + 9) & 0xF ^ 0x5, 4))
    power_to = len(pattern.cycles)
    pattern.idle(1)
    stop = len(pattern.cycles) * PERIOD
    lines = head("pucram macro bench: calibration from reset, 64 writes, 64 checked reads, alternating read and write", pattern)
    lines += [tran(stop),
              f".save v(clk) v(rst_n) v(dout0) v(dout1) v(dout2) v(dout3) v(cal_done) v(vdd) i(vdd) {word_line_saves()} {cell_saves()}",
              ".control",
              "run",
              f"meas tran i_rw avg i(vdd) from={power_from * PERIOD + RISE:g}n to={power_to * PERIOD + RISE:g}n",
              "let p_rw_uw = -i_rw * v(vdd)[0] * 1e6",
              "print p_rw_uw",
              *cal_cycles(),
              *mid_rail_check(),
              *unselected_word_lines(pattern, FIRST_ACCESS),
              *read_check(order_cycles, [memory[addr] for addr in order_reads], order_reads),
              "let order_reads_ok = words_ok",
              "print order_reads_ok",
              *read_check(reads, [dict(writes)[addr] for addr in order], order),
              "print words_ok",
              ".endc",
              ".end"]
    return lines


def word_line_saves():
    return " ".join(f"v(xdut.wl{row})" for row in range(16))


def unselected_word_lines(pattern, first):
    """Control lines that print the highest level, in mV, of any word line in the high half of a cycle
    that accesses another row (or none), from the cycle given to the last."""
    rows = [levels["addr5"] << 3 | levels["addr4"] << 2 | levels["addr3"] << 1 | levels["addr2"]
            if levels.get("ce") else 16 for levels in pattern.cycles]  # 16: no row (compose reads "-1 -1" as one sum)
    lines = ["compose row_of values " + " ".join(str(row) for row in rows),
             "let wl_unselected_mv = 0",
             f"let k = {first}",
             f"while k lt {len(rows)}",
             f"  let from = k * {PERIOD:g}n + {RISE:g}n",
             f"  let to = (k + 1) * {PERIOD:g}n"]
    for row in range(16):
        lines += [f"  meas tran top max v(xdut.wl{row}) from=$&from to=$&to",
                  f"  let value = top * 1000 * (row_of[k] ne {row})",
                  "  let wl_unselected_mv = wl_unselected_mv + (value - wl_unselected_mv) * (value gt wl_unselected_mv)"]
    return lines + ["  let k = k + 1", "end", "print wl_unselected_mv"]


def cal_cycles():
    """Control lines that count the rising clock edges from the release of rst_n to the rise of cal_done."""
    # the release is looked for after half the reset time: with uic every node starts at 0 V, and at
    # fs, 125 C the rst_n buffer's output crossed mid-rail at 5 ps before settling low
    return ["let level_half = v(vdd)[0] / 2",
            f"meas tran t_release when v(rst_n)=$&level_half rise=1 td={RESET_RELEASE / 2:g}n",
            "meas tran t_done when v(cal_done)=$&level_half rise=1",
            "let cal_cycles = 0",
            "let k = 1",
            f"while k le {CAL_EDGES}",
            "  meas tran t_edge when v(clk)=$&level_half rise=$&k td=$&t_release",
            "  let cal_cycles = cal_cycles + (t_edge lt t_done)",
            "  let k = k + 1",
            "end",
            "let cal_done_ns = t_done * 1e9",
            "print cal_done_ns cal_cycles"]


def bits(name, value, width):
    return {f"{name}{i}": value >> i & 1 for i in range(width)}


def cell_nodes():
    """The storage nodes of every bitcell, as instanced by cells/gen_array.py."""
    return [(f"xdut.xarray.x_r{row}_c{column}.q", f"xdut.xarray.x_r{row}_c{column}.qb") for row in range(16) for column in range(16)]


def mid_rail_check():
    """Control lines that count the bitcells whose two nodes differ by less than half the supply at the run's last point."""
    lines = ["let at_mid = length(v(vdd)) - 1", "let half_supply = v(vdd)[0] / 2", "let cells_mid_rail = 0"]
    for q, qb in cell_nodes():
        lines.append(f"let cells_mid_rail = cells_mid_rail + (abs(v({q})[at_mid] - v({qb})[at_mid]) lt half_supply)")
    return lines + ["print cells_mid_rail"]


def cell_saves():
    return " ".join(f"v({q}) v({qb})" for q, qb in cell_nodes())


# The access bench's controller nets: the macro's variant brings them out as ports (top_rtl)
CONTROLLER_NETS = [f"code{g}_{b}" for g in range(4) for b in range(5)] + ["cal"]
STAGES = ["t_clk_wlen_ns", "t_wlen_sae_ns", "t_sae_tail_ns", "t_tail_q_ns", "t_q_dout_ns"]
TAIL_ON = 0.9  # tail on: the tail node falls through this share of vdd (it rests at vdd, set by its precharge)


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def top_rtl():
    """cells/gen_top.py's macro without the synthesised controller, its output nets brought out as ports.

    The rest of the circuit (blocks, wire estimates on the code, cal and cal_done nets) is gen_top's, line
    for line; the access bench drives these nets from the controller's RTL through bridges and hd buffers.
    """
    module = load_module("gen_top", Path(__file__).resolve().parent.parent / "cells" / "gen_top.py")
    lines, dropped = [], 0
    for line in module.netlist().splitlines():
        if line.startswith(".subckt pucram_top "):
            words = line.split()
            words[1] = "pucram_top_rtl"
            line = " ".join(words[:-2] + CONTROLLER_NETS + words[-2:])
        elif line.startswith(".ends"):
            line = ".ends pucram_top_rtl"
        elif line.startswith("xcal ") or line.startswith("* calibration controller, synthesised"):
            dropped += 1
            continue
        elif line.startswith("*"):
            line = line.replace("typed out by cells/gen_top.py; edit that script, not this file",
                                "cells/gen_top.py's netlist without the synthesised controller (its nets are ports),"
                                " typed out by benches/gen_benches.py")
        lines.append(line)
    assert dropped == 2, "gen_top.py's controller lines were not found"
    return lines


def access_controller():
    """The controller as its RTL through d_cosim, as the offset bench runs it (benches/gen_offset.py), with
    the loads the synthesised controller puts on the macro's nets that move in this bench."""
    module = load_module("gen_offset", Path(__file__).resolve().parent / "gen_offset.py")
    lines = module.controller()
    lines += ["* the synthesised controller's clock pin: one clock gate (dlclkp_1), enable low as in test mode",
              "xcal_clk_load clk vss vss vss vdd vdd cal_gclk sky130_fd_sc_hd__dlclkp_1"]
    return lines


def access_stages(reads, expected, first_timed=1):
    """Control lines of the access bench's timing: for each read the transfer of each amplifier, and from
    the read first_timed on the five stages of the read path, echoed a line a read and group; then the
    worst of each over the reads as figures.

    Levels: clk, wlen, sae, q and qb at half the supply; the tail node falling through TAIL_ON x vdd (tail
    on); dout through 90 % (rising) or 10 % (falling) of the supply. The transfer is (na - nb) / (dl - dlb)
    as sae crosses half the supply. q here is the amplifier output that rises in the read (q when dl wins,
    a 1; qb otherwise). The stages of a read and group add up to its access time, clk to dout.
    """
    lines = ["let level_half = 0.5 * v(vdd)[0]",
             f"let level_tail = {TAIL_ON:g} * v(vdd)[0]",
             "let level_high = 0.9 * v(vdd)[0]",
             "let level_low = 0.1 * v(vdd)[0]",
             "let transfer = 1e6",
             *[f"let {stage} = -1e6" for stage in STAGES],
             *[f"let pair_n{g} = v(xdut.xslice{g}.na) - v(xdut.xslice{g}.nb)\n"
               f"let pair_d{g} = v(xdut.xslice{g}.dl) - v(xdut.xslice{g}.dlb)" for g in range(4)]]

    def worst(name, bigger=True):
        sign = "gt" if bigger else "lt"
        return f"let {name} = {name} + (value - {name}) * (value {sign} {name})"

    for index, cycle in enumerate(reads):
        rise = cycle * PERIOD + RISE
        lines += [f"* read {index}: cycle {cycle}, word {expected[index]}",
                  f"meas tran t_clk when v(clk)=$&level_half rise=1 td={rise - 1:g}n",
                  "meas tran t_wlen when v(xdut.wlen)=$&level_half rise=1 td=$&t_clk",
                  "meas tran t_sae when v(xdut.sae)=$&level_half rise=1 td=$&t_clk"]
        timed = index >= first_timed
        if timed:
            lines += ["let value = (t_wlen - t_clk) * 1e9", worst("t_clk_wlen_ns"), "let s1 = value",
                      "let value = (t_sae - t_wlen) * 1e9", worst("t_wlen_sae_ns"), "let s2 = value"]
        for group in range(4):
            one = expected[index] >> group & 1
            lines += [f"meas tran split_n find pair_n{group} at=$&t_sae",
                      f"meas tran split_d find pair_d{group} at=$&t_sae",
                      "let value = split_n / split_d", worst("transfer", bigger=False), "let tr = value"]
            if not timed:
                lines.append(f"echo \"access read {index} (cycle {cycle}), amplifier {group}: transfer $&tr (stages not timed)\"")
                continue
            rising = "q" if one else "qb"
            edge, level = ("rise", "level_high") if one else ("fall", "level_low")
            lines += [f"meas tran t_tail when v(xdut.xslice{group}.xsa.tail)=$&level_tail fall=1 td=$&t_clk",
                      f"meas tran t_q when v(xdut.{rising}{group})=$&level_half rise=1 td=$&t_clk",
                      f"meas tran t_dout when v(dout{group})=$&{level} {edge}=1 td={rise:g}n",
                      "let value = (t_tail - t_sae) * 1e9", worst("t_sae_tail_ns"), "let s3 = value",
                      "let value = (t_q - t_tail) * 1e9", worst("t_tail_q_ns"), "let s4 = value",
                      "let value = (t_dout - t_q) * 1e9", worst("t_q_dout_ns"), "let s5 = value",
                      "let total = (t_dout - t_clk) * 1e9",
                      f"echo \"access read {index} (cycle {cycle}), amplifier {group}: transfer $&tr, clk to wlen $&s1,"
                      f" wlen to sae $&s2, sae to tail on $&s3, tail on to {rising} $&s4, {rising} to dout $&s5, clk to dout $&total ns\""]
    return lines + ["print transfer " + " ".join(STAGES)]


def access():
    """Writes of opposite words to far rows and columns, then reads that move every dout both ways.

    The bench holds the trims at code 16 in test mode instead of calibrating: its runs have no mismatch,
    where calibration holds 15 or 16 (offset bench, tt), and its reads fire on splits far above any
    trimmed offset, so its figures need no calibration; cutting it saves 21 of 37 cycles. The
    whole-macro bench calibrates from reset at every corner and checks 64 reads after it.

    What is cut, and why: the synthesised controller (2,080 of the macro's 4,700 MOSFETs, hd cells) is
    replaced by its RTL in Icarus through d_cosim, as in the offset bench, so that a run holds about
    2.5 GB instead of 3.6 and takes less time. In test mode the controller only holds the codes at tm_code,
    cal low and cal_done high once reset is over; its bridges leave 0.35 ns after a clock edge with 100 ps
    edges into an hd buffer on each net, and its input gates load dout and clk as the synthesised cells
    do. Its static inputs (rst_n, tm_en, tm_code) keep their bench buffers but not the controller's gate
    load, which no figure of this bench sees. The whole-macro bench keeps the synthesised controller.
    """
    words = [(address(0, 0), 0x0), (address(15, 3), 0xF), (address(10, 2), 0x0), (address(5, 1), 0xF)]
    pattern = Pattern()
    pattern.idle(FIRST_TEST_ACCESS)
    for addr, data in words:
        pattern.add(ce=1, we=1, **bits("addr", addr, 6), **bits("din", data, 4))
    order = [words[index % 4] for index in range(6)]
    reads = [pattern.add(ce=1, we=0, **bits("addr", addr, 6)) for addr, _ in order]
    pattern.idle(1)
    stop = len(pattern.cycles) * PERIOD
    nodes = " ".join(f"v(xdut.xslice{g}.na) v(xdut.xslice{g}.nb) v(xdut.xslice{g}.dl) v(xdut.xslice{g}.dlb)"
                     f" v(xdut.xslice{g}.xsa.tail) v(xdut.q{g}) v(xdut.qb{g})" for g in range(4))
    # xtrtol: ngspice lowers trtol to 1 when XSPICE devices are present (offset bench); 7 is its usual value,
    # the one this bench ran at with the synthesised controller
    lines = head("pucram access bench: test mode at code 16, opposite words, reads that move every dout both ways;"
                 " the controller as its RTL", pattern, test_code=16, top="pucram_top_rtl",
                 extra_ports=" ".join(CONTROLLER_NETS), options="xtrtol=7")
    lines += ["* What this bench cuts, and why: the synthesised controller (2,080 of the macro's 4,700 MOSFETs) is",
              "* replaced by its RTL in Icarus through d_cosim, as in the offset bench, so that a run holds about 2.5 GB",
              "* instead of 3.6 and more runs fit the machine at once. In test mode the controller only holds the codes",
              "* at tm_code, cal low and cal_done high once reset is over. Its bridges switch 0.35 ns after a clock",
              "* edge with 100 ps edges into an hd buffer on each net; its input gates on dout and its clock gate on",
              "* clk are kept as loads; its gates on the static rst_n, tm_en and tm_code are left out (no figure here",
              "* sees them). The whole-macro bench keeps the synthesised controller.",
              *top_rtl(), "", *access_controller(), ""]
    # largest step 0.1 ns: at 0.5 ns the four-inverter delayed clock came out 0.13 ns early in one
    # cycle at sf, -40 C, and that read's split at sae was 22 mV against 154 mV at 0.1 ns (160 mV at
    # 0.2 ns), in no more run time (iterations 12127 at 0.5 ns, 10545 at 0.1 ns)
    lines += [tran(stop, largest=0.1),
              f".save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) v(xdut.sae) v(xdut.wlen) {nodes} {cell_saves()}",
              ".control",
              "run",
              "let level_high = 0.9 * v(vdd)[0]",
              "let level_low = 0.1 * v(vdd)[0]",
              "let level_sae = 0.1 * v(vdd)[0]",
              "let level_clk = 0.5 * v(vdd)[0]",
              "let t_access_ns = 0",
              "let sae_split_mv = 1e6",
              *[f"let latch_split{g} = v(xdut.xslice{g}.na) - v(xdut.xslice{g}.nb)" for g in range(4)],
              *mid_rail_check()]
    # no fire comes before the first read in test mode, so dout starts at no known word: it is checked, not timed
    for index, cycle in enumerate(reads):
        rise = cycle * PERIOD + RISE
        expected = order[index][1]
        lines += [f"meas tran t_clk when v(clk)=$&level_clk rise=1 td={rise - 1:g}n",
                  f"meas tran t_sae when v(xdut.sae)=$&level_sae rise=1 td={rise:g}n"]
        for group in range(4):
            sign = 1 if expected >> group & 1 else -1
            lines += [f"meas tran split find latch_split{group} at=$&t_sae",
                      f"let value = {sign} * split * 1000",
                      "let sae_split_mv = sae_split_mv - (sae_split_mv - value) * (value lt sae_split_mv)"]
        if index:
            edge, level = ("rise", "level_high") if expected else ("fall", "level_low")
            for group in range(4):
                lines += [f"meas tran t_dout when v(dout{group})=$&{level} {edge}=1 td={rise:g}n",
                          "let value = (t_dout - t_clk) * 1e9",
                          "let t_access_ns = t_access_ns + (value - t_access_ns) * (value gt t_access_ns)"]
    # read_check linearizes into a new plot, so the timing figures are printed first
    lines += ["print t_access_ns sae_split_mv",
              *access_stages(reads, [data for _, data in order]),
              *read_check(reads, [data for _, data in order], [addr for addr, _ in order]),
              "let access_words_ok = words_ok",
              "print access_words_ok",
              ".endc",
              ".end"]
    return lines


def cell_pattern_ic():
    """A stated starting pattern for every bitcell (checkerboard: q = 1 where row + column is odd)."""
    lines = ["* every bitcell starts from a stated pattern: checkerboard, q = 1 where row + column is odd"]
    for row in range(16):
        for column in range(16):
            q, qb = cell_nodes()[row * 16 + column]
            one = (row + column) % 2
            lines.append(f".ic v({q})={'{vdd}' if one else 0} v({qb})={0 if one else '{vdd}'}")
    return lines


def leak():
    """Calibrated; standby with the clock stopped low and high, after reading 0000 and 1111.

    The 64 writes of the whole-macro pattern are left out: every cell already holds a full level from
    the stated starting pattern (cells_mid_rail checks it), and standby current needs no written data.
    """
    pattern = Pattern()
    pattern.idle(FIRST_ACCESS)
    zero, ones = address(3, 1), address(12, 2)
    pattern.add(ce=1, we=1, **bits("addr", zero, 6), **bits("din", 0x0, 4))
    pattern.add(ce=1, we=1, **bits("addr", ones, 6), **bits("din", 0xF, 4))
    windows, reads = [], []
    for addr, name in ((zero, "0000"), (ones, "1111")):
        reads.append(pattern.add(ce=1, we=0, **bits("addr", addr, 6)))
        for clock in ("low", "high"):
            first = len(pattern.cycles)
            for _ in range(STANDBY_CYCLES):
                pattern.add(ce=0, clock=clock)
            windows.append((clock, name, (first + STANDBY_CYCLES - 3) * PERIOD, (first + STANDBY_CYCLES) * PERIOD))
        pattern.idle(1)
    stop = len(pattern.cycles) * PERIOD
    lines = head("pucram leak bench: calibrated, clock stopped low and high with dout 0000 and 1111", pattern)
    lines += ["* no 64-word write pattern: the cells hold the stated starting pattern, two words are written for dout"]
    lines += [tran(stop),
              f".save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(vdd) i(vdd) {cell_saves()}"]
    for index, (clock, name, start, end) in enumerate(windows):
        lines.append(f"* standby {index}: clock stopped {clock}, dout {name}, averaged over the last 30 ns of {STANDBY_CYCLES * PERIOD:g} ns")
    lines += [".control",
              "run",
              *[f"meas tran i_standby{index} avg i(vdd) from={start:g}n to={end:g}n" for index, (_, _, start, end) in enumerate(windows)],
              *[f"let i_standby_ua = -i_standby{index} * 1e6\nprint i_standby_ua" for index in range(len(windows))],
              *mid_rail_check(),
              *read_check(reads, [0x0, 0xF]),
              "let leak_reads_ok = words_ok",
              "print leak_reads_ok",
              ".endc",
              ".end"]
    return lines


# supply of each block in the power bench: instance-name prefix of cells/gen_top.py, and the block
SUPPLIES = [("xff_", "flops"), ("xrowdec", "rowdec"), ("xcoldec", "coldec"), ("xctrl", "ctrl"), ("xsaedly", "saedly"),
            ("xarray", "array"), ("xslice", "slices"), ("xwdrv", "wdrv"), ("xdout", "dout"), ("xcal", "controller")]


def top_with_supplies():
    """cells/gen_top.py's macro with each block's vdd pin on a net of its own, fed through a 0 V source (an ammeter)."""
    spec = importlib.util.spec_from_file_location("gen_top", Path(__file__).resolve().parent.parent / "cells" / "gen_top.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    lines = []
    for line in module.netlist().splitlines():
        if line.startswith(".subckt pucram_top "):
            line = line.replace("pucram_top", "pucram_top_supplies", 1)
            lines += [line, "* 0 V sources: the supply current of each block, for the power bench only"]
            lines += [f"v_{block} vdd vdd_{block} 0" for _, block in SUPPLIES]
            continue
        if line.startswith(".ends"):
            line = ".ends pucram_top_supplies"
        elif line.startswith("x"):
            block = next(block for prefix, block in SUPPLIES if line.startswith(prefix))
            words = line.split()
            words[words.index("vdd")] = f"vdd_{block}"
            line = " ".join(words)
        elif line.startswith("*"):
            line = line.replace("typed out by cells/gen_top.py; edit that script, not this file",
                                "cells/gen_top.py's netlist with a supply net a block, typed out by benches/gen_benches.py")
        lines.append(line)
    return lines


def power():
    """Supply power of each block over the macro bench's alternating read/write window, at one corner.

    Test mode at code 16 in place of calibration (this figure needs held codes, not the search), then the
    macro bench's 16 alternating cycles on the stated cell pattern. Each block's vdd pin is fed through
    its own 0 V source; the total is the macro's supply, as p_rw_uw in the macro bench.
    """
    writes = write_pattern()
    order = read_order(writes)
    pattern = Pattern()
    pattern.idle(FIRST_TEST_ACCESS)
    power_from = len(pattern.cycles)
    for index in range(8):
        read_addr, write_addr = order[(index * 9) % 64], writes[(index * 13 + 5) % 64][0]
        pattern.add(ce=1, we=0, **bits("addr", read_addr, 6))
        pattern.add(ce=1, we=1, **bits("addr", write_addr, 6), **bits("din", (index * 5 + 9) & 0xF ^ 0x5, 4))
    power_to = len(pattern.cycles)
    pattern.idle(1)
    stop = len(pattern.cycles) * PERIOD
    lines = head("pucram power bench: supply power by block over alternating reads and writes", pattern, 16, "pucram_top_supplies")
    lines += top_with_supplies()
    window = f"from={power_from * PERIOD + RISE:g}n to={power_to * PERIOD + RISE:g}n"
    lines += [tran(stop),
              ".save v(vdd) i(vdd) " + " ".join(f"i(v.xdut.v_{block})" for _, block in SUPPLIES) + f" {cell_saves()}",
              ".control",
              "run",
              f"meas tran i_rw avg i(vdd) {window}",
              "let p_rw_uw = -i_rw * v(vdd)[0] * 1e6",
              "print p_rw_uw"]
    for _, block in SUPPLIES:
        lines += [f"meas tran i_{block} avg i(v.xdut.v_{block}) {window}",
                  f"let p_{block}_uw = i_{block} * v(vdd)[0] * 1e6",
                  f"print p_{block}_uw"]
    lines += ["let p_blocks_uw = " + " + ".join(f"p_{block}_uw" for _, block in SUPPLIES),
              "print p_blocks_uw",
              *mid_rail_check(),
              ".endc",
              ".end"]
    return lines


def main(folder):
    folder = Path(folder)
    (folder / "power.sp").write_text("\n".join(power()) + "\n")
    (folder / "macro.sp").write_text("\n".join(macro()) + "\n")
    (folder / "access.sp").write_text("\n".join(access()) + "\n")
    (folder / "leak.sp").write_text("\n".join(leak()) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
