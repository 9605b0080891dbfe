# Bench minutes

Wall minutes of one run (one corner, one sample, one ngspice thread), read from the run folders'
file times of the clean-clone CI run of commit d8381d3 (`signoff run -j 6`, six runs at a time,
about 21 GB of the machine's 24 in use while the whole-macro runs overlapped; empty HOME,
CI=true). That CI run took 54 minutes from `make all` to the pending list (SIGNOFF OPEN, exit 0).
The plan's budget is in the last column.

| bench | minutes a run in that CI run | runs in CI | budget a run |
|---|---|---|---|
| macro | 23.0 (ff) to 25.8 (ss, fs) | 5 | 20 (and 3.5 GB) |
| access | 1.9 to 4.0 (ff, -40 C, beside five macro runs) | 10 | 2.5 |
| offset | 3.1 to 4.9 | 40 | 1.5 |
| snm | under 0.1 | 300 | 0.1 |
| leak | 4.2 | 1 | 4 |

The earlier CI run of commit e2ca3fa took 62 minutes: macro 20.5 to 24, access 4.2 to 9.7, offset
3.6 to 5.6. What changed since, and what each change bought:

- access: test mode at code 16 in place of calibration (16 cycles instead of 37).
- offset: searches that start from a guess and widen, in place of fixed brackets (about 95 cycles
  at tt instead of 108); alone on a quiet machine a run at tt took 3.2 minutes against 3.7. Gear
  integration stays: trapezoidal integration would save about a third but moves offsets by 4 mV
  (the failures page, "Offset bench: integration method and tolerances").
- macro: four cycles more (the timing-order cases) and the per-cycle word-line check; its minutes
  follow the machine's load (20 minutes at sf with three other runs, 25 with five).

Not met: macro, offset and, in two runs, access are over their budgets, and CI is over its
40 minutes (ci_time on the pending list). Whole-macro runs spend their time evaluating about
6,900 MOSFET instances at every Newton iteration (about 12 ms an iteration, 400 iterations a
cycle at tt, `rusage` of an access deck); looser tolerances that would cut the iterations broke
reads (the failures page, "Looser transient tolerances break the whole-macro reads").
