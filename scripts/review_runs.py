#!/usr/bin/env python3
"""The review's two checker runs (outside CI, `make review-runs`): each applies a deliberate test bug
from tests/cases/review/ to a copy of the tree, runs one bench at tt with no mismatch beside the
unchanged tree, and says whether the figure moved as it must. Exits non-zero when a run can't be made
or a figure does not move as it must.

  snm_pulldown_halved   the bitcell pull-down halved: read_snm_mv must fall by at least a tenth
  access_flipped_word   the access bench expects a wrong word at one read: access_words_ok must be 5
                        of 6, so the access_reads row (at least 6) fails
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "review"
COPIED = ["cells", "benches", "signoff", "measure", "scripts", "rtl", "build/pucram_cal.spice", "build/pucram_cal_cosim.vvp"]
CASES = [
    # name, patch, bench, extra signoff arguments, figure, judge(unchanged, patched) -> (ok, words)
    ("snm_pulldown_halved", "snm_pulldown_halved.patch", "snm", [], "read_snm_mv",
     lambda base, bug: (bug < 0.9 * base, f"{base:.1f} mV unchanged, {bug:.1f} mV with the bug; must fall by a tenth")),
    ("access_flipped_word", "access_flipped_word.patch", "access", ["--at", "temp=-40"], "access_words_ok",
     lambda base, bug: (base == 6 and bug == 5, f"{base:g} of 6 unchanged, {bug:g} of 6 with the bug; must be 6 and 5")),
]


def figure(text, name):
    """The figure's value from signoff sim's first line ('bench corner: a=1, name=2.5, ...'); a range
    'x..y' gives its first value. A missing figure is an error, never a zero."""
    match = re.search(rf"(?:^|[ ,:]){re.escape(name)}=([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", text)
    if not match:
        raise ValueError(f"{name} not in the run's output")
    return float(match.group(1))


def run(tree, bench, extra, out):
    command = ["signoff", "sim", "signoff/pucram.toml", bench, "--corner", "tt", "--samples", "0", *extra, "--out", str(out)]
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=1800)
    return done.stdout + done.stderr


def copy_tree(target):
    if target.exists():
        shutil.rmtree(target)
    for item in COPIED:
        source, dest = ROOT / item, target / item
        dest.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, dest)
        else:
            shutil.copy2(source, dest)


def main():
    failed = 0
    for name, patch, bench, extra, name_of_figure, judge in CASES:
        base_tree, bug_tree = OUT / name / "unchanged", OUT / name / "with_bug"
        copy_tree(base_tree)
        copy_tree(bug_tree)
        applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / "review" / patch)],
                                 cwd=bug_tree, capture_output=True, text=True)
        if applied.returncode:
            print(f"{name}: the patch did not apply\n{applied.stdout}{applied.stderr}")
            failed += 1
            continue
        try:
            base = figure(run(base_tree, bench, extra, OUT / name / "unchanged_run"), name_of_figure)
            bug = figure(run(bug_tree, bench, extra, OUT / name / "with_bug_run"), name_of_figure)
        except (ValueError, subprocess.TimeoutExpired) as error:
            print(f"{name}: run not made: {error}")
            failed += 1
            continue
        ok, words = judge(base, bug)
        print(f"{name}: {'as it must' if ok else 'NOT as it must'}: {name_of_figure} {words}")
        failed += not ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
