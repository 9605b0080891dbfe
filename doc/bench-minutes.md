# Bench minutes

Wall minutes of one run (one corner, one sample, one ngspice thread), read from the run folders'
file times of the clean-clone CI run of commit e2ca3fa (`signoff run -j 6`, six runs at a time,
about 21 GB of the machine's 24 in use while whole-macro runs overlapped). The plan's budget is in
the last column.

| bench | minutes a run in that CI run | runs in CI | budget a run |
|---|---|---|---|
| macro | 20.5 (ff) to 24.0 (ss) | 5 | 20 |
| access | 4.2 to 9.7 (ff, -40 C, while five macro runs shared the machine) | 10 | 2.5 |
| offset | 3.6 to 5.6 | 40 | 1.5 |
| snm | under 0.1 | 300 | 0.1 |

The leak bench is not in that table's source: `signoff sim ... leak --corner ff`, run while four
other runs shared the machine, took 4.7 minutes (offset at tt 3.9 and access at ss 5.6 in the same
batch). The offset bench no longer holds the synthesised controller, but ngspice lowers trtol to 1
when XSPICE devices are present. A trial of the offset deck at tt on a quiet machine, with gear and
xtrtol = 7, took 152 s for its 134 cycles, about 1.1 s a cycle. The whole-macro benches spend most of
their time loading 6,700 device instances every iteration. None of the run budgets is met yet,
and the CI run took 62 minutes (listed as ci_time).
