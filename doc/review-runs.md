# The review's checker runs

The first review asked for two runs that show the benches can fail: a pull-down resize that must
move read_snm_mv, and an access run with a flipped expected word that must fail. `make
review-runs` (scripts/review_runs.py, outside CI) makes both. Each applies a deliberate test bug from
tests/cases/review/ to a copy of the tree in build/review/, runs one bench at tt with no mismatch
beside an unchanged copy, and says whether the figure moved as it must; a run that can't be made,
or a figure that does not move as it must, makes the target fail.

Figures from the schematic, one `make review-runs` run (the script run directly) on the tree of
the commit that adds this page:

| case | bench | unchanged | with the bug | must | result |
|---|---|---|---|---|---|
| snm_pulldown_halved: bitcell pull-down 1.0 to 0.5 um | snm, tt, no mismatch | read_snm_mv 424.1 mV | 304.2 mV | fall by at least a tenth | as it must |
| access_flipped_word: 0000 expected in place of 1111 at the fourth read | access, tt, -40 C, test mode | access_words_ok 6 of 6 | 5 of 6 | 6, then 5 | as it must |

With the bug the access run's access_reads row (at least 6 words) fails, and the read is named
(`wrong read: cycle 12, address 21, expected 0, read 15`). The read_snm row judges the mean minus
three sigma of 30 samples (231 mV at its worst corner in the CI run of d8381d3); this run moves the
nominal value, which is what the resize changes.
