# Bench minutes

Wall minutes of one run (one corner, one sample, one ngspice thread), read from the run folders'
file times of the clean-clone CI run of commit 4520cc4 (`signoff run -j 6`, six runs at a time;
empty HOME, CI=true). That CI run took 57 minutes from `make all` to the pending list (SIGNOFF
OPEN, exit 0). The plan's budget is in the last column.

| bench | minutes a run in that CI run | runs in CI | budget a run |
|---|---|---|---|
| macro | 22.9 to 26.3 | 5 | 20 (and 3.5 GB) |
| access | 2.6 to 4.2 | 10 | 2.5 |
| offset | 3.2 to 5.4 | 40 | 1.5 |
| snm | under 0.1 | 300 | 0.1 |
| sa (break before make) | 0.2 to 0.3 | 10 | none given |
| leak | 4.8 | 1 | 4 |

The CI run of commit d8381d3 took 54 minutes: macro 23.0 to 25.8, access 1.9 to 4.0, offset 3.1
to 4.9. Since then the access bench takes a 0.1 ns largest step for accuracy (a run at sf, -40 C
took 202 s against 207 s at 0.5 ns, failures page), and the offset runs at ss took longer.

What was measured about run time in this round (one run each, failures page):
- macro: 0.2 ns and 0.1 ns largest steps cost 7 % and 25 % more iterations over the first 400 ns,
  and gear integration took 381 s against 266 s, so it keeps trapezoidal steps of at most 0.5 ns.
- offset: without device bypass a run at tt took 249 s against 161 s for the same figures within
  0.04 mV. A run at tt has about 90 clock cycles (5 to enter test mode, about 53 for the searches
  of seven codes with a settle read each, 26 for reset and calibration, 6 for the held-code search)
  and about 100 accepted time points a cycle, 4.3 Newton iterations a point and 1.8 ms an iteration
  for its 1,246 MOSFETs. Halving it needs fewer judged reads, not faster cycles.

Not met: macro, access, offset and leak are over their budgets, and CI is over its 40 minutes
(ci_time on the pending list). Memory holds CI to six runs at a time: a whole-macro or access run
holds 3.6 GB (about 0.5 MB a MOSFET instance, from the kit's per-instance model cards).

## This round

The offset bench now runs at reltol 1e-4 with its split source cut off before sae (convergence
page). One run at tt with no mismatch took 8.0 minutes with other runs keeping a load of 2.6 to 5.4
on the eight cores, and 17.5 minutes with a load of about 11; the plan's budget is 3. Its 40 runs
in CI add about 200 CPU-minutes to the 350 of the CI run of 4520cc4, so CI is expected near 100
minutes at six runs at a time. CI was not run whole on this round. The trim's block bench takes 2.5
to 3.3 minutes a corner (four corners in CI) and the amplifier's 3 to 5 minutes a corner with a load
of about 12.
