"""The figure reader of scripts/review_runs.py: known answers, a range, and missing or garbled input."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("review_runs", Path(__file__).resolve().parent.parent / "scripts" / "review_runs.py")
review_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(review_runs)

LINE = "access tt temp=-40.0: cells_mid_rail=0, t_access_ns=2.1170, sae_split_mv=81.5, access_words_ok=6\n"


def test_known_answers():
    assert review_runs.figure(LINE, "access_words_ok") == 6
    assert review_runs.figure(LINE, "t_access_ns") == pytest.approx(2.117)
    # a name that ends another name is not taken for it
    assert review_runs.figure("snm tt: hold_snm_mv=400.5, read_snm_mv=231.25\n", "read_snm_mv") == pytest.approx(231.25)


def test_range_gives_its_first_value():
    assert review_runs.figure("offset tt: cal_offset_mv=2.0173..2.2079\n", "cal_offset_mv") == pytest.approx(2.0173)


def test_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        review_runs.figure(LINE, "read_snm_mv")
    with pytest.raises(ValueError):
        review_runs.figure("access tt: access_words_ok=, t_access_ns=2.1\n", "access_words_ok")
    with pytest.raises(ValueError):
        review_runs.figure("", "access_words_ok")


def test_judges_take_both_orders():
    snm = dict((case[0], case[5]) for case in review_runs.CASES)["snm_pulldown_halved"]
    assert snm(230.0, 150.0)[0] and not snm(150.0, 230.0)[0] and not snm(230.0, 225.0)[0]
    access = dict((case[0], case[5]) for case in review_runs.CASES)["access_flipped_word"]
    assert access(6, 5)[0] and not access(5, 6)[0] and not access(6, 6)[0]
