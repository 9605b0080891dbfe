# Bench minutes

Wall minutes of one run (one corner, one sample, one ngspice thread), as measured on this
machine (8 cores, 24 GB) while other runs shared it. The plan's budget is in the last column.
Every whole-macro run holds about 3.5 GB, which is what limits how many run at once.

| bench | run that measured it | minutes a run | runs in CI | budget a run |
|---|---|---|---|---|
| macro | `signoff sim signoff/pucram.toml macro --corner ss,ff,sf,fs -j 4` | 22 to 24 | 5 | 12 |
| macro | `signoff sim ... macro --corner tt` (before the double run was removed: 19 for the first pass) | 19 | | |
| access | `signoff sim signoff/pucram.toml access --corner tt -j 2` | 5.3 | 10 | 3 |
| snm | `signoff sim signoff/pucram.toml snm -j 2` (300 runs in 2.8 minutes) | 0.02 | 300 | 0.1 |
| leak | `signoff sim signoff/pucram.toml leak --corner ff` (with the double run) | 20, about 10 without | 1 | 6 |
| offset | the CI run of this tree, tt and ss samples | 5.7 to 7.9 | 40 | 2 |

The whole-macro benches are over their budget by about two times: the macro carries about 4,600
MOSFETs of its own and 2,100 in the synthesised controller, and ngspice spends most of its time
loading devices (see the design failures). CI therefore runs over its 30-minute aim; its measured
wall time is printed at the end of `.ci/run`.
