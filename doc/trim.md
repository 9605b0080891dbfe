# Sense-amplifier trim

The trim sets a sense amplifier's offset by making one latch node carry more capacitance than the
other. In the isolated-bitline latch both nodes (na, nb) start at vdd when the tail turns on and
discharge together at first. The node with more capacitance falls more slowly, stays higher, and so
wins, just as if its input had been raised. Extra capacitance on na therefore acts like a positive
split (dl above dlb) and lowers the offset os = v(dl) - v(dlb) at which sa_q flips.

Every figure on this page is from the schematic. "Block bench" is the trim's own bench (one
amplifier with its trim, its dout latch and the sense-enable chain, three more amplifiers on sae;
offsets searched to 0.1 mV at sae, reltol 1e-4), run as `signoff sim signoff/pucram.toml trim
--corner C --at temp=T --samples 0`; `make trim` runs it at the five corners and both temperature
ends.

## Steered pairs

Every MIM unit is always connected to na or to nb through a closed pfet switch, and its bottom plate
(metal3) is on vss. Each weight is a pair of units whose capacitances differ, steered oppositely by
one control bit: with the bit set the larger unit (X) sits on na and the smaller (Y) on nb, and with
the bit clear the two swap. Both nodes carry the same units at every code and only the difference
moves. No trim node floats from one cycle to the next: a unit on the losing node follows it down
until its switch cuts off (the plate then rests near 1.0 to 1.2 V for the rest of that cycle) and the
precharge restores it through the same switch, so the offset at a code does not depend on the codes
set before it.

| pair | steered by | X on na when | X | Y | weight D = C(na) - C(nb) |
|---|---|---|---|---|---|
| bit k (0 to 4) | code k | code k = 1 | (2.00 + 0.05 x 2^k) x 2.00 um | 2.00 x 2.00 um | +/- 2^k d |
| half step | cal | cal = 0 | 2.15 x 2.35 um | 2.00 x 2.50 um | +0.49 d in reads, -0.49 d in calibration |
| fixed | none | never (X always on nb) | 2.40 x 2.40 um | 2.00 x 2.80 um | -1.49 d |

Here d = Ca x 0.05 um x (2.00 um + dw) is the capacitance of 0.05 um of width on a 2.00 um long
unit (0.215 fF typical, 0.25 fF cap high, 0.18 fF cap low). Adding the rows gives D = d (2 code - 32)
in reads, zero at code 16 (offset binary, 16 = no trim), and D = d (2 code - 33) while cal = 1. One
code step is 2 d. While calibrating, nb is heavier by half a step than in a read at the same code, so
the offset the controller sees is half a step higher, and its successive approximation, which keeps
a bit while os is still positive, ends on the code whose read offset is nearest zero.

The bits' widths are on the 0.05 um grid at a common length, so their ratios hold at every cap
corner. The half-step and fixed weights (d/2 and 1.5 d) are not on that grid, so they are pairs of
equal perimeter: for units of equal w + l the dw terms of C = Ca (w + dw)(l + dw) cancel and the
difference is Ca times the area difference, 0.0525 um2 (half) and 0.16 um2 (fixed), the least such
pairs that make 0.49 d and 1.49 d. Against the bits they drift by at most 6 % of their own weight
between cap corners (dw 0.055 to 0.245 um), which moves the centre by under 0.05 of a step.

## Why w0 = 0.05 um and l = 2.00 um: the offset per femtofarad (review T4)

Before sizing, the present amplifier was run with a symmetric stand-in load: one 19.85 x 2.00 um MIM
unit on each latch node (86 fF typical; 101 fF cap high, 73 fF cap low) and the slice's wire, with a
width imbalance of +/- 0.25 um between the two units, the dout latch and the sense-enable chain as in
the amplifier's bench, splits on dl/dlb through 2 kOhm of poly, 20 ns cycles so that the precharge
leaves nothing of the last read, and a bisection of the split at sae to 0.05 mV (one ngspice run a
corner and temperature, reltol 1e-4, 4 amplifiers with 0, +0.5, -0.5 and +1.6 um of imbalance).

| corner | -40 C, mV/fF | 125 C, mV/fF | step at w0 = 0.05, l = 2.00 (2 d), mV, -40 / 125 C |
|---|---|---|---|
| tt 1.80 V | 5.51 | 6.47 | 2.37 / 2.78 |
| ss 1.62 V, cap high | 3.94 | 4.83 | 1.97 / 2.42 |
| ff 1.98 V, cap low | 7.49 | 8.62 | 2.74 / 3.15 |
| sf 1.62 V | 4.56 | 5.77 | 1.96 / 2.48 |
| fs 1.62 V | 4.11 | 4.98 | 1.77 / 2.14 |

The offset per femtofarad is linear over the whole range (+1.6 um gave the same slope within 3 %)
and about three times the plan's estimate: the common mode falls by about 0.6 V before the latch
regenerates, so one femtofarad in 140 fF is worth 4 to 9 mV. At w0 = 0.10 um (the least width step
the plan allowed, so that d/2 and 1.5 d stay on the grid) a step would be 4 to 6 mV, over the 4.0 mV
limit at most corners; w0 = 0.05 um with the two equal-perimeter pairs is the least step the grid
gives. A longer common length l only raises the step (d grows with l + dw faster than the node), so l
stays at 2.00 um, the least the kit's generator draws. Every unit is one the generator makes: both
sides at least 2.00 um, on the 0.05 um grid.

The step's spread over the corners (ff at 125 C against sf at -40 C, 2.4 x with the trim in place,
below) is far wider than the 1.13 x window between the range (15.5 s >= 33 mV, s >= 2.13 mV) and the
step budget (s <= 2.40 mV nominal for 3.0 mV with the carry mismatch). The trim cannot narrow it:
the spread is the amplifier's (overdrive of the latch pair), and the cap corners already cancel (d
and the node scale together). What gives way, at w0 = 0.05 um:

- the step budget of 3.0 mV: 3.36 mV at ff, 125 C (the limit 4.0 mV holds with no mismatch);
- the 1.5 mV stretch of the calibrated offset at fast and hot corners (half a step, 1.68 mV at ff);
- the range budget: 21.1 mV above code 16 and 22.4 mV below at sf, -40 C (24 to 25 mV at ss and fs,
  -40 C), which covers untrimmed offsets up to about 16 mV with 5 mV to spare, not the 28 mV of four
  sigma at 7 mV. The largest untrimmed offset the offset bench has printed is 16.6 mV (ff, sample 2,
  CI run of 4520cc4).

## Switches (review T1 and T5)

Each unit has two pfet switches of the same size, one to na and one to nb, and exactly one is on.
The gates are the code bits and their complements from six inverters in the trim (five code bits and
cal); the fixed pair's gates are tied to vss and vdd. Every switch is off at some code and in some
standby state, so all have L = 0.25 um (T5); at ff, 125 C, 1.98 V a pfet_01v8 leaks 0.03 nA per um
there, so the 56 open switches of the macro leak about 2 nA in all.

A unit lags its node through its switch while the latch decides, and loses part of its capacitance
in proportion to R C / T. Each unit's switches are therefore as wide as its capacitance asks: 1.075
um for the 9.245 fF of a 2.00 x 2.00 um unit, and 0.025 um more per d of the unit's excess (1.100,
1.125, 1.175, 1.275 and 1.475 um for X0 to X4; 1.340 and 1.325 um for the half-step pair, 1.515 and
1.475 um for the fixed pair). Every unit then has the same R C, so the binary ratios hold at any
switch strength, and the switch parasitics (about 3.7 fF a um of width: channel, junctions and
overlap) add to every weight in the same proportion (the weights are 1.43 times their MIM part at
tt). The width steps are on the 0.005 um grid, so X_k - Y_k is exactly 2^k x 0.025 um.

How wide: at ss, -40 C, 1.62 V a 1.075/0.25 um switch is 6.6 kOhm with the node at vdd and 10.7 kOhm
at 1.4 V, so the least unit's R C is 0.07 to 0.12 ns against a decision of about 0.3 to 0.5 ns there:
the review's 0.1 T is not met. It was traded against the node and the read history:

| Y switch (um) | node at tt (fF) | ss, -40 C: carries / mean | fs, -40 C: carries / mean | ff, 125 C: carries / mean |
|---|---|---|---|---|
| 0.43 | 117 | -1.1 to 1.0, search ends on 19 | 0.61 to 5.0 | 0.87 to 2.15 |
| 0.86 | 134 | -0.26 to 1.14 | 0.28 to 0.92 | 1.05 to 1.17 |
| 1.075 | 142 | 0.97 to 1.01 | 0.99 to 1.03 | 0.99 to 1.00 |
| 1.29 | 151 | 0.99 to 1.01, read history 1.6 mV | 0.97 to 1.01 | 0.99 |
| 2.15 | 186 | 0.24 to 1.20 | 0.93 to 0.99 | 0.96 to 0.99; mean step 3.98 mV |

(Block bench variants with every switch scaled alike, no mismatch, one run each; the 1.075 um row,
the 0.86 um row at ss and the 1.29 um row at ss are from the bench with its conditioning read, the
others from its first form without it, where the read history of the next section also moves the
slow corners. Narrower switches let the units drop out of the decision at the cold corners; wider
ones add node capacitance, which the amplifier's precharge does not restore in a clock half, and
raise the step at ff, 125 C towards the 4.0 mV limit.)

With 1.075 um the review's T1 case holds: no mismatch, at ss, -40 C, 1.62 V the 7/8, 15/16 and
23/24 steps are 1.004, 0.995 and 1.000 of the mean step and the search ends on code 16; at ff, 125 C,
1.98 V 1.016, 1.001 and 0.999, code 16 (block bench, `signoff sim ... trim --corner ss,ff`).

## Results: block bench, no mismatch

These runs were made in a copy of the tree whose amplifier still drove its pass gates from sae itself and still had its calibration short; `signoff sim ... trim` on the present amplifier is in the results table of the README.

`make trim` (`signoff sim signoff/pucram.toml trim --corner tt,ss,ff,sf,fs --at temp=-40,125
--samples 0 -j 2`), each corner at its own supply and passives; offsets in mV at sae. "Carries" is
the 7/8, 15/16 and 23/24 steps over the mean step (os(0) - os(31)) / 31; "half" is the offset
change with the trim's cal pin high in a read, over the mean step; "order" is code 16 searched again
after codes 31 and 0; "held" is the held code after 100 reads of alternating data; "history" is code
16 after reads that dlb won against after reads that dl won.

| corner | temp | mean step | carries | range below / above 16 | half | end code | order | held | history | energy fJ |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.09 | 0.99 to 0.99 | 33.4 / 31.3 | 0.57 | 16 | 0.03 | 0.03 | 0.03 | 375 |
| tt | 125 | 2.85 | 0.99 to 1.01 | 45.7 / 42.8 | 0.54 | 16 | 0.03 | 0.03 | 0.03 | 428 |
| ss | -40 | 1.54 | 1.00 to 1.00 | 24.4 / 23.2 | 0.55 | 16 | 0.04 | 0.04 | 1.31 | 258 |
| ss | 125 | 2.34 | 1.01 to 1.01 | 37.4 / 35.2 | 0.53 | 16 | 0.04 | 0.04 | 1.12 | 316 |
| ff | -40 | 2.59 | 0.97 to 0.98 | 41.4 / 38.7 | 0.57 | 16 | 0.04 | 0.04 | 0.04 | 479 |
| ff | 125 | 3.36 | 1.00 to 1.02 | 53.7 / 50.4 | 0.55 | 16 | 0.03 | 0.03 | -0.03 | 541 |
| sf | -40 | 1.41 | 0.99 to 1.03 | 22.4 / 21.1 | 0.57 | 16 | 0.03 | 0.03 | 0.72 | 253 |
| sf | 125 | 2.34 | 0.98 to 1.01 | 37.4 / 35.1 | 0.56 | 16 | 0.04 | 0.04 | 0.45 | 310 |
| fs | -40 | 1.58 | 0.97 to 1.01 | 25.2 / 23.8 | 0.55 | 16 | 0.03 | 0.03 | 0.03 | 288 |
| fs | 125 | 2.22 | 1.00 to 1.00 | 35.5 / 33.2 | 0.56 | 16 | 0.03 | 0.03 | 0.03 | 334 |

Convergence (block bench at tt, 27 C and ss, -40 C, reltol 1e-3, 1e-4 and 1e-5, no mismatch): 1e-4
lies within 0.19 mV of 1e-5 at every searched code (0.06 mV at ss), 1e-3 up to 5.5 mV away at tt
(code 0). The bench runs at 1e-4, 2.5 to 3.3 minutes a corner on one thread with other runs on the
machine. Its searches halt in the precharge half, set the split, and read one cycle at a time; each
judged read follows a read of 150 mV that dl wins, so every search starts from the same history.

## Read history at the slow corners (the amplifier's precharge)

At ss the offset at a code depends on the data of the read before it: 1.31 mV at -40 C and 1.12 mV
at 125 C between reads that follow a read dlb won and reads that follow one dl won (sf: 0.72 and 0.45
mV; tt, ff and fs: 0.03). The latch-node precharge (0.84/0.25 um) and equalizer (0.42/0.25 um) of the
amplifier restore the 158 fF node of ss with a time constant of about 1 ns, so 5 ns of precharge
leave about 0.5 mV of the last decision on na - nb at the next sae. With the precharge devices at
1.68/0.25 um and the equalizer at 1.68/0.25 um the history at ss, -40 C fell to 0.04 mV and the mean
step rose from 1.58 to 1.89 mV (block bench with that amplifier, one run). The amplifier is not part
of the trim; until it changes, a read at ss carries +/- 0.65 mV of the last read's data, and a
calibration at ss is held within it.

## Node capacitance and energy (review T2 and T3)

Small-signal capacitance of na at 100 MHz with na and nb at vdd (trim alone; amplifier alone with sae
high; slice wire 9 fF):

| | trim, code 16 | trim, heavy side at code 0 or 31 | amplifier | total, code 16 | total, heavy side |
|---|---|---|---|---|---|
| tt, 27 C | 117.7 fF | 122.6 fF | 15.5 fF | 142 fF | 147 fF |
| ss, -40 C, cap high | 133.0 fF | 138.5 fF | 15.9 fF | 158 fF | 163 fF |
| ff, 125 C, cap low | 105.5 fF | 109.9 fF | 15.5 fF | 130 fF | 134 fF |

Of the trim's 118 fF at tt, 74 fF are the seven MIM units on the node and 44 fF the switches. The
plan's 90 fF latch-node budget is exceeded by about 60 %; a budget that includes this trim is 165 fF.

Energy of one amplifier with its trim per fire (its supply charge over a read of 150 mV and the
precharge that follows, times vdd; block bench): the last column of the results table, 253 fJ (sf, -40 C) to 541 fJ (ff, 125 C), 375 to 428 fJ at tt, against the plan's 60 fJ an amplifier. Four amplifiers at about 0.4 pJ a read are about 80 uW at 100 MHz under alternating read and write: the whole-macro bench at tt gave p_rw_uw = 656 uW with this trim against 594 uW with the first cut's (power_rw on the pending list).

## Mismatch

With mismatch, the offset bench at tt (8 samples, reltol 1e-4, the tt runs of a clean-clone CI run of the committed tree) measured carry steps from 1.07 to 6.32 mV, 11 of 32 over the 4.0 mV limit, and calibrated offsets up to 5.64 mV, against carries within 3 % of the mean with no mismatch. The kit's MIM mismatch (0.47 % / sqrt(um2)) gives a carry error of about 0.15 fF, under a tenth of a step, so the spread is not the units'. Its cause is not found yet (trim_step and offset_calibrated on the pending list); the searches' brackets and the read history above are where to look first.

## What replaced what

The first cut switched series stacks of 1 x 1 um units onto na and let open plates float. The kit's
generator turns a 1 x 1 um request into 2 x 2 um, so those stacks could not be drawn as simulated,
and the floating middle and far-plate nodes carried charge from one code to the next (the curve
differed by up to 2.7 mV between two search orders at tt with no mismatch). A reset pulse for the
floating nodes was the other way open: it needs a timing signal from ctrl in every cycle where a code
can change and drawable fractions of a unit, which 2 x 2 um units cannot give without a series
stack of a dozen units for the least bit. In the block bench at ss, -40 C the first cut's trim
returned to code 16 1.36 mV away after codes 31 and 0, and its calibration ended on 15.
