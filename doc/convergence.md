# Offset bench convergence

The offset bench judges millivolts: each of its figures is the middle of a bracket of two splits at
sae, one that dl lost and one that it won. A figure from an unconverged bench is no figure, so the
bench runs at the loosest ngspice tolerance whose figures all lie within 0.25 mV (the searches'
resolution) of the tightest run's. The curve bench shares the offset bench's netlist, searches and
setting.

## The run

`make convergence` (outside CI) is one command, to be run again whenever the trim or the amplifier
changes:

1. `benches/gen_offset.py --convergence build/convergence` types out the offset deck at reltol 1e-3,
   1e-4 and 1e-5, each with and without device bypass, with every search bisecting to 0.05 mV
   instead of 0.25, and a configuration that includes the product's and gives each deck a reported
   row, so that `signoff sim` runs mismatch samples of it. Everything else is the committed bench:
   gear integration, xtrtol 7, a 0.5 ns largest step, the split source cut off before sae, no
   settle read.
2. `signoff sim` runs each reltol with bypass at tt and ss on signoff's first two mismatch samples,
   two runs at a time. One sample was the plan; `signoff sim` takes `--samples 0` or two and more.
3. The loosest reltol whose sixteen figures (four amplifiers, each raw_offset_mv, cal_offset_mv,
   trim_step_mv and range_margin_mv) lie within 0.25 mV of the reltol 1e-5 run's at both corners in
   both samples is chosen, and `signoff sim` runs it again without bypass.
4. `benches/gen_offset.py --table build/convergence` prints the table below and the choice.

A search that does not end within 20 reads prints 999 (-999 for the margin), which makes its run
void in the table.

## Results on the cells of this round

The amplifier changed while the run was under way, so its two corners were run on two amplifiers:
tt on the amplifier of commit 298735b (calibration short, tail through two inverters from sae), ss
on the reworked one (no calibration short, a local buffer on sae for the pass gates and the tail);
the trim is the first cut's (series stacks, floating middle nodes) in both. Each comparison is
between runs on the same cells. Figures in mV, at sae; minutes are wall minutes a run with two
runs of this table and three to ten other simulations on the eight-core machine.

| corner | reltol | bypass | amplifier | raw | cal | step | range | largest difference from reltol 1e-5, mV | minutes |
|---|---|---|---|---|---|---|---|---|---|
| tt, sample 1 | 1e-3 | on | 0 | 7.75 | 0.73 | 999.00 | -999.00 | void: a search did not end | 7.7 |
| tt, sample 1 | 1e-3 | on | 1 | 3.55 | 0.05 | 1.87 | -999.00 | | |
| tt, sample 1 | 1e-3 | on | 2 | 3.17 | 0.51 | 999.00 | 35.49 | | |
| tt, sample 1 | 1e-3 | on | 3 | 7.54 | 0.78 | 1.71 | 29.42 | | |
| tt, sample 1 | 1e-4 | on | 0 | 7.78 | 1.64 | 1.73 | 33.51 | 0.14 | 13.2 |
| tt, sample 1 | 1e-4 | on | 1 | 3.59 | 0.73 | 1.81 | 37.53 | | |
| tt, sample 1 | 1e-4 | on | 2 | 3.20 | 1.22 | 1.67 | 37.90 | | |
| tt, sample 1 | 1e-4 | on | 3 | 7.64 | 0.35 | 1.85 | 31.59 | | |
| tt, sample 1 | 1e-5 | on | 0 | 7.81 | 1.61 | 1.79 | 33.56 | 0.00 | 25.5 |
| tt, sample 1 | 1e-5 | on | 1 | 3.59 | 0.67 | 1.79 | 37.50 | | |
| tt, sample 1 | 1e-5 | on | 2 | 3.17 | 1.27 | 1.63 | 38.02 | | |
| tt, sample 1 | 1e-5 | on | 3 | 7.62 | 0.29 | 1.82 | 31.74 | | |
| tt, sample 2 | 1e-3 | on | 0 | 999.00 | 0.88 | 999.00 | -999.00 | void: a search did not end | 10.6 |
| tt, sample 2 | 1e-3 | on | 1 | 999.00 | 0.04 | 999.00 | -999.00 | | |
| tt, sample 2 | 1e-3 | on | 2 | 0.77 | 2.96 | 999.00 | -999.00 | | |
| tt, sample 2 | 1e-3 | on | 3 | 1.00 | 0.86 | 1.64 | -999.00 | | |
| tt, sample 2 | 1e-4 | on | 0 | 3.37 | 0.93 | 1.75 | 37.51 | 0.21 | 14.2 |
| tt, sample 2 | 1e-4 | on | 1 | 13.95 | 0.66 | 1.73 | 27.29 | | |
| tt, sample 2 | 1e-4 | on | 2 | 0.82 | 2.71 | 1.67 | 38.71 | | |
| tt, sample 2 | 1e-4 | on | 3 | 1.03 | 0.90 | 1.89 | 39.98 | | |
| tt, sample 2 | 1e-5 | on | 0 | 3.37 | 0.98 | 1.70 | 37.63 | 0.00 | 25.4 |
| tt, sample 2 | 1e-5 | on | 1 | 13.97 | 0.70 | 1.75 | 27.45 | | |
| tt, sample 2 | 1e-5 | on | 2 | 0.82 | 2.69 | 1.59 | 38.92 | | |
| tt, sample 2 | 1e-5 | on | 3 | 1.06 | 0.84 | 1.85 | 40.06 | | |
| ss, sample 1 | 1e-4 | on | 0 | 2.73 | 1.62 | 4.24 | 29.40 | 8.29 | 12.0 |
| ss, sample 1 | 1e-4 | on | 1 | 2.66 | 1.63 | 12.25 | 35.48 | | |
| ss, sample 1 | 1e-4 | on | 2 | 5.05 | 2.18 | 12.33 | 32.82 | | |
| ss, sample 1 | 1e-4 | on | 3 | 5.11 | 2.00 | 12.34 | 33.05 | | |
| ss, sample 1 | 1e-5 | on | 0 | 2.72 | 1.64 | 3.98 | 32.64 | 0.00 | 24.3 |
| ss, sample 1 | 1e-5 | on | 1 | 2.65 | 1.62 | 12.25 | 35.51 | | |
| ss, sample 1 | 1e-5 | on | 2 | 5.05 | 2.00 | 4.05 | 27.04 | | |
| ss, sample 1 | 1e-5 | on | 3 | 5.10 | 1.66 | 5.86 | 28.74 | | |
| ss, sample 2 | 1e-4 | on | 0 | 0.23 | 3.17 | 12.21 | 32.17 | 4.18 | 15.6 |
| ss, sample 2 | 1e-4 | on | 1 | 18.68 | 3.55 | 8.82 | 21.81 | | |
| ss, sample 2 | 1e-4 | on | 2 | 4.82 | 2.37 | 6.18 | 31.45 | | |
| ss, sample 2 | 1e-4 | on | 3 | 18.45 | 17.22 | 5.39 | 31.04 | | |
| ss, sample 2 | 1e-5 | on | 0 | 0.23 | 3.16 | 12.20 | 32.19 | 0.00 | 31.9 |
| ss, sample 2 | 1e-5 | on | 1 | 18.69 | 3.55 | 13.00 | 21.87 | | |
| ss, sample 2 | 1e-5 | on | 2 | 4.81 | 2.38 | 6.39 | 31.43 | | |
| ss, sample 2 | 1e-5 | on | 3 | 18.48 | 17.03 | 5.39 | 31.06 | | |

At ss on the amplifier of commit 298735b the reltol 1e-3 and 1e-4 runs were made as well (the 1e-5
runs of that amplifier were stopped unfinished). Reltol 1e-3 voided 10 of 32 figures; where both
ended, raw offsets lay within 0.13 mV of 1e-4 (4.57, 2.13, 1.42, 4.42 against 4.70, 2.14, 1.44,
4.51 mV in sample 1).

What the table shows, search by search (the bench prints each search's bracket):

- Reltol 1e-3 cannot hold a bracket of 0.05 mV: with the pair floating at sae, two reads at one
  applied split land up to 1 mV apart at sae, and searches at carries and end codes run out of
  reads. It voids a run at both corners.
- At tt, 1e-4 lies within 0.21 mV of 1e-5 at every code searched (the largest, 0.21 mV, at code 31
  of sample 2) and in all sixteen figures of both samples.
- At ss, 1e-4 and 1e-5 agree at the first two codes searched (16 and 24: within 0.14 mV in every
  amplifier of both samples), give the same held codes (14 14 13 13 and 15 9 19 15) and the same
  calibrated offsets within 0.34 mV; the codes searched after a trim bit has been switched off
  (8 after 24, then 15, 23, 7 and the end codes) lie up to 10.4 mV apart, in some amplifiers only.
  So trim_step_mv and range_margin_mv differ by up to 8.3 mV. These are the codes whose offsets
  depend on the earlier codes through the first-cut trim's floating nodes (the trim memory of the
  plan's trim section), which hold their charge longest at ss, -40 C; two runs whose searches read
  different splits leave those nodes in different states. This reading is not proven: a run at one
  tolerance with another search path on the same cells was not made before the trim changed.

## Choice

By the rule, on these cells, reltol 1e-5 is the loosest that agrees with itself at ss; at tt alone
it would be 1e-4. The committed bench runs at reltol 1e-4 with device bypass:

- every figure at tt, and at ss every figure that does not pass through a code reached by switching
  a trim bit off, agrees with 1e-5 within the rule;
- the ss disagreement sits where the first-cut trim remembers its earlier codes, which the steered
  trim removes by construction;
- a run at 1e-5 takes about three times one at 1e-4 (25 against 13 to 16 minutes here with
  0.05 mV searches), which CI's 40 offset runs cannot carry.

`make convergence` is to be run again on the steered trim; the rule should then decide alone.

The bypass step of the target was not run on these cells (the run was stopped before it). On the
steered trim, the committed deck without bypass (`--bypass 0`, tt, no mismatch, reltol 1e-4, 0.25 mV
searches) lay within 0.15 mV of the same deck with bypass at every code searched and in every
figure (raw 0.014 against 0.015, calibrated 0.057 against 0.036, step 2.47 against 2.56, range
37.34 against 37.46 mV) and took 7.7 minutes against 5.8; the bench keeps bypass. The review's run
at ss had found the same within 0.01 mV.

## First runs on the steered trim

The steered trim arrived after the table. On it, at reltol 1e-4 with the searches of this page:

- at ss, -40 C, 1.62 V with no mismatch, one applied split gave splits at sae about 2 mV apart after
  different earlier reads (-10.11 mV after a read at 0 V, -12.13 mV for a slightly smaller applied
  split after reads at larger ones), while the decisions stayed consistent with the split measured
  at sae. The searches therefore step from their last read rather than interpolate between the
  bracket's ends; before that change every search at ss ran out of reads (`signoff sim ... offset
  --corner ss --samples 2`, sample 2: all 999);
- at tt with no mismatch (`signoff sim signoff/pucram.toml offset --corner tt --samples 0`, the
  committed deck) every amplifier calibrates to code 16: raw offset 0.015 mV, calibrated 0.036 mV,
  largest step at the three carries 2.56 mV, range margin 37.5 mV; 49 judged reads, 5.8 minutes
  with a load average of about 12 from others' simulations on the eight cores;
- at ss with no mismatch (the same deck with each read echoed, `--corner ss --samples 0`) the reads
  put the flip at -10.23 mV at code 16, but all three calibration votes at code 16 say dl lost, so
  the controller keeps code 16 and the calibrated offset is 10.22 mV; offsets by code 0, 7, 8, 15,
  16, 23, 24: 13.53, 10.20, 7.71, -3.20, -10.23, -7.50, -12.82 mV (largest carry step 7.03 mV);
- the curve bench at tt with no mismatch (`signoff sim signoff/pucram.toml curve --corner tt
  --samples 0`, 57 minutes with a load average of 5 to 12): mean step 2.21 mV, adjacent steps 0.90
  to 1.12 of the mean, and the two orders (16 down to 0 then 17 up to 31; 16 up to 31 then 15 down
  to 0) within 0.33 mV of each other at every code (order_diff_mv; the largest at code 10, then
  0.29 mV at code 1), against 2.7 mV on the first-cut trim. Two searches to 0.25 mV can differ by
  0.25 mV with no memory at all, so about 0.08 mV is left to the trim or the reads;
- a settle read after each code change (`--settle 1`, the same deck otherwise, tt, no mismatch)
  moved the offsets at codes 24, 8, 15, 23 and 7 by 0.04, 0.22, 0.01, 0.06 and 0.10 mV and the
  calibrated offset by 0.03 mV; the untrimmed offset (0.015 against 0.013 mV) straddles zero, so
  the two runs measured their range margins at opposite end codes. The bench spends no settle read.

## Cost of the tolerance

The plan gives the offset bench 3 minutes a run at tt at the converged tolerance. At reltol 1e-4 a
run at tt with no mismatch (`signoff sim signoff/pucram.toml offset --corner tt --samples 0`, no
other run of this work beside it) took 8.0 minutes on the first-cut trim, with a load average of 2.6
to 5.4 from others' simulations on the eight cores, and 5.8 minutes on the steered trim with the
deck of this page's commit, with a load average of about 12.

A cycle costs 2.7 times as much at 1e-4 as at 1e-3, not the 1.65 first measured on the bench whose
split source held the pair: the bench's first 30 cycles (test-mode entry and 25 reads at code 16),
run by ngspice alone from a run folder's deck with `rusage`, took

| reltol | xtrtol | analysis | accepted time points | rejected | Newton iterations |
|---|---|---|---|---|---|
| 1e-3 | 7 | 56.6 s | 3,667 | 1,285 | 22,665 |
| 1e-4 | 7 | 155 s | 9,652 | 4,439 | 53,601 |
| 1e-4 | 70 | 97.7 s | 3,780 | 1,369 | 25,538 |
| 1e-5 | 7 | 173 s for the first 15 cycles | 10,074 | 4,199 | 49,413 |

and loading the models costs about 38 s a run. The looser truncation-error factor of the third row
(xtrtol 70 at reltol 1e-4) has not been through this page's rule and is not used.

## Where a run's time goes

Measured on the committed deck before the searches were reworked (`signoff sim signoff/pucram.toml
offset --corner tt --samples 0`, schematic, tt, 27 C, 1.8 V, no mismatch; 9.4 minutes, 562 s of
CPU, one ngspice thread, with others' simulations keeping a load of 4.4 to 6 on the eight cores),
and the same run folder's deck run again by ngspice alone with `rusage` and its time points written
out (551 s of analysis, 379 s of it loading the devices; 27,195 accepted and 12,165 rejected time
points; 147,305 Newton iterations, 3.7 a time point):

| part of the run | cycles | share of the time points | time points a cycle |
|---|---|---|---|
| entering test mode | 5 | 3.8 % | 206 |
| test-mode searches (46 judged reads) | 46 | 62.1 % | 367 |
| second reset and calibration | 26 | 29.6 % | 310 |
| held-code search (3 reads) | 4 | 4.5 % | 307 |

Within a cycle, 39 % of the time points lie in the 2 ns after the clock falls (precharge, the latch
and trim nodes restored) and 49 % in the 3 ns after it rises (the read); the quiet rest of each half
holds 12 %, most of it the 10 to 12 points after the low-half stop where the searches alter their
sources. The steps there are already at the 0.5 ns largest step, so fewer time points in the quiet
parts could save a few per cent at most, and that cut was not made.

The steps in the busy parts are set by truncation error, not by Newton: 15 cycles of fixed reads
(test mode, code 16, fixed applied splits; the run folder's netlist run by ngspice alone) took 4,759
accepted and 2,160 rejected time points at reltol 1e-4, xtrtol 7, and exactly the same with
`itl4 = 30`, and 4,753 and 2,164 with `maxord = 3`. At xtrtol 14 the same cycles took 3,632 and
1,568 (65 s against 79 s), but the splits at sae moved by up to 32 uV and the swing of a read's
split with the previous decision grew from 0.10 to 0.17 mV: a change of tolerance, which this page's
rule would have to judge, so it was not taken either. The time per cycle therefore stays, and the
run is cut by cycles.

## What was cut (benches/gen_offset.py says why beside each setting)

- Bisection inside the predicted window. Each search now bisects the window p - u to p + u from its
  first read at p, reading an end no read has shown only once the window is within the resolution;
  before, its second read went to p - u or p + u to close the bracket first. Each half-width is
  0.1 mV x a power of two (code 16 25.6 mV, the others 3.2 mV, the held code 0.4 mV at a measured
  code and 0.8 mV between them), so that the last window is 0.2 mV and a read that lands up to
  0.05 mV beside its aim still ends the search.
- The ratio of split at sae to applied split is taken again only from two reads 4 mV or more apart
  at sae. A read's split at sae moves by about 0.1 mV with the decision of the read before it (fixed
  applied splits, tt, no mismatch: +50 uV after a read that dl lost, -50 uV after one it won), so
  the earlier rule (reads 0.3 mV apart in applied split, 0.07 mV at sae) could take a ratio off by a
  factor of two, and sent the first read of the next search, tens of mV away, mV from its aim.
- Each read steps from the last read of the run and allows for the shift its split at sae takes from
  the decisions before it: the change of sign times a shift learnt from reads less than 1 mV apart
  (half of each residual at a time, starting at 0). On amplifiers drawn as sources (the search tests),
  a shift of 0.1 mV either way held the window bisection without it in a cycle of reads landing
  outside the window until its 20 reads ran out (void figures); with it every search ends within two
  reads of its count. The search before this rework ended there too, at its own counts.
- Test mode starts one cycle earlier (reset released at the first clock fall, 10 ns), and the second
  reset, before calibration, holds rst_n low over one rising edge instead of two. The controller's
  23 calibration cycles are unchanged.

The reads of each search in the run at tt with no mismatch, before and after (the largest count of
the four amplifiers; the search ends when all four have):

| deck | 16 | 24 | 8 | 15 | 23 | 7 | 0 | held | all | cycles | minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| before | 8 | 7 | 7 | 6 | 5 | 5 | 8 | 3 | 49 | 81 | 9.4 |
| window bisection, ratio rule, shorter entry and reset | 8 | 5 | 5 | 5 | 5 | 5 | 6 | 3 | 42 | 72 | 8.4 |
| and the decision shift allowed for (committed) | 8 | 5 | 5 | 5 | 5 | 5 | 6 | 4 | 43 | 73 | 9.6 |

The minutes follow the load others' simulations put on the machine as much as the cycles: the last
two decks' runs took 7.0 and 7.9 s a cycle at load averages of about 5 to 5.6.

Figures of the same run before and after (`signoff sim signoff/pucram.toml offset --corner tt
--samples 0`, schematic, tt, 27 C, 1.8 V, no mismatch; all four amplifiers alike; mV):

| deck | raw_offset_mv | cal_offset_mv | trim_step_mv | range_margin_mv | held codes | minutes |
|---|---|---|---|---|---|---|
| before | 0.0150 | 0.0360 | 2.5550 | 37.4569 | 16 16 16 16 | 9.4 |
| window bisection, ratio rule, shorter entry and reset | 0.0442 | 0.0170 | 2.5031 | 37.4780 | 16 16 16 16 | 8.4 |
| and the decision shift allowed for (committed) | 0.0442 | 0.0548 | 2.3852 | 37.4320 | 16 16 16 16 | 9.6 |
| committed less before | 0.029 | 0.019 | -0.170 | -0.025 | | |

The differences are the searches' own: two brackets of 0.25 mV or less around one flip put their
middles up to 0.25 mV apart, and a flip in the split at sae is itself only defined to about 0.1 mV,
the shift that the decision before a read gives its split. The largest is at code 15 (2.540 mV
before, 2.293 after): the 15/16 carry (2.555 mV) set the largest step before, the 7/8 carry (2.183
before, 2.385 after) sets it now.

With mismatch, signoff's first two samples at tt (`signoff sim signoff/pucram.toml offset --corner tt
--samples 2`, schematic, 27 C, 1.8 V; before one run at a time, after two at a time; mV, amplifiers 0
to 3):

| sample | figure | before | committed | committed less before |
|---|---|---|---|---|
| 1 | raw_offset_mv | 7.5591 0.0376 6.1779 2.8790 | 7.6547 0.0604 6.3085 2.8007 | +0.096 +0.023 +0.131 -0.078 |
| 1 | cal_offset_mv | 1.4604 0.0483 2.2617 0.4112 | 1.5059 0.0315 2.2628 0.3170 | +0.046 -0.017 +0.001 -0.094 |
| 1 | trim_step_mv | 4.1005 4.1781 4.7348 1.7691 | 3.9540 4.1811 4.5969 1.5943 | -0.146 +0.003 -0.138 -0.175 |
| 1 | range_margin_mv | 31.3467 36.2659 29.5607 36.3814 | 31.3140 37.7294 29.5308 36.1725 | -0.033 +1.463 -0.030 -0.209 |
| 2 | raw_offset_mv | 0.3558 1.6286 7.0082 12.0497 | 0.3397 1.8052 7.0162 12.0664 | -0.016 +0.177 +0.008 +0.017 |
| 2 | cal_offset_mv | 1.9169 1.9789 0.3222 0.1600 | 2.0262 1.8527 0.2587 0.0045 | +0.109 -0.126 -0.063 -0.155 |
| 2 | trim_step_mv | 3.4771 3.7240 3.0694 2.0249 | 3.3799 3.6291 3.1286 2.0485 | -0.097 -0.095 +0.059 +0.024 |
| 2 | range_margin_mv | 36.5381 35.4595 28.1286 25.8089 | 36.6292 35.5126 28.1631 25.9164 | +0.091 +0.053 +0.034 +0.107 |

The held codes are the same (14 16 19 17 and 17 15 19 11), and every figure lies within 0.25 mV of
the earlier run's but one: amplifier 1's range margin in sample 1. Its untrimmed offset lies within
the resolution of zero (+0.038 mV before, -0.060 mV after), so the earlier run measured its margin at
code 31 (36.27 mV) and this one at code 0 (37.73 mV); both are margins of that amplifier, on the side
its search found. Judged reads, the largest count of the four amplifiers summed over the searches:
84 before and 57 after in sample 1 (12 of them at code 8, where amplifier 2's offset lay 4.8 mV from
its prediction), 74 and 48 in sample 2; minutes 14.1 and 13.0, 13.1 and 11.8.

## Budget

The plan's budget is 3 minutes a run at tt, alone on the machine. At this load a cycle costs 7 to
8 s, and 29 of a run's 73 cycles (entering test mode, reset and calibration) are fixed by the
controller, about 3.4 minutes by themselves; every test-mode search needs its reads to 0.25 mV. The
budget is not met at reltol 1e-4 on this netlist: 3 minutes for 73 cycles is 2.5 s a cycle, a third
of what a cycle costs here, which only a tolerance or netlist change could give (xtrtol above, or
fewer devices switching in each cycle), and either must pass this page's rule first.

## The run on the far-plate trim

The same three tolerances on the committed cells of this round (far-plate trim with feet, the
amplifier's 1.68/0.25 um latch-node precharge and equalizer) and the committed searches, with dout
read 6.8 ns after the clock rise: `python3 benches/gen_offset.py --convergence DIR`, then `signoff sim
DIR/convergence.toml conv_r5 conv_r4 conv_r3 --corner tt,ss --samples 2 -j 2` (the first two steps of
`make convergence`; signoff's mismatch samples 1 and 2, searches bisecting to 0.05 mV; schematic; two
runs at a time beside a CI run). mV, amplifiers 0 to 3; "void" is a search that did not end (999).

| run | figure | reltol 1e-3 | 1e-4 | 1e-5 | largest 1e-4 less 1e-5 |
|---|---|---|---|---|---|
| tt sample 1 | raw_offset_mv | 6.83 void 4.72 1.30 | 6.76 2.93 4.68 1.34 | 6.76 2.91 4.67 1.32 | 0.02 |
| tt sample 1 | cal_offset_mv | 0.59 0.68 0.52 1.19 | 0.48 0.66 0.51 1.16 | 0.48 0.64 0.54 1.19 | 0.02 |
| tt sample 1 | trim_step_mv | 2.10 void 2.34 2.46 | 2.11 1.61 2.34 2.51 | 2.13 1.60 2.32 2.47 | 0.04 |
| tt sample 1 | range_margin_mv | void void 25.99 void | 25.18 27.36 25.75 30.68 | 25.18 27.36 25.72 30.64 | 0.04 |
| tt sample 2 | raw_offset_mv | 0.22 void 2.84 12.41 | 0.18 7.76 2.78 12.25 | 0.18 7.78 2.76 12.26 | 0.01 |
| tt sample 2 | cal_offset_mv | 0.23 0.42 1.12 0.86 | 0.19 0.27 1.17 0.91 | 0.17 0.29 1.19 0.94 | 0.03 |
| tt sample 2 | trim_step_mv | 2.16 void 1.74 2.44 | 2.14 2.60 1.76 2.46 | 2.15 2.58 1.75 2.44 | 0.02 |
| tt sample 2 | range_margin_mv | 30.93 void 27.55 16.51 | 30.95 21.11 27.81 16.57 | 30.93 21.11 27.77 16.56 | 0.04 |
| ss sample 1 | raw_offset_mv | 5.72 1.68 3.67 0.90 | 5.80 1.73 3.85 0.87 | 5.80 1.73 3.83 0.87 | 0.02 |
| ss sample 1 | cal_offset_mv | 0.14 1.05 0.37 0.66 | 0.42 1.24 0.05 0.68 | 0.47 1.25 0.00 0.71 | 0.05 |
| ss sample 1 | trim_step_mv | 1.63 1.05 1.25 1.17 | 1.41 0.97 1.50 1.34 | 1.73 1.13 1.57 1.37 | 0.32 |
| ss sample 1 | range_margin_mv | 15.19 17.88 16.38 19.12 | 15.18 18.21 15.87 19.76 | 15.26 17.24 15.89 19.94 | 0.97 |
| ss sample 2 | raw_offset_mv | 0.02 6.71 3.11 10.84 | 0.02 6.70 3.07 10.33 | 0.02 6.69 3.08 10.33 | 0.01 |
| ss sample 2 | cal_offset_mv | 0.40 1.31 0.11 0.55 | 0.40 1.25 0.32 0.30 | 0.36 0.51 0.33 0.30 | 0.74 |
| ss sample 2 | trim_step_mv | 1.18 0.85 void 1.33 | 1.56 1.59 1.14 1.37 | 1.47 1.67 1.17 1.29 | 0.09 |
| ss sample 2 | range_margin_mv | 18.77 12.55 17.30 8.09 | 19.68 12.26 17.52 8.47 | 19.64 13.03 17.49 8.44 | 0.77 |

Reltol 1e-3 voids searches at tt (three of amplifier 1's four figures in both samples, and the range
of amplifiers 0 and 3 in sample 1) and one step at ss, so it is no setting for this bench. At tt, 1e-4 lies within 0.04 mV of 1e-5 on every figure. At ss it does not: the untrimmed offsets
agree within 0.02 mV, but amplifier 1 of sample 2 calibrates to code 22 at 1e-4 and to 21 at 1e-5
(calibrated -1.25 against +0.51 mV, codes a step apart near a tie of the votes), and the range
margin and the step move by up to 0.97 and 0.32 mV (the end-code and carry searches of sample 1,
amplifier 1). So no tolerance looser than 1e-5 meets the rule at ss, and 1e-5 took 23 to 26 minutes a
run here against 11 for 1e-4 (two at a time beside a CI run): 40 runs at 1e-5 would put CI far past
the 120 minutes a landing allows. The bench stays at 1e-4, and its ss figures carry up to about 1 mV
of solver error, and a held code can differ by one; offset_convergence stays pending with these
figures.
The bypass-off run at the chosen tolerance (the last step of `make convergence`) was not made this
round. The curve bench uses the offset bench's setting and was not run on this trim.

## Integration method on the far-plate trim

The bench had run with gear integration since trapezoidal steps lost controller output edges (when
tm_code's sources still stepped; they now reach their buffers through 0.1 to 0.9 ns RC edges and every
slot checks its code nets) and since, with the split source cut off before sae on the first-cut trim,
the two methods put some offsets 4 to 9 mV apart (design failures page). On the far-plate trim both
were run again at reltol 1e-4, xtrtol 7, device bypass, with every search bisecting to 0.05 mV. The
last step of `make convergence` now makes this check (`benches/gen_offset.py --method-check` types out
both decks and a configuration that includes the product's; `signoff sim` runs both at tt and at ss,
-40 C). The runs below were made from the same decks (`benches/gen_offset.py --out DIR --resolution
0.05`, and the same with `--method gear`) with `signoff sim CONFIG BENCH --corner tt --samples 0` and
`--corner ss --at temp=-40 --samples 0` (schematic, no mismatch, the two methods side by side; 1.8 V
at tt, 1.62 V at ss). Figures in mV, all four amplifiers alike with no mismatch:

| corner | method | raw_offset_mv | cal_offset_mv | trim_step_mv | range_margin_mv | judged reads | minutes |
|---|---|---|---|---|---|---|---|
| tt, 27 C | gear | 0.1544 | 0.1533 | 1.9137 | 28.5451 | 65 | 13.6 |
| tt, 27 C | trapezoidal | 0.1480 | 0.1761 | 1.8997 | 28.4964 | 65 | 9.9 |
| tt, 27 C | difference | 0.006 | 0.023 | 0.014 | 0.049 | | |
| ss, -40 C | gear | 0.0251 | 0.3248 | 1.4341 | 18.2454 | 68 | 10.3 |
| ss, -40 C | trapezoidal | 0.0251 | stopped | 1.416 from codes 16 to 7 | stopped | 69 by code 7 | |

Offsets by code at tt (gear, then trapezoidal): 16: 0.154, 0.148; 24: -15.152, -15.118; 8: 15.350,
15.323; 15: 1.942, 1.946; 23: -13.238, -13.218; 7: 17.261, 17.208; 31: -28.545, -28.496; held code
16: 0.153, 0.176. Every figure lies within 0.05 mV of gear's (the largest, the range margin, 0.049),
and so does every code but 7 (0.053 mV); a bracket 0.05 mV wide puts two flips that agree exactly up
to 0.05 mV apart, so that is the resolution of this comparison.

At ss, -40 C (1.62 V) the two agree at code 16 (0.025 mV both) and code 24 (-10.401 against -10.412),
but not at the codes reached after it: code 8 10.226 against 10.410, code 15 1.028 against 1.142,
code 23 -8.967 against -8.996, code 7 11.229 against 11.409 mV (gear, then trapezoidal; 0.185, 0.114,
0.029 and 0.180 mV apart). The largest carry step happened to agree (1.434 against 1.416 mV, both at
the 23/24 carry), and the trapezoidal run was stopped after code 7 to free its core. At code 8 gear's
first read at 10.250 mV went to dl and trapezoidal's read at 10.390 mV, after five reads below the
flip, went to dlb. A read's decision at ss also follows the reads before it (read history, design
failures page), and the two searches reached code 8 by different reads (code 24 took 16 reads in
each, on different splits), so these runs do not separate the method from the search path (three gear runs on the same cells
at ss, -40 C whose searches read different splits put code 31 at -18.245, -18.401 and -19.457 mV and
code 24 at -10.401, -9.449 and -10.410 mV; bench minutes page);
trapezoidal also needed 13 and 15 reads at codes 7 and 23 where gear needed 7. Whether it is the method or the search path at ss that moves those codes, the
rule is not met at ss, -40 C, and the bench stays on gear. The fair test of both is against gear at
reltol 1e-5 at ss, with one fixed sequence of applied splits, which was not run.

Over the same 16 cycles (test-mode entry and 12 reads at fixed alternating splits of 0.3 to 1.5 mV
applied, tt, no mismatch; the run folder's netlist run by ngspice alone with `rusage`), trapezoidal
took 3,908 accepted and 1,694 rejected time points and 22,732 Newton iterations in 102 s, against
5,466, 2,442, 30,273 and 148 s for gear, with every split at sae within 2.1 uV of gear's and every
decision the same. The committed bench runs gear.


## The run on the 6.0/0.5 um latch pair

`make convergence`'s decks and configuration (`benches/gen_offset.py --convergence`, searches to
0.05 mV) on a copy of the tree with the 6.0/0.5 um latch pair and the far-plate trim with feet, and
the offset deck before this round's read cuts (bench minutes page); `signoff sim CONFIG conv_r3
conv_r4 conv_r5 --corner tt,ss --samples 2 -j 5`, schematic, signoff's samples 1 and 2. Minutes are
wall minutes with eight simulations on the eight cores.

| corner | reltol | bypass | amplifier | raw | cal | step | range | largest difference from reltol 1e-5, mV | minutes |
|---|---|---|---|---|---|---|---|---|---|
| ss, sample 1 | 1e-3 | on | 0 | 3.59 | 0.21 | 999.00 | -999.00 | void: a search did not end | 8.0 |
| ss, sample 1 | 1e-3 | on | 1 | 1.98 | 0.80 | 999.00 | 14.31 | | |
| ss, sample 1 | 1e-3 | on | 2 | 2.63 | 0.31 | 999.00 | 14.29 | | |
| ss, sample 1 | 1e-3 | on | 3 | 1.33 | 0.05 | 999.00 | -999.00 | | |
| ss, sample 1 | 1e-4 | on | 0 | 3.46 | 0.05 | 999.00 | 13.90 | 0.08 | 17.4 |
| ss, sample 1 | 1e-4 | on | 1 | 1.95 | 0.72 | 999.00 | 14.57 | | |
| ss, sample 1 | 1e-4 | on | 2 | 2.52 | 0.21 | 0.94 | 14.48 | | |
| ss, sample 1 | 1e-4 | on | 3 | 1.36 | 0.05 | 999.00 | 16.17 | | |
| ss, sample 1 | 1e-5 | on | 0 | 3.47 | 0.13 | 999.00 | 13.93 | 0.00 | 29.3 |
| ss, sample 1 | 1e-5 | on | 1 | 1.95 | 0.73 | 999.00 | 14.62 | | |
| ss, sample 1 | 1e-5 | on | 2 | 2.52 | 0.21 | 0.96 | 14.50 | | |
| ss, sample 1 | 1e-5 | on | 3 | 1.36 | 0.00 | 999.00 | 16.12 | | |
| ss, sample 2 | 1e-3 | on | 0 | 0.48 | 0.42 | 999.00 | 15.07 | void: a search did not end | 8.0 |
| ss, sample 2 | 1e-3 | on | 1 | 4.44 | 0.35 | 999.00 | 11.06 | | |
| ss, sample 2 | 1e-3 | on | 2 | 1.51 | 0.78 | 999.00 | -999.00 | | |
| ss, sample 2 | 1e-3 | on | 3 | 6.88 | 0.49 | 999.00 | 8.84 | | |
| ss, sample 2 | 1e-4 | on | 0 | 0.46 | 0.43 | 999.00 | 15.49 | 0.12 | 15.6 |
| ss, sample 2 | 1e-4 | on | 1 | 4.51 | 0.30 | 999.00 | 11.41 | | |
| ss, sample 2 | 1e-4 | on | 2 | 1.55 | 0.66 | 999.00 | 15.11 | | |
| ss, sample 2 | 1e-4 | on | 3 | 6.88 | 0.52 | 999.00 | 9.26 | | |
| ss, sample 2 | 1e-5 | on | 0 | 0.46 | 0.46 | 999.00 | 15.48 | 0.00 | 27.8 |
| ss, sample 2 | 1e-5 | on | 1 | 4.39 | 0.30 | 999.00 | 11.32 | | |
| ss, sample 2 | 1e-5 | on | 2 | 1.55 | 0.65 | 999.00 | 15.10 | | |
| ss, sample 2 | 1e-5 | on | 3 | 6.85 | 0.46 | 999.00 | 9.22 | | |
| tt, sample 1 | 1e-3 | on | 0 | 4.35 | 0.62 | 1.80 | 22.49 | 0.57 | 7.3 |
| tt, sample 1 | 1e-3 | on | 1 | 2.37 | 0.44 | 1.26 | 23.16 | | |
| tt, sample 1 | 1e-3 | on | 2 | 2.87 | 0.66 | 1.82 | 23.49 | | |
| tt, sample 1 | 1e-3 | on | 3 | 1.40 | 0.65 | 2.02 | 25.44 | | |
| tt, sample 1 | 1e-4 | on | 0 | 4.30 | 0.52 | 1.88 | 23.11 | 0.06 | 14.9 |
| tt, sample 1 | 1e-4 | on | 1 | 2.33 | 0.42 | 1.37 | 23.58 | | |
| tt, sample 1 | 1e-4 | on | 2 | 2.88 | 0.73 | 1.75 | 23.42 | | |
| tt, sample 1 | 1e-4 | on | 3 | 1.47 | 0.64 | 2.12 | 25.89 | | |
| tt, sample 1 | 1e-5 | on | 0 | 4.28 | 0.55 | 1.88 | 23.05 | 0.00 | 31.3 |
| tt, sample 1 | 1e-5 | on | 1 | 2.33 | 0.43 | 1.36 | 23.56 | | |
| tt, sample 1 | 1e-5 | on | 2 | 2.87 | 0.73 | 1.79 | 23.42 | | |
| tt, sample 1 | 1e-5 | on | 3 | 1.46 | 0.64 | 2.12 | 25.86 | | |
| tt, sample 2 | 1e-3 | on | 0 | 0.53 | 0.52 | 1.76 | 24.22 | 997.47 | 7.8 |
| tt, sample 2 | 1e-3 | on | 1 | 5.54 | 0.81 | 999.00 | 19.29 | | |
| tt, sample 2 | 1e-3 | on | 2 | 1.58 | 0.02 | 999.00 | 24.41 | | |
| tt, sample 2 | 1e-3 | on | 3 | 8.25 | 0.22 | 2.12 | 16.39 | | |
| tt, sample 2 | 1e-4 | on | 0 | 0.58 | 0.54 | 1.80 | 24.47 | 0.03 | 14.7 |
| tt, sample 2 | 1e-4 | on | 1 | 5.45 | 0.71 | 2.11 | 19.34 | | |
| tt, sample 2 | 1e-4 | on | 2 | 1.56 | 0.02 | 1.55 | 24.57 | | |
| tt, sample 2 | 1e-4 | on | 3 | 8.13 | 0.00 | 1.97 | 16.80 | | |
| tt, sample 2 | 1e-5 | on | 0 | 0.57 | 0.56 | 1.79 | 24.47 | 0.00 | 30.4 |
| tt, sample 2 | 1e-5 | on | 1 | 5.47 | 0.72 | 2.08 | 19.32 | | |
| tt, sample 2 | 1e-5 | on | 2 | 1.55 | 0.03 | 1.53 | 24.56 | | |
| tt, sample 2 | 1e-5 | on | 3 | 8.12 | 0.02 | 1.94 | 16.81 | | |

At tt, reltol 1e-4 lies within 0.06 mV of 1e-5 on every figure. At ss it now lies within 0.12 mV
on every figure that both runs give (on the 3.0/0.5 um pair a held code moved a step and a range
margin 0.97 mV): the held codes are the same at every tolerance. So reltol 1e-4 is the loosest setting
within the rule at both corners, and the bench keeps it. 1e-3 voids searches at both corners. At ss
the step is void at every tolerance in most amplifiers: code 24's search did not end within its 20
reads at 0.05 mV (it ended 3.2 mV wide), because its prediction starts from a first guess of the step
(2.3 mV in these decks) about five times the step at ss (trim page), so the step at ss is not shown
converged by this run; the committed bench's searches end at 0.25 mV, where its CI runs give a step
at ss. 1e-5 took 28 to 31 minutes a run against 15 to 17 for 1e-4.

The same decks in trapezoidal and in gear integration (`benches/gen_offset.py --method-check`, the
last step of `make convergence`; `signoff sim build/method/method.toml method_trap method_gear
--corner tt,ss --samples 0 -j 4`, no mismatch, reltol 1e-4, searches to 0.05 mV; same copy of the
tree with this round's read cuts), mV:

| corner | method | raw_offset_mv | cal_offset_mv | trim_step_mv | range_margin_mv |
|---|---|---|---|---|---|
| tt, 27 C | gear | 0.1510 | 0.1738 | 1.6461 | 24.3994 |
| tt, 27 C | trapezoidal | 0.1458 | 0.1775 | 1.6474 | 24.3089 |
| ss, -40 C | gear | 0.0247 | 0.1353 | 1.1032 | 15.6588 |
| ss, -40 C | trapezoidal | 0.0374 | 0.0996 | 1.1758 | 15.5680 |

On the 6.0 um pair the two methods agree within 0.091 mV at both corners (range margin at tt, 0.091;
at ss the step 0.073 and the range margin 0.091), inside the 0.25 mV rule but not within the 0.05 mV
that the check asks before the bench leaves gear, so the bench stays on gear. Trapezoidal at 1e-4
against gear at 1e-5 on the same samples, which would settle it, was not run.

Device bypass off at the chosen reltol 1e-4 (`signoff sim CONFIG conv_r4_nobypass --corner ss,tt
--samples 2 -j 3`, same copy of the tree): ss samples 1 and 2 and tt sample 1 lie within 0.088, 0.078
and 0.045 mV of the same runs with bypass on every figure they give, with the same held codes (15.0 to
16.4 minutes a run). The tt sample 2 run was stopped after 12 minutes to leave memory to a CI run that
had started beside it, and is not recorded. The bench keeps bypass.
