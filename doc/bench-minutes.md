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
  0.04 mV (at reltol 1e-3, on an earlier bench). At reltol 1e-4 the time per cycle is set by
  truncation error, and the run is cut by cycles (next section).

Not met: macro, access, offset and leak are over their budgets, and CI is over its 40 minutes
(ci_time on the pending list). Memory holds CI to six runs at a time: a whole-macro or access run
holds 3.6 GB (about 0.5 MB a MOSFET instance, from the kit's per-instance model cards).

## The round of the steered pairs

The offset bench ran at reltol 1e-4 with its split source cut off before sae (convergence page). One
run at tt with no mismatch took 8.0 minutes with other runs keeping a load of 2.6 to 5.4 on the eight
cores, and 17.5 minutes with a load of about 11; the plan's budget is 3. The clean-clone CI run of
f622686 took 6174 s (103 minutes).

## The round of the far-plate trim

From the file times of the run folders of two clean-clone CI runs on the same cells and benches:
a99b9ed (started 12:06, stopped after the macro, access and the tt, ss and ff offset runs, to correct
the pending list) and aade5d3 (13:12 to 14:49, 90 minutes by its own count, SIGNOFF OPEN). Both ran `signoff run -j 6` with two runs of the
convergence page or the curve beside them for most of their time, so eight simulations shared the
eight cores.

| bench | minutes a run | runs in CI | budget a run |
|---|---|---|---|
| macro | 23.2 to 25.1 (aade5d3; 24 to 26 in a99b9ed) | 5 | 20 |
| access | 2.5 to 4.3 (a99b9ed, ten runs one after another in one slot) | 10 | 2.5 |
| offset | 7.2 to 8.9 at tt, 8.5 to 10.4 at ss, 7.1 to 8.5 at ff, 6.1 to 8.4 at sf, 7.8 to 8.9 at fs (aade5d3) | 40 | 3 |
| leak | 4.3 (aade5d3) | 1 | 4 |
| trim (block bench) | 5.0 to 6.2 (aade5d3) | 4 | none given |
| sa (block bench) | 1.1 to 2.0 (aade5d3) | 10 | none given |

The offset runs are the largest share: at about 7 minutes each, 40 of them are about 280 CPU-minutes,
against 125 for the five macro runs.

## Offset bench: minutes a run

The offset bench's run at tt with no mismatch (`signoff sim signoff/pucram.toml offset --corner tt
--samples 0`, schematic, 27 C, 1.8 V, reltol 1e-4, one ngspice thread), with others' simulations
keeping a load of 4.4 to 6 on the eight cores, wall minutes from signoff's start to its end:

| deck | judged reads | cycles | minutes | time a cycle |
|---|---|---|---|---|
| before the search rework | 49 | 81 | 9.4 | 6.9 s |
| window bisection, ratio rule, shorter entry and reset | 42 | 72 | 8.4 | 7.0 s |
| and the decision shift allowed for (committed) | 43 | 73 | 9.6 | 7.9 s |

The time a cycle moves with the load (4.4 to 5.6 over these runs) by more than the reads saved, so
the cycles are the measure of the cut: 10 % fewer.

A cycle holds about 335 time points at reltol 1e-4, 88 % of them in the 2 ns after the clock falls and the 3 ns after it rises. The reads,
time points and cuts are on the convergence page, and the mismatch runs below.

With mismatch (`signoff sim signoff/pucram.toml offset --corner tt --samples 2`, schematic, signoff's
first two samples; the earlier deck's runs one at a time, the committed deck's two at a time, load 3
to 6): 14.1 and 13.1 minutes before (84 and 74 judged reads), 13.0 and 11.8 minutes after (57 and 48
reads). Calibration costs the same in both; the reads saved are worth about a minute a run
at tt, more with mismatch than without.

The plan's budget is 3 minutes a run at tt, alone on the machine; it is not met. Entering test mode,
the reset and the controller's 23 calibration cycles alone take 29 cycles, about 3.4 minutes at
this load. At about 9 minutes a run, the 40 CI runs (8 samples at 5 corners) hold about 360
CPU-minutes at tt's rate, more at ss: about 60 minutes of CI at six runs at a time by themselves,
so CI does not come under 60 minutes with the offset bench as it is (ci_time on the pending list).

## Offset drift run (make drift, outside CI)

`make drift DRIFT_READ=125,1.62` at sf (schematic; signoff's first two mismatch samples, two runs at
a time, with others' simulations keeping a load of about 4 on the eight cores): each run is two
ngspice processes, the calibration at -40 C, 1.98 V (28 cycles, 4.2 to 4.5 minutes) and the reading at
125 C, 1.62 V (a search at each distinct held code, 7 reads or more each, 4.6 to 5.0 minutes): 9.6
minutes for both samples. With both reading ends (the default) a run takes about 15 minutes.
