"""Tests of the access bench's stage times and transfer (benches/gen_benches.py, access_stages), run in ngspice
on the read path's nets drawn as piecewise-linear sources with known edges, under the macro's instance names."""

import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gen_benches as gen  # noqa: E402

VDD = 1.8
EDGE = 0.2  # ns, every drawn edge is a straight ramp this long
READS = [1, 2, 3]  # cycles; the first read is checked, not timed, as in the bench
WORDS = [0x0, 0xF, 0x0]
# where each edge starts, ns after the read's clock rise: the crossing times follow from the ramp
BASE = {"wlen": 0.5, "sae": 1.5, "tail": 1.8, "q": 2.2, "dout": 2.8}


def crossing(start, level):
    """Time a ramp starting at start (ns) crosses level, as a share of its swing."""
    return start + level * EDGE


def ramps(points, initial):
    """PWL text from (start ns, new level) steps, each a ramp of EDGE."""
    out, level = [(0.0, initial)], initial
    for start, value in sorted(points):
        out += [(start, level), (start + EDGE, value)]
        level = value
    return "pwl(" + " ".join(f"{t:.4f}n {v:g}" for t, v in out) + ")"


def deck(shift=None, splits=None, missing=None):
    """A deck whose edges start at BASE plus shift[(read, net, group)] ns; splits[(read, group)] = (na - nb,
    dl - dlb) in volts with the word's sign (default 50 and 250 mV). missing names a net left out."""
    shift, splits = shift or {}, splits or {}

    def at(read, net, group=0):
        return READS[read] * gen.PERIOD + gen.RISE + BASE[net] + shift.get((read, net, group), 0.0)

    top = {"wlen": [], "sae": []}
    for read in range(len(READS)):
        for net in top:
            top[net] += [(at(read, net), VDD), (at(read, net) + 2.0, 0.0)]
    lines = []
    for group in range(4):
        tail, q, qb, na, nb, dl, dlb, dout = [], [], [], [], [], [], [], []
        level = 0.0
        for read, word in enumerate(WORDS):
            one = word >> group & 1
            rise = READS[read] * gen.PERIOD + gen.RISE
            tail += [(at(read, "tail", group), 0.0), (at(read, "tail", group) + 2.5, VDD)]
            (q if one else qb).extend([(at(read, "q", group), VDD), (at(read, "q", group) + 2.5, 0.0)])
            sign = 1 if one else -1
            n_split, d_split = splits.get((read, group), (0.05 * sign, 0.25 * sign))
            for pair, split in ((na, nb), n_split), ((dl, dlb), d_split):
                first, second = pair
                first += [(rise, VDD - max(0.0, -split)), (rise + 3.0, VDD)]
                second += [(rise, VDD - max(0.0, split)), (rise + 3.0, VDD)]
            if one != level:
                dout.append((at(read, "dout", group), VDD * one))
                level = one
        lines += [f".subckt sa{group} ground", f"vtail tail ground {ramps(tail, VDD)}", "rtail tail ground 1k", ".ends",
                  f".subckt slice{group} ground",
                  *[f"v{name} {name} ground {ramps(points, VDD)}\nr{name} {name} ground 1k"
                    for name, points in (("na", na), ("nb", nb), ("dl", dl), ("dlb", dlb))
                    if not (missing == "na" and name == "na")],
                  f"xsa ground sa{group}", ".ends",
                  f"vdout{group} dout{group} 0 {ramps(dout, 0.0)}", f"rdout{group} dout{group} 0 1k"]
        top[f"q{group}"], top[f"qb{group}"] = q, qb
    lines += [".subckt top ground",
              *[f"v{net} {net} ground {ramps(points, 0.0)}\nr{net} {net} ground 1k" for net, points in top.items()
                if net != missing],
              *[f"xslice{group} ground slice{group}" for group in range(4)], ".ends", "xdut 0 top"]
    stop = (READS[-1] + 1) * gen.PERIOD
    return ["access stage measurement test", f"vdd vdd 0 {VDD}", "rvdd vdd 0 1k",
            f"vclk clk 0 pulse(0 {VDD} {gen.RISE - 0.05:g}n 0.1n 0.1n {gen.PERIOD / 2 - 0.1:g}n {gen.PERIOD:g}n)",
            "rclk clk 0 1k", *lines, f".tran 10p {stop:g}n", ".control", "run",
            *gen.access_stages(READS, WORDS), ".endc", ".end"]


def run(**kwargs):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b"], input="\n".join(deck(**kwargs)), capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    # as in sign-off, an ngspice error or a failed measure voids the run
    errors = [line for line in text.splitlines() if line.lower().startswith("error") or "failed" in line.lower()]
    if errors:
        raise RuntimeError(f"ngspice: {errors[0]}")
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in ["transfer", *gen.STAGES]:
            figures[words[0].strip()] = float(words[1])
    if len(figures) != 6:
        raise RuntimeError(f"figures missing: {text[-800:]}")
    reads = [line for line in result.stdout.splitlines() if line.startswith("access read")]
    return figures, reads


def expected_stages(shift=None):
    """The five stages' worst values over the timed reads, from the ramps' crossing times."""
    shift = shift or {}
    worst = {stage: -1e9 for stage in gen.STAGES}
    for read in range(1, len(READS)):
        def t(net, group=0, level=0.5):
            return BASE[net] + shift.get((read, net, group), 0.0) + level * EDGE
        clk = 0.0  # the clock's half-supply crossing is at the rise
        for group in range(4):
            one = WORDS[read] >> group & 1
            values = [t("wlen") - clk, t("sae") - t("wlen"), t("tail", group, 1 - gen.TAIL_ON) - t("sae"),
                      t("q", group) - t("tail", group, 1 - gen.TAIL_ON), t("dout", group, 0.9) - t("q", group)]
            assert one in (0, 1)
            for stage, value in zip(gen.STAGES, values):
                worst[stage] = max(worst[stage], value)
    return worst


def test_known_stages_and_transfer():
    figures, reads = run()
    for stage, value in expected_stages().items():
        assert figures[stage] == pytest.approx(value, abs=0.003), stage
    assert figures["transfer"] == pytest.approx(0.2, rel=0.01)
    # a line for each read and amplifier; the first read is not timed
    assert len(reads) == 12
    assert "not timed" in reads[0] and "clk to dout" in reads[4]


def test_stages_add_up_to_clock_to_dout():
    _, reads = run()
    line = reads[4]
    numbers = [float(word.strip(",")) for word in line.split(":")[1].replace("ns", "").split()
               if word.strip(",").replace(".", "").replace("-", "").isdigit()]
    transfer, *stages, total = numbers
    assert sum(stages) == pytest.approx(total, abs=0.002)


@pytest.mark.parametrize("slow_read", [1, 2])
def test_worst_read_in_both_orders(slow_read):
    # one read's tail turns on 0.3 ns later on amplifier 2 and its sae 0.2 ns later: the later read is the worst
    shift = {(slow_read, "tail", 2): 0.3, (slow_read, "sae", 0): 0.2, (slow_read, "q", 2): 0.5, (slow_read, "dout", 2): 0.5}
    figures, _ = run(shift=shift)
    for stage, value in expected_stages(shift).items():
        assert figures[stage] == pytest.approx(value, abs=0.003), stage
    # sae 0.2 ns later and the tail 0.3: wlen to sae 1.0 + 0.2 ns, sae to tail on 0.22 + 0.1 ns
    assert figures["t_wlen_sae_ns"] == pytest.approx(1.2, abs=0.003)
    assert figures["t_sae_tail_ns"] == pytest.approx(0.32, abs=0.003)


@pytest.mark.parametrize("read", [0, 2])
def test_smallest_transfer_in_both_orders(read):
    # 30 mV on 250 mV (0.12) in one read, 50 on 250 in the others; a read that is not timed still counts
    figures, _ = run(splits={(read, 1): (-0.03, -0.25)})
    assert figures["transfer"] == pytest.approx(0.12, rel=0.01)


def test_latch_split_against_the_data_line_split_is_negative():
    # na - nb of the other sign than dl - dlb: the transfer is negative, and the smallest
    figures, _ = run(splits={(1, 3): (-0.05, 0.25)})
    assert figures["transfer"] == pytest.approx(-0.2, rel=0.01)


def test_tail_that_never_turns_on_fails():
    # the tail node of one amplifier held at vdd: its measure fails, which voids the run
    shift = {(read, "tail", 0): 100.0 for read in range(len(READS))}
    with pytest.raises(RuntimeError):
        run(shift=shift)


@pytest.mark.parametrize("net", ["wlen", "na"])
def test_missing_net_fails(net):
    with pytest.raises(RuntimeError):
        run(missing=net)
