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

## The round of the 6.0/0.5 um latch pair

From the file times of the run folders of the clean-clone CI run of 4602a0a (18:47 to 20:09, 82
minutes by its own count, SIGNOFF OPEN; `signoff run -j 6`). For its first 6 minutes the last run
of the convergence page's bypass-off set ran beside it until it was stopped for memory (21 GB of 23
in use), and from 19:35 to 19:42 the two drift runs did (eight simulations on the eight cores).

| bench | minutes a run | runs in CI | budget a run |
|---|---|---|---|
| macro | 22.1 to 24.1 | 5 | 20 |
| access | 2.2 to 3.8 | 10 | 2.5 |
| offset | 6.9 to 10.2 at tt, 7.8 to 10.0 at ss, 6.3 to 8.3 at ff, 4.9 to 6.4 at sf, 6.3 to 7.1 at fs | 40 | 3 |
| leak | 3.8 | 1 | 4 |
| trim (block bench) | 4.1 to 4.8 | 4 | none given |
| sa (block bench) | 0.9 to 1.3 | 12 | none given |

The offset runs are still the largest share (about 300 CPU-minutes against 115 for the macro runs).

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

On the far-plate trim with the 6.0/0.5 um latch pair, `make drift` (the default ends: calibrated at
-40 C, 1.98 V, read at 1.62 V at 125 C and at -40 C; sf, samples 1 and 2, schematic, beside a CI run
of six simulations) took about 7 minutes for both samples, two at a time (the run folders' file times); the
offsets at the held codes are on the trim page.

## Offset bench: where a run's time goes on the far-plate trim

Profile: the run folder's deck of `signoff sim signoff/pucram.toml offset --corner tt --samples 0`
(schematic, tt, 27 C, 1.8 V, no mismatch; the deck before this cut) run again by ngspice alone with
`rusage` and its time points written out, one thread, with three to five other simulations on the
eight cores:

| measure | value |
|---|---|
| cycles | 73: 4 entering test mode, 40 test-mode reads, 26 of reset and calibration, 3 held-code reads |
| judged reads | 43 (codes 16, 24, 8, 15, 23, 7, 31 and held: 8, 7, 5, 5, 5, 5, 5, 3) |
| accepted time points | 24,348 (334 a cycle) |
| rejected time points | 10,869 (45 % of the accepted) |
| Newton iterations | 132,223: 3.75 a time point tried, 5.4 an accepted one |
| analysis | 509 s: loading the devices 345 s (68 %), factoring 63 s, solving 19 s, truncation error 14 s |
| time | 21 ms an accepted time point, 3.9 ms a Newton iteration |

Accepted time points a cycle by place in the cycle (the clock falls at 0 and rises at 5 ns; the searches
alter their sources at 2 ns):

| ns into the cycle | 0 to 2 | 2 to 5 | 5 to 5.5 | 5.5 to 8 | 8 to 10 |
|---|---|---|---|---|---|
| points a cycle | 133 (40 %) | 24 (7 %) | 21 (6 %) | 138 (41 %) | 18 (5 %) |
| what moves | precharge, latch and trim nodes restored | alters at 2 ns, then quiet | clock edge | fire, sae, latch, dout | quiet |

The time goes where the circuit moves, and every cycle costs about the same (326 to 430 points a read
cycle, 145 to 166 in the cycles with no read). A cycle is about 334 time points x 5.4 iterations x
3.9 ms; the cut is in the points a cycle, not in the cycles.

What was tried on 16 cycles of the same netlist (entry and 12 reads at fixed alternating splits, tt, no
mismatch, ngspice alone with `rusage`; splits at sae against gear's at reltol 1e-4):

| setting | accepted | rejected | Newton iterations | analysis | largest split change | kept |
|---|---|---|---|---|---|---|
| gear (the bench before) | 5,466 | 2,442 | 30,273 | 148 s | | |
| trapezoidal | 3,908 | 1,694 | 22,732 | 102 s | 2.1 uV | no: offsets 0.11 to 0.19 mV apart at ss, -40 C (convergence page) |
| gear, 2 ns largest step | | | | | 8.6 uV in 9 cycles | no: a tolerance, for little |
| gear, abstol 1e-11, vntol 1e-5 | | | | | 5.6 uV in 9 cycles | no: a tolerance |

The last two were stopped after 9 cycles; the quiet parts hold 12 % of the points, so a larger step
there could save a few per cent at most.

Trapezoidal integration would have cut a run by about 28 % (the two methods' decks side by side with
the same 65 reads at tt: 13.6 and 9.9 minutes), and it held every figure within 0.05 mV of gear's at tt,
but at ss, -40 C it moved the offsets at codes 8, 15 and 7 by 0.11 to 0.19 mV (searches to 0.05 mV,
convergence page), so the bench stays on gear.

Cuts made (benches/gen_offset.py says why beside each): code 16's first read in cycle 3, which read a
split of 0 for no search before (one cycle a run); code 24's prediction from the far-plate trim's step
(1.9 mV, not the first cut's 2.3): at tt code 24's prediction lay 3.0 mV from its flip, at the end of
its 3.2 mV window, and the search took 7 reads; now 5. At ss, -40 C, where a step is 1.3 mV, the
prediction is still 4.8 mV off and the search takes 12 reads, as before.

Before and after, `signoff sim signoff/pucram.toml offset` (schematic, no mismatch unless a sample is
named; the deck before the cut run from a copy, the same cells; wall minutes and CPU seconds of signoff
and its ngspice process; mV, amplifiers 0 to 3 where they differ):

| run | deck | raw_offset_mv | cal_offset_mv | trim_step_mv | range_margin_mv | held codes | judged reads | cycles | minutes | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V, `--corner tt --samples 0` | before | 0.0868 | 0.1272 | 1.9329 | 28.6436 | 16 16 16 16 | 43 | 73 | 7.8 | 469 |
| | after | 0.0900 | 0.1422 | 1.8755 | 28.6651 | 16 16 16 16 | 41 | 70 | 8.0 | 472 |
| | after less before | +0.003 | +0.015 | -0.057 | +0.022 | | -2 | -3 | | |
| ss, -40 C, 1.62 V, `--corner ss --at temp=-40 --samples 0` | before | 0.1055 | 0.3829 | 1.1661 | 18.4013 | 16 16 16 16 | 52 | 82 | 10.4 | 617 |
| | after | 0.1039 | 0.3856 | 1.4986 | 19.4571 | 16 16 16 16 | 50 | 79 | 10.5 | 627 |
| | after less before | -0.002 | +0.003 | +0.333 | +1.056 | | -2 | -3 | | |
| tt, 27 C, 1.8 V, `--corner tt --samples 2`, sample 1 | before | 6.7369 2.9511 4.7479 1.2628 | 0.4880 0.5525 0.4886 1.2025 | 2.1333 1.6234 2.2184 2.3617 | 25.0936 27.4659 25.6841 30.6375 | 13 17 18 15 | 48 | 78 | 12.1 | |
| | after | 6.7357 2.9553 4.7438 1.2616 | 0.5706 0.7378 0.4959 1.1110 | 2.1376 1.6081 2.2409 2.3571 | 25.1821 27.3622 25.8264 30.6497 | 13 17 18 15 | 48 | 77 | 11.1 | |
| | after less before | -0.001 +0.004 -0.004 -0.001 | +0.083 +0.185 +0.007 -0.092 | +0.004 -0.015 +0.023 -0.005 | +0.089 -0.104 +0.142 +0.012 | | 0 | -1 | | |
| sample 2 | before | 0.1051 7.7899 2.8487 12.2713 | 0.2759 0.2714 1.2318 0.8187 | 2.3090 2.6016 1.8057 2.5094 | 30.8944 21.1263 27.7478 16.5657 | 16 20 14 23 | 48 | 78 | 10.8 | |
| | after | 0.1109 7.7846 2.8485 12.2691 | 0.1896 0.2654 1.2267 0.9098 | 2.2968 2.6197 1.8086 2.5696 | 30.9424 21.1377 27.6990 16.5436 | 16 20 14 23 | 48 | 77 | 7.0 | |
| | after less before | +0.006 -0.005 -0.000 -0.002 | -0.086 -0.006 -0.005 +0.091 | -0.012 +0.018 +0.003 +0.060 | +0.048 +0.011 -0.049 -0.022 | | 0 | -1 | | |

Each mismatch run took its two samples one after the other, the before and after runs side by side
(CPU seconds are not split by sample, so none are given). At tt with no mismatch every figure
lies within 0.06 mV of the run before (the step's 0.057 mV is two brackets of 0.25 mV
around one flip); code 24 took 5 reads instead of 7 and the first read moved into cycle 3, so the run
took 70 cycles instead of 73. With mismatch every figure lies within 0.19 mV (the calibrated offset
of amplifier 1 in sample 1, whose held-code search brackets 0.25 mV; sample 2 within 0.09 mV), the
held codes are the same, and each run took 77 cycles instead of 78 (sample 2's after run ran after the
before run had ended, hence 7.0 minutes). The minutes did not follow: the before run had a load of 3 to 5 on the
eight cores and the after run 8 (six others' simulations), and a cycle cost 6.4 CPU-seconds before and
6.7 after, a change of load worth more than the 4 % of cycles saved.

At ss, -40 C the untrimmed and calibrated offsets and the held codes are unmoved (within 0.003 mV),
but the step and the range margin moved by 0.33 and 1.06 mV: the offsets at every code after 16 lie
0.1 to 1.06 mV from the run before (code 24 -10.410 against -9.449, code 31 -19.457 against -18.401
mV). The cut changed only which splits the searches read (code 24's first read at -15.1 mV at sae
instead of -18.3, no read at a split of 0 in cycle 3), and that alone moves these codes: the same
gear deck with its searches to 0.05 mV (convergence page, integration method) put code 31 at -18.245
and code 24 at -10.401 mV, so three runs of gear on the same cells, whose searches read different
splits, spread by up to 1.2 mV at the codes reached after code 16. At ss, -40 C the offsets at those codes follow the reads before them (design failures: the
ss curve follows the code searched before it), by far more than the searches' 0.25 mV, and the
before-and-after rule cannot be met there by any change to the searches while the trim remembers.
This is also the likeliest reading of the ss rows of the convergence run (1e-4 against 1e-5 up to
0.97 mV), not proven.

The plan's 3 minutes a run at tt is not met: 70 cycles of about 334 time points, 5.4 Newton iterations
an accepted point and 3.9 ms an iteration are about 7.8 CPU-minutes on this machine (469 and 472
CPU-seconds for the runs above). Trapezoidal integration would take off about a quarter of that if a
fixed-sequence check at ss (one sequence of applied splits in both methods, so that the reads' history
is the same) showed the methods agree there; that run was not made.
