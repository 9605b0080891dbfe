"""Tests of the offset and curve decks' settings as benches/gen_offset.py types them out."""

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gen_offset as gen  # noqa: E402

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")


def option_line(text):
    lines = [line for line in text.splitlines() if line.startswith(".option klu")]
    assert len(lines) == 1, lines
    return lines[0]


def test_committed_decks_are_the_generators(tmp_path):
    # the committed offset and curve decks are what the script types out with its defaults
    gen.main(["--out", str(tmp_path)])
    for name in ("offset.sp", "curve.sp"):
        made = (tmp_path / name).read_text()
        committed = open(os.path.join(BENCHES, name)).read()
        # the cells' relative path differs with the folder; everything else must match line for line
        strip = re.compile(r"^\.include \S*cells/", re.M)
        assert strip.sub(".include cells/", made) == strip.sub(".include cells/", committed), name


def test_integration_setting(tmp_path):
    # gear by default, at reltol 1e-4, xtrtol 7, bypass on; --method trap changes that word alone
    gen.main(["--out", str(tmp_path / "gear")])
    gen.main(["--out", str(tmp_path / "trap"), "--method", "trap"])
    trap = (tmp_path / "trap" / "offset.sp").read_text()
    gear = (tmp_path / "gear" / "offset.sp").read_text()
    assert option_line(trap) == ".option klu bypass=1 method=trap xtrtol=7 reltol=0.0001"
    assert option_line(gear) == ".option klu bypass=1 method=gear xtrtol=7 reltol=0.0001"
    differ = [(a, b) for a, b in zip(trap.splitlines(), gear.splitlines()) if a != b]
    assert differ == [(option_line(trap), option_line(gear))]


def test_method_must_be_known(tmp_path):
    with pytest.raises(SystemExit):
        gen.main(["--out", str(tmp_path), "--method", "euler"])
    assert not (tmp_path / "offset.sp").exists()


def test_first_read_in_cycle_3():
    # test mode: cal_done rises at 30 ns, so the transient first halts 2 ns into cycle 3 (32 ns), where the
    # first search sets its splits; the read is at that cycle's rise (35 ns)
    lines = gen.begin(100)
    assert "stop when time > 32n" in lines
    assert "let cyc = 3" in lines
    assert gen.cycle_time("(cyc - 1)", gen.RISE) == "(cyc - 1) * 10n + 5n"


def test_end_code_and_carry_predictions():
    # the end codes are predicted 15 (31) or 16 (0) mid-guess steps of 1.7 mV from code 16, on the offset's side;
    # code 15 one mean step above code 16, the step taken from whichever end code the amplifier searched
    plan = gen.plan_indices(gen.SLOTS)
    assert [slot[0] for slot in plan] == [16, 31, 0, 15]
    code, terms, const, half, side = plan[1]
    assert terms == [(0, 1)] and const == pytest.approx(-25.5) and half == 12.8 and side == 1
    code, terms, const, half, side = plan[2]
    assert terms == [(0, 1)] and const == pytest.approx(27.2) and half == 12.8 and side == -1
    code, terms, const, half, side = plan[3]
    assert side == 0 and half == 1.6 and const == 0
    assert terms == [(0, 1), (0, pytest.approx(1 / 15), 1), (1, pytest.approx(-1 / 15), 1),
                     (0, pytest.approx(-1 / 16), 2), (2, pytest.approx(1 / 16), 2)]


def test_only_the_figures_codes_are_searched():
    # the bench's floor: code 16, the end codes, one carry; nothing else in test mode
    assert sorted(code for code, *_ in gen.SLOTS) == [0, 15, 16, 31]
    assert gen.CARRIES == [(15, 16)]
    deck = open(os.path.join(BENCHES, "offset.sp")).read()
    assert "print cycles" in deck


def test_method_check_decks(tmp_path):
    # make method: the deck in both methods with searches to 0.05 mV, differing in the method alone, and a
    # configuration naming both
    gen.main(["--method-check", str(tmp_path)])
    trap = (tmp_path / "trap" / "offset.sp").read_text()
    gear = (tmp_path / "gear" / "offset.sp").read_text()
    assert "method=trap" in option_line(trap) and "method=gear" in option_line(gear)
    differ = [(a, b) for a, b in zip(trap.splitlines(), gear.splitlines()) if a != b]
    assert differ == [(option_line(trap), option_line(gear))]
    committed = open(os.path.join(BENCHES, "offset.sp")).read()
    # searches end at 0.05 mV (1.001 x, in volts) rather than the committed 0.25 mV
    assert "5.005e-05" in trap and "5.005e-05" not in committed and "0.00025025" in committed
    config = (tmp_path / "method.toml").read_text()
    assert 'include = "signoff/pucram.toml"' in config
    assert 'name = "method_trap"' in config and 'name = "method_gear"' in config


def test_stepping_rescued_by_a_later_method_is_no_error():
    log = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
          "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    assert gen.ngspice_errors(log) == []


def test_stepping_that_no_method_rescued_is_an_error():
    log = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n" \
          "Warning: source stepping failed\nError: no convergence in operating point\n"
    errors = gen.ngspice_errors(log)
    assert "Warning: source stepping failed" in errors
    assert "Error: no convergence in operating point" in errors
    assert len(errors) == 4


def test_other_failures_and_errors_void_the_run():
    assert gen.ngspice_errors("Error: unknown subckt: x1\n") == ["Error: unknown subckt: x1"]
    assert "tran failed" in gen.ngspice_errors("doAnalyses: TRAN:  Timestep too small; trouble with node\ntran failed\n")
    assert gen.ngspice_errors("") == []
