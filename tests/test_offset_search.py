"""Tests of the offset bench's test-mode searches (benches/gen_offset.py), run in ngspice on amplifiers
drawn as sources with a known offset at each code: the split at sae is a known ratio of the applied
split, and sa_q says whether that split lies above the code's offset."""

import argparse
import os
import re
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gen_offset as gen  # noqa: E402

SETTINGS = argparse.Namespace(resolution=gen.RESOLUTION_MV, settle=0, trace=False)

# Each amplifier: offset at code 16 (mV), step a code (mV, raising the code lowers the offset), an extra
# jump at the 15/16 carry (mV), and the ratio of split at sae to applied split.
AMPLIFIERS = [
    (3.3, 1.9, 0.0, 0.22),  # the bench's first guess of a step (STEP0_MV), as the far-plate trim at tt
    (-12.05, 2.1, 0.0, 0.30),  # a ratio far from the first guess
    (0.02, 2.5, 4.0, 0.15),  # a carry 4 mV off its prediction: the window must widen
    (30.0, 2.3, 0.0, 0.22),  # beyond code 16's half-width
]


def offset_mv(g, code):
    os16, step, jump, _ = AMPLIFIERS[g]
    return os16 - step * (code - 16) + jump * (code < 16)


def deck(amplifiers=AMPLIFIERS, cut_at=6.0, sae_at=6.5, control=None, history_mv=0.0):
    """A deck with the bench's drivers' names: vsbl/vsblb per group, tm_code sources, code nets, sae, cut, dout.

    Its control is the offset bench's test-mode slots, or the lines given. With history_mv, each read's
    split at sae is shifted by that much, down after a read that dl won and up after one it lost (the
    amplifier's decision is held by two switched capacitors, late in the high half and early in the low).
    As in the macro, dout holds the decision taken while sae is high, until the next read's sae."""
    lines = ["offset search test", "vdd vdd 0 1.8",
             f"vsae sae 0 pulse(0 1.8 {sae_at:g}n 0.1n 0.1n 2n 10n)",
             f"vcut cut 0 pulse(0 1.8 {cut_at:g}n 0.1n 0.1n 2n 10n)",
             "vhold1 hold1 0 pulse(0 1 9.6n 0.01n 0.01n 0.2n 10n)",
             "vhold2 hold2 0 pulse(0 1 1n 0.01n 0.01n 0.2n 10n)",
             ".model hold sw vt=0.5 vh=0.1 ron=10 roff=1e13"]
    for bit in range(5):
        lines.append(f"vtm_code{bit} tm_code{bit} 0 dc {1.8 if 16 >> bit & 1 else 0}")
    lines += [".subckt amp sbl sblb c0 c1 c2 c3 c4 q hold1 hold2 sae os16=0 step=0 jump=0 ratio=0",
              "s1 q m1 hold1 0 hold", "cm1 m1 0 1p", "rm1 m1 0 1e9",
              "s2 m1 m2 hold2 0 hold", "cm2 m2 0 1p", "rm2 m2 0 1e9",
              f"bhist hist 0 v = {history_mv:g}m * (1 - 2 * (v(m2) > 0.9))",
              "edl dl hist sbl 0 {ratio}", "edlb dlb 0 sblb 0 {ratio}",
              "bcode code 0 v = (v(c0) > 0.9) + 2 * (v(c1) > 0.9) + 4 * (v(c2) > 0.9) + 8 * (v(c3) > 0.9) + 16 * (v(c4) > 0.9)",
              "bos os 0 v = (os16 - step * (v(code) - 16) + jump * (v(code) < 15.5)) * 1m",
              "bq qc 0 v = 0.9 + 0.9 * tanh((v(dl) - v(dlb) - v(os)) / 1u)",
              "s0 qc qh sae 0 hold", "cq qh 0 1p", "rq qh 0 1e9", "eq q 0 qh 0 1",
              ".ends"]
    for g, (os16, step, jump, ratio) in enumerate(amplifiers):
        lines += [f"vsbl{g} sbl{g} 0 dc 1.8", f"vsblb{g} sblb{g} 0 dc 1.8",
                  *[f"r{g}_{b} tm_code{b} code{g}_{b} 1k" for b in range(5)],
                  f"xslice{g} sbl{g} sblb{g} " + " ".join(f"code{g}_{b}" for b in range(5))
                  + f" dout{g} hold1 hold2 sae amp os16={os16:g} step={step:g} jump={jump:g} ratio={ratio:g}"]
    if control is not None:
        return "\n".join(lines + control + [".end"]) + "\n"
    plan = gen.plan_indices(gen.SLOTS)
    lines += gen.begin(200)
    lines += gen.slots("", SETTINGS, plan)
    for index in range(len(plan)):
        for g in range(gen.GROUPS):
            k = index * gen.GROUPS + g
            lines += [f"let e1 = os[{k}] * 1000", f"let e2 = valid[{k}]",
                      f"echo \"slot {index} amplifier {g}: $&e1 valid $&e2 reads $&n{g}\""]
    lines += ["echo \"reads end\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b"], input=text, capture_output=True, text=True, timeout=300)
    out = result.stdout + result.stderr
    errors = [line for line in out.splitlines() if line.lower().startswith("error")]
    if errors:
        raise RuntimeError(f"ngspice: {errors[0]}")
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"slot (\d+) amplifier (\d): (\S+) valid (\S+)", line)
        if match:
            found[(int(match.group(1)), int(match.group(2)))] = (float(match.group(3)), float(match.group(4)))
    if not found:
        raise RuntimeError(f"no searches: {out[-800:]}")
    reads = {(int(m.group(1)), int(m.group(2))): int(m.group(3))
             for m in re.finditer(r"code (\d+) amplifier (\d): flips between .*; (\d+) reads, valid", result.stdout)}
    return found, reads


@pytest.fixture(scope="module")
def known():
    return run(deck())


def test_offsets_at_every_slot(known):
    found, _ = known
    for index, (code, _, _, _, side) in enumerate(gen.SLOTS):
        for g in range(gen.GROUPS):
            need = side == 0 or (side > 0) == (found[(0, g)][0] > 0)
            value, valid = found[(index, g)]
            if not need:
                continue
            assert valid == 1, (code, g)
            # the middle of a bracket no wider than the resolution
            assert value == pytest.approx(offset_mv(g, code), abs=gen.RESOLUTION_MV / 2 + 0.01), (code, g)


def test_end_code_follows_the_sign(known):
    found, _ = known
    slot = {code: index for index, (code, *_) in enumerate(gen.SLOTS)}
    # amplifiers 0, 2 and 3 are positive at code 16 (range at code 31), amplifier 1 negative (code 0)
    assert [found[(slot[31], g)][1] for g in range(4)] == [1, 0, 1, 1]
    assert [found[(slot[0], g)][1] for g in range(4)] == [0, 1, 0, 0]


def test_reads_when_the_prediction_holds(known):
    # predictions within their half-widths end in log2(2u / 0.2 mV) reads: 25.6 mV in 8, 12.8 mV in 7, 1.6 mV in 4
    _, reads = known
    assert reads[(16, 0)] == 8
    assert reads[(31, 0)] == 7
    assert reads[(0, 1)] == 7
    assert reads[(15, 0)] == 4
    assert reads[(15, 1)] == 4
    # amplifier 2's code 15 lies 4 mV beyond its prediction (the carry's jump): more reads, still found (first test)
    assert reads[(15, 2)] > 4


READS_WHEN_PREDICTED = {16: 8, 31: 7, 0: 7, 15: 4}


def test_searches_end_with_a_history_shift():
    # a read's split moved 0.1 mV by the decision before it (0.05 mV at tt in the bench) must not hold a
    # search in a cycle of reads that land outside its window: every slot ends, at the right offset
    found, reads = run(deck(history_mv=0.1))
    test_offsets_at_every_slot((found, reads))
    # amplifiers 0 and 1 lie inside every window: at most two reads over log2(2u / 0.2 mV)
    for (code, g), count in reads.items():
        if g in (0, 1):
            assert count <= READS_WHEN_PREDICTED[code] + 2, (code, g, count)


def slot_vectors(title, os_mv, valid):
    """The start of an ngspice control run that holds os_mv[slot][g] (as V) and valid[slot][g] as the
    vectors os and valid, in the order of gen.SLOTS."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    flat = [os_mv[slot][g] / 1000 for slot in range(len(gen.SLOTS)) for g in range(gen.GROUPS)]
    flags = [valid[slot][g] for slot in range(len(gen.SLOTS)) for g in range(gen.GROUPS)]
    return [title, "v1 a 0 1", "r1 a 0 1k", ".control", "op",
            "compose os values " + " ".join(f"({value:.6g})" for value in flat),
            "compose valid values " + " ".join(str(flag) for flag in flags)]


def held(os_mv, valid, codes):
    """pred (mV) and u (mV) of the held code's search for each amplifier, from ngspice, with the test-mode
    offsets os_mv[slot][g] and validity valid[slot][g] in the order of gen.SLOTS and the held codes given."""
    lines = [*slot_vectors("held prediction test", os_mv, valid),
             *[f"let held{g} = {codes[g]}" for g in range(gen.GROUPS)]]
    for g in range(gen.GROUPS):
        lines += gen.held_prediction(g)
        lines += [f"let e1 = pred{g} * 1000", f"let e2 = u{g} * 1000", f"echo \"held {g}: $&e1 $&e2\""]
    lines += [".endc", ".end"]
    out = subprocess.run(["ngspice", "-b"], input="\n".join(lines), capture_output=True, text=True, timeout=60).stdout
    found = {int(m.group(1)): (float(m.group(2)), float(m.group(3))) for m in re.finditer(r"held (\d): (\S+) (\S+)", out)}
    if len(found) != gen.GROUPS:
        raise RuntimeError(out[-800:])
    return found


def known_slots():
    """The known amplifiers' offsets at the slots' codes; amplifier 1 is negative (code 0 searched, not 31)."""
    slots = [code for code, *_ in gen.SLOTS]
    os_mv = [[offset_mv(g, code) for g in range(gen.GROUPS)] for code in slots]
    valid = [[1] * gen.GROUPS for _ in slots]
    valid[slots.index(31)][1] = 0
    valid[slots.index(0)] = [0, 1, 0, 0]
    return os_mv, valid


def test_held_prediction_follows_the_searched_half():
    os_mv, valid = known_slots()
    codes = [20, 9, 16, 12]
    found = held(os_mv, valid, codes)
    # amplifier 0 (step 1.9) at 20: 3.3 - 4 x 1.9; amplifier 1 (step 2.1, from codes 0 and 15) at 9: -12.05 + 7 x 2.1;
    # amplifier 2 at a measured code; amplifier 3 (step 2.3, from 16 and 31) below 15: os(15) + 3 x 2.3
    assert found[0][0] == pytest.approx(3.3 - 4 * 1.9, abs=1e-3)
    assert found[1][0] == pytest.approx(-12.05 + 7 * 2.1, abs=1e-3)
    assert found[2][0] == pytest.approx(0.02, abs=1e-3)
    assert found[3][0] == pytest.approx(offset_mv(3, 15) + 3 * 2.3, abs=1e-3)
    # the smaller half-width at a measured code only
    assert [found[g][1] for g in range(4)] == [pytest.approx(gen.HELD_HALF_MV[1]), pytest.approx(gen.HELD_HALF_MV[1]),
                                              pytest.approx(gen.HELD_HALF_MV[0]), pytest.approx(gen.HELD_HALF_MV[1])]


def test_held_prediction_step_sign_in_both_halves():
    # a positive amplifier held above 16 and a negative one held below 15 lie closer to 0 mV than code 16 did
    os_mv, valid = known_slots()
    found = held(os_mv, valid, [17, 10, 16, 31])
    assert found[0][0] < 3.3 and found[1][0] > -12.05
    assert found[3][1] == pytest.approx(gen.HELD_HALF_MV[0])  # code 31 searched for amplifier 3


def test_read_after_sae_voids():
    # a source cut off after sae is no read: every slot is void
    found, _ = run(deck(cut_at=7.0, sae_at=6.5))
    assert all(valid == 0 for _, valid in found.values())


def test_drift_reads_each_held_code():
    # the drift run's reading end: each amplifier's offset at its own held code, amplifiers sharing a code
    # searched together; held codes 16, 12, 16, 20 put the offsets at 3.3, -3.65, 0.02 and 20.8 mV
    held = [16, 12, 16, 20]
    settings = argparse.Namespace(resolution=gen.RESOLUTION_MV, settle=0, trace=False)
    text = deck(control=gen.drift_read_control(settings, held))
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    out = subprocess.run(["ngspice", "-b"], input=text, capture_output=True, text=True, timeout=300).stdout
    for g in range(gen.GROUPS):
        match = re.search(rf"drift amplifier {g}: (\S+) mV valid (\S+)", out)
        assert match, out[-800:]
        assert float(match.group(2)) == 1
        assert float(match.group(1)) == pytest.approx(offset_mv(g, held[g]), abs=gen.RESOLUTION_MV / 2 + 0.01)


def test_drift_ends():
    assert gen.ends("125,1.62/-40,1.62") == [(125.0, 1.62), (-40.0, 1.62)]
    with pytest.raises(Exception):
        gen.ends("125")
    with pytest.raises(ValueError):
        gen.ends("hot,1.62")


def test_drift_log_readers():
    text = "drift calibration: cal_done 1, held codes 17 15 19 11\n"
    assert gen.held_codes(text) == [17, 15, 19, 11]
    with pytest.raises(SystemExit):
        gen.held_codes(text.replace("cal_done 1", "cal_done 0"))  # calibration not ended
    with pytest.raises(SystemExit):
        gen.held_codes("drift calibration: cal_done 1, held codes 17 15 19\n")  # one missing
    with pytest.raises(SystemExit):
        gen.held_codes("drift calibration: cal_done 1, held codes 17 15 19 33\n")  # not a code
    reads = "".join(f"drift amplifier {g}: {v} mV valid 1\n" for g, v in enumerate([-1.5, 2.25, 0.125, -7.75]))
    assert gen.drift_offsets(reads) == [-1.5, 2.25, 0.125, -7.75]
    with pytest.raises(SystemExit):
        gen.drift_offsets(reads.replace("2.25 mV valid 1", "2.25 mV valid 0"))
    with pytest.raises(SystemExit):
        gen.drift_offsets(reads.split("drift amplifier 3")[0])


def figures(os_mv, valid, held_mv, held_ok):
    """The four figures of each amplifier from ngspice (gen.figure_lines), with the test-mode offsets and
    validity in the order of gen.SLOTS and the held code's bracket (mV) and validity."""
    lines = slot_vectors("figures test", os_mv, valid)
    for g in range(gen.GROUPS):
        lines += [f"let lo{g} = ({held_mv[g][0]:g}) * 1m", f"let hi{g} = ({held_mv[g][1]:g}) * 1m", f"let ok{g} = {held_ok[g]}"]
    for g in range(gen.GROUPS):
        lines += gen.figure_lines(g)
    lines += [".endc", ".end"]
    out = subprocess.run(["ngspice", "-b"], input="\n".join(lines), capture_output=True, text=True, timeout=60).stdout
    found = {}
    for name in gen.FIGURES:
        found[name] = [float(value) for value in re.findall(rf"^{name} = (\S+)", out, re.M)]
        if len(found[name]) != gen.GROUPS:
            raise RuntimeError(out[-800:])
    return found


def known_figures(valid_override=None):
    slots = [code for code, *_ in gen.SLOTS]
    os_mv = [[offset_mv(g, code) for g in range(gen.GROUPS)] for code in slots]
    valid = [[1] * gen.GROUPS for _ in slots]
    valid[slots.index(31)][1] = 0  # amplifier 1 is negative: code 0 searched, not 31
    valid[slots.index(0)] = [0, 1, 0, 0]
    for (code, g), flag in (valid_override or {}).items():
        valid[slots.index(code)][g] = flag
    return figures(os_mv, valid, [(-0.1, 0.1), (0.2, 0.4), (-0.5, -0.3), (1.0, 1.2)], [1, 1, 1, 1])


def test_figures_known_answers():
    found = known_figures()
    assert found["raw_offset_mv"] == pytest.approx([3.3, 12.05, 0.02, 30.0], abs=1e-3)
    assert found["cal_offset_mv"] == pytest.approx([0.0, 0.3, 0.4, 1.1], abs=1e-3)
    # the 15/16 carry or the searched half's mean step, the larger: amplifier 2's carry holds a 4 mV jump
    assert found["trim_step_mv"] == pytest.approx([1.9, 2.1, 6.5, 2.3], abs=1e-3)
    # range margin on the offset's side: -os(31) for positive amplifiers, os(0) for the negative one
    assert found["range_margin_mv"] == pytest.approx([-offset_mv(0, 31), offset_mv(1, 0), -offset_mv(2, 31),
                                                      -offset_mv(3, 31)], abs=1e-3)


def test_mean_step_counts_when_the_carry_is_small():
    # a carry step smaller than the half's mean step: the mean is the figure
    slots = [code for code, *_ in gen.SLOTS]
    os_mv = [[offset_mv(0, code)] * gen.GROUPS for code in slots]
    os_mv[slots.index(15)] = [offset_mv(0, 16) + 0.5] * gen.GROUPS  # a 0.5 mV carry against 1.9 mV steps
    valid = [[1] * gen.GROUPS for _ in slots]
    valid[slots.index(0)] = [0] * gen.GROUPS
    found = figures(os_mv, valid, [(0, 0.2)] * 4, [1] * 4)
    assert found["trim_step_mv"] == pytest.approx([1.9] * 4, abs=1e-3)


def test_a_void_search_voids_its_figures():
    found = known_figures({(15, 0): 0, (31, 3): 0, (16, 2): 0})
    assert found["trim_step_mv"][0] == 999 and found["trim_step_mv"][1] == pytest.approx(2.1, abs=1e-3)
    assert found["range_margin_mv"][3] == -999
    assert found["raw_offset_mv"][2] == 999
