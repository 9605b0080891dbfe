"""Tests of the SNM measurement (measure/snm.py) on curves with known answers."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import snm  # noqa: E402

VDD = 1.8


def steep_inverter(sweep, threshold, width=0.0005):
    """An almost ideal inverter: vdd below threshold, 0 above, switching over a few mV."""
    return VDD / (1.0 + np.exp(np.clip((sweep - threshold) / width, -60.0, 60.0)))


def curves(first_threshold, second_threshold):
    sweep = np.linspace(0.0, VDD, 3601)
    return sweep, steep_inverter(sweep, first_threshold), steep_inverter(sweep, second_threshold)


def test_symmetric_step_inverters_give_half_supply():
    # two ideal inverters switching at vdd/2: each lobe holds a square of side vdd/2
    assert snm.static_noise_margin(*curves(0.9, 0.9)) == pytest.approx(0.9, abs=0.01)


def test_unequal_lobes_in_both_orders():
    # first inverter switching at t1, second at t2: the lobes hold min(t1, vdd - t2)
    # and min(vdd - t1, t2); with 0.6 and 0.9 they are 0.6 and 0.9
    upper, lower = snm.lobe_squares(*curves(0.6, 0.9))
    assert upper == pytest.approx(0.6, abs=0.01)
    assert lower == pytest.approx(0.9, abs=0.01)
    upper, lower = snm.lobe_squares(*curves(0.9, 0.6))
    assert upper == pytest.approx(0.9, abs=0.01)
    assert lower == pytest.approx(0.6, abs=0.01)
    assert snm.static_noise_margin(*curves(0.6, 0.9)) == pytest.approx(0.6, abs=0.01)
    assert snm.static_noise_margin(*curves(0.9, 0.6)) == pytest.approx(0.6, abs=0.01)


def test_linear_inverters_known_square():
    # unity-gain-free linear inverters out = vdd - x (a straight line on the diagonal's normal):
    # the two curves coincide, so both lobes are closed and the margin is zero
    sweep = np.linspace(0.0, VDD, 181)
    line = VDD - sweep
    assert snm.static_noise_margin(sweep, line, line) == pytest.approx(0.0, abs=1e-6)


def test_write_trip_interpolates_the_crossing():
    bitline = np.linspace(VDD, -0.3, 211)
    # q falls linearly from vdd to 0 as the bitline goes from 0.8 V to 0.6 V; qb is its complement
    q = np.clip((bitline - 0.6) / 0.2, 0.0, 1.0) * VDD
    qb = VDD - q
    assert snm.write_trip(bitline, q, qb) == pytest.approx(0.7, abs=0.005)


def test_write_trip_no_flip_and_wrong_start():
    bitline = np.linspace(VDD, -0.3, 50)
    assert snm.write_trip(bitline, np.full(50, VDD), np.zeros(50)) is None
    with pytest.raises(snm.BenchDataError):
        snm.write_trip(bitline, np.zeros(50), np.full(50, VDD))


def write_file(folder, name, rows, header="x y z"):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def good_folder(folder):
    sweep, first, second = curves(0.8, 0.85)
    write_file(folder, snm.READ_FILE, zip(sweep, first, second))
    write_file(folder, snm.HOLD_FILE, zip(sweep, first, second))
    bitline = np.linspace(VDD, -0.3, 211)
    q = np.clip((bitline - 0.6) / 0.2, 0.0, 1.0) * VDD
    write_file(folder, snm.WRITE_FILE, zip(bitline, q, VDD - q))


def test_measure_prints_three_figures(tmp_path, capsys):
    good_folder(str(tmp_path))
    assert snm.main(["snm", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figures["read_snm_mv"]) == pytest.approx(800.0, abs=10.0)
    assert float(figures["write_margin_mv"]) == pytest.approx(700.0, abs=5.0)


def test_missing_file_fails(tmp_path):
    good_folder(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), snm.HOLD_FILE))
    assert snm.main(["snm", str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    good_folder(str(tmp_path))
    with open(os.path.join(str(tmp_path), snm.READ_FILE), "a") as handle:
        handle.write("1.0 nan? 2.0\n")
    assert snm.main(["snm", str(tmp_path)]) == 1


def test_short_file_fails(tmp_path):
    good_folder(str(tmp_path))
    write_file(str(tmp_path), snm.READ_FILE, [(0.0, VDD, VDD), (VDD, 0.0, 0.0)])
    assert snm.main(["snm", str(tmp_path)]) == 1
