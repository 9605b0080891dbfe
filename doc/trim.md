# Sense-amplifier trim

The trim sets a sense amplifier's offset by making one latch node carry more capacitance than the
other. In the isolated-bitline latch both nodes (na, nb) start at vdd when the tail turns on and
discharge together at first. The node with more capacitance falls more slowly, stays higher, and so
wins, just as if its input had been raised. Extra capacitance on na therefore acts like a positive
split (dl above dlb) and lowers the offset os = v(dl) - v(dlb) at which sa_q flips.

Every figure on this page is from the schematic. "Block bench" is the trim's own bench (one
amplifier with its trim, its dout latch and the sense-enable chain, three more amplifiers on sae;
offsets searched to 0.1 mV at sae, reltol 1e-4; a second trim on the same code pins gives the trim's
part of na's capacitance), run as `signoff sim signoff/pucram.toml trim --corner C --samples N`
(N = 0: no mismatch; N = 2: the nominal run and signoff's mismatch draws 1 and 2). Corners are
signoff's: tt 1.80 V 27 C; ss 1.62 V -40 C, cap high; ff 1.98 V 125 C, cap low; sf 1.62 V 125 C;
fs 1.62 V -40 C.

## Switched far plates

Every MIM unit's bottom plate (metal3, the near plate) is wired straight to its latch node; no switch
is in series with the signal. Its top plate (capm, the far plate) is the output of a small inverter
whose nfet source is vss and whose pfet source is the unit's own latch node:

- enable high: the nfet holds the far plate on vss, at full gate drive and with almost no voltage
  across it, and the unit loads the node fully;
- enable low: the pfet ties the far plate to the node, both plates sit at one potential, the unit
  carries no charge, and only the far plate's parasitic (its two drains) loads the node.

Each bit has four units, so each node carries one unit of every bit at every code:

| units | on | enabled by | size (um) |
|---|---|---|---|
| X_k, bit k (0 to 4) | na | code k | (2.00 + 0.05 x 2^k) x 2.00 |
| Y_k | na | not code k | 2.00 x 2.00 |
| X_k | nb | not code k | (2.00 + 0.05 x 2^k) x 2.00 |
| Y_k | nb | code k | 2.00 x 2.00 |
| XH, half step | na / nb | not cal / cal | 2.15 x 2.35 |
| YH | na / nb | cal / not cal | 2.00 x 2.50 |
| XF, fixed | nb | always | 2.40 x 2.40 |
| YF, fixed | na | always | 2.00 x 2.80 |

A set bit puts X on na and Y on nb, a clear bit Y on na and X on nb, so D = C(na) - C(nb) = +/- 2^k d
per bit, with d = Ca x 0.05 um x (2.00 um + dw) (0.215 fF typical, 0.250 fF cap high, 0.183 fF cap
low), and both nodes carry the same total at every code. The half-step pair adds +0.49 d in reads and
-0.49 d while cal = 1, and the fixed pair -1.49 d: D = d (2 code - 32) in reads (code 16: none) and
d (2 code - 33) in calibration, half a step towards nb, so the search (a trial bit kept while
sa_q = 0) ends on the code whose read offset is nearest zero. The half-step and fixed pairs are
equal-perimeter pairs (w + l equal, so the dw terms cancel and the difference is Ca times 0.0525 and
0.16 um2); against the bits they drift by at most 6 % of their own weight between cap corners. Every
unit is one the kit's generator draws (sides at least 2.00 um, on the 0.05 um grid).

No trim node floats from one cycle to the next: in every precharge each far plate is on vss through a
conducting nfet or on its node (at vdd) through a conducting pfet. Within a fire, once the node falls
below the tie pfet's threshold, a disabled unit's far plate follows the node through the unit.

Feet. The enabled units' nfets do not go to vss directly: each side's far-plate nfets have their
sources on one foot node, which reaches vss through one nfet (4.0/0.15 um) whose gate is that side's
own latch node. While the latch decides both nodes are near vdd and the feet conduct fully (about 0.23
kOhm at ss, -40 C, 1.62 V, the 0.84 um nfet's 1.1 kOhm scaled by width: 17 ps on a side's 75 fF of
enabled units); a node that falls below the nfet's threshold in a fire sheds its units and regenerates
on the latch alone, as the steered pairs' switches did once their node fell below theirs. One foot
carries all of a side's units, so its mismatch scales them alike and the weights keep their ratios;
its gate adds an estimated 6 fF to each node, alike on both. In every precharge the node is at vdd and
its foot conducts, so nothing is carried into the next cycle. Without feet the far plates could not be
used at the cold 1.62 V corners (the section on latch regeneration below).

### Why the far plate, and why the top plate

The previous version's steered pairs reached their node through a pfet switch, and every unit lagged its node
through that switch while the latch decided, so its weight followed the switch's current and the
switches' threshold mismatch scattered the carries (design failures). A weight is a small difference
of two large units, so a small error in the large units swamps it. With the far plate switched, the
signal path of an enabled unit is the unit alone, and its far plate sits on vss through an nfet at
full gate drive with almost no voltage across it: at ss, -40 C, 1.62 V a 0.84/0.15 um nfet is
1.1 kOhm (2.7 kOhm at 0.42 um; `.op` of the kit's models, a scratch deck), so a unit's R C is about
10 ps, and its far plate moved by at most 28 mV while the latch decided (waveforms of a scratch copy of
the block bench at ss, code 16, a 2 mV split). The nfet's mismatch then moves a unit's effective capacitance by a small
fraction of a small fraction.

The switched plate is the one with less parasitic to the substrate. The kit models no plate
parasitic, so this is reasoned from the layers: the bottom plate (metal3) is larger than the top plate
and lies between it and the substrate, so the top plate (capm, reached through via3 from metal4) sees
almost none, and the bottom plate carries the unit's whole plate-to-substrate capacitance. Wired to the
node, the bottom plate's parasitic is a fixed load, the same on na and nb at every code (each node
always carries one X and one Y of each pair); switched, it would come and go with the enable and add
to every weight in proportion to the unit.

### Sizes

- Far-plate nfets (L 0.15 um): 0.84 um for a 2.00 x 2.00 um unit (9.245 fF typical), and every other
  unit's nfet as wide as its capacitance asks (0.02 um more per d: 0.86, 0.88, 0.92, 1.00 and 1.16 um
  for X0 to X4; 1.045 and 1.035 um for XH and YH, 1.18 and 1.15 um for XF and YF), so every unit has
  the same R C. With one nfet size for every unit the lag of a unit grows with R C^2, which is not
  binary: the 15/16 carry was 0.81 of the mean step at tt (design failures); with the widths scaled it
  is 0.95, within the bench's resolution. 0.84 um rather than 0.42 um keeps R C near 0.02 of the
  decision at ss, -40 C, 1.62 V instead of about 0.05, for little node load: the nfet's drain loads the
  node only through a disabled unit's far plate.
- Tie pfets: 0.42/0.25 um, least width, one size for every unit: each carries only a far plate's
  parasitic (18 kOhm at ss, -40 C, 1.62 V; a far plate settles to its node in a few tens of ps, and a
  unit that is disabled between reads loses its charge through it in about 0.2 ns), and L 0.25 um
  because it is off at some codes and in standby.
- Code and cal complements: six inverters, nfet 0.42/0.15 um and pfet 0.84/0.25 um (off in standby
  with the bit set), each driving two nfet and two pfet gates.
- Feet: one nfet 4.0/0.15 um a side, gate on its own node; wide enough that its R C on the side's
  enabled units (about 17 ps at ss, -40 C, 1.62 V, estimated by width from the 0.84 um nfet) stays
  near the units' own 10 ps. Its width was not swept: a narrower foot would shed the units sooner and
  load the node less, at more lag while the latch decides.
- Every MOSFET carries ad, as, pd and ps (0.29 um of diffusion beyond the gate).

## Results: block bench, no mismatch

The tables of this section and the next were run on the far plates before the feet were added, with
the amplifier's earlier latch-node precharge (0.84/0.25 um) and equalizer (0.42/0.25 um); the runs of
the committed cell (feet, and the amplifier's 1.68/0.25 um precharge and equalizer) are in the section
on latch regeneration and in the results on the slice.

`signoff sim signoff/pucram.toml trim --corner C --samples 0 -j 1` on the far-plate trim (schematic,
each corner at its own supply, temperature and passives; the tt row is from the nominal run of
`--samples 2`; sf at -40 C with `--corner sf --at temp=-40`). The steered-pair rows are the previous
version's cell in a scratch copy of the tree with this bench. Offsets in mV at sae. "Carries" is the 7/8, 15/16 and 23/24 steps over the mean step
(os(0) - os(31)) / 31; "half" is the offset change with the trim's cal pin high in a read, over the
mean step; "order" is code 16 searched again after codes 31 and 0; "held" the held code after 100
reads of alternating data; "history" code 16 after reads that dlb won against after reads that dl won;
"energy" one amplifier with its trim, supply charge over a read of 150 mV and its precharge, times vdd.

| corner | trim | mean step | carries 7/8, 15/16, 23/24 (ratio) | range below / above 16 | half | end code | order | held | history | energy fJ |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | far plates | 2.23 | 1.00, 0.95, 1.00 | 35.6 / 33.5 | 0.47 | 16 | 0.03 | 0.03 | -0.03 | 560 |
| tt, 1.80 V, 27 C | steered pairs | 2.31 | 1.00, 1.00, 1.00 | 37.0 / 34.7 | 0.55 | 16 | 0.03 | 0.03 | 0.03 | 473 |
| ss, 1.62 V, -40 C | far plates | 1.68 | 1.02, 0.95, 1.01 | 26.6 / 25.5 | 0.45 | 15 | 0.03 | 0.03 | 7.85 | 400 |
| ss, 1.62 V, -40 C | steered pairs | 1.44 | 1.02, 0.98, 1.01 | 22.9 / 21.7 | 0.56 | 16 | 0.04 | 0.04 | 0.76 | 323 |
| ff, 1.98 V, 125 C | far plates | 2.76 | 1.01, 0.97, 0.99 | 44.2 / 41.5 | 0.51 | 16 | 0.03 | 0.04 | -0.03 | 671 |
| ff, 1.98 V, 125 C | steered pairs | 3.27 | 1.01, 1.00, 1.01 | 52.3 / 49.0 | 0.56 | 16 | 0.03 | 0.03 | -0.03 | 635 |
| sf, 1.62 V, 125 C | far plates | 2.15 | 1.00, 0.97, 1.00 | 34.3 / 32.3 | 0.49 | 16 | 0.04 | 0.04 | 0.30 | 440 |
| sf, 1.62 V, 125 C | steered pairs | 2.22 | 1.00, 1.03, 1.00 | 35.6 / 33.3 | 0.56 | 16 | 0.04 | 0.04 | 0.32 | 375 |
| fs, 1.62 V, -40 C | far plates | 1.53 | 1.00, 0.93, 0.97 | 24.5 / 23.1 | 0.47 | 15 | 0.03 | 0.03 | 2.09 | 430 |
| sf, 1.62 V, -40 C | far plates | 1.68 | 1.00, 0.93, 1.00 | 26.7 / 25.4 | 0.45 | 15 | 0.04 | 0.03 | 4.17 | 379 |

Offset per femtofarad of MIM weight (mean step over 2 d): tt 5.18 mV/fF (d 0.215 fF), ss 3.35 (0.250 fF, cap high), ff 7.55 (0.183 fF,
cap low), fs 3.57 (0.215 fF), sf 5.00 (0.215 fF), sf at -40 C 3.90 (0.215 fF). These are with the disabled units' far-plate parasitic taken off
every weight alike (the nfet drains scale with the units), so they are a little below the offset
per femtofarad of the node itself.

### The step against the range (review T4)

With no mismatch the mean step runs from 1.53 mV (fs, -40 C, 1.62 V; 1.68 mV at sf, -40 C) to 2.76 mV (ff, 125 C,
1.98 V): the largest is within the 3.0 mV budget. The range above code 16 is least at fs (23.1 mV;
25.4 mV at sf, -40 C), which covers an untrimmed offset of about 18 mV with 5 mV to spare, not the 28 mV of four
sigma at 7 mV. The step's spread over the corners (1.8 x) is wider than the window between the two
budgets (s >= 2.1 mV where the offset per fF is least, s <= about 2.1 mV where it is largest, for
3.0 mV with carries up to 1.43 of the mean, as measured below), and d cannot move on the common-length grid: 0.05 um of width at
2.00 um length is the least, and a larger d puts ff over the step budget. At this d what gives way is
the range budget at the cold 1.62 V corners. The step budget at ff with mismatch is the other at risk:
the units' own mismatch spreads the 15/16 carry by about a fifth of a step (next section), so a carry
at ff can reach about 1.4 x 2.76 = 3.9 mV, under the 4.0 mV limit and over the 3.0 mV budget (not
run with mismatch at ff).

## Results: mismatch

`signoff sim signoff/pucram.toml trim --corner C --samples 2 -j 1` (schematic; draws 1 and 2 of
signoff's fixed seeds, with the kit's mismatch on every device of the bench). The draws are taken by
seed, not by device, so the amplifier's own draw differs between the two trims at the same seed;
the carries are what the trim decides. Steps in mV.

| corner | draw | trim | 7/8 | 15/16 | 16/17 | 23/24 | mean | end code (offset there, mV) | half | history |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | far plates | 2.00 | 2.22 | 2.03 | 1.95 | 2.26 | 14 (0.37) | 0.68 | 0.03 |
| tt | 1 | steered pairs | 0.06 | 0.28 | 2.98 | 0.06 | 2.32 | 14 (2.17) | 0.18 | -0.03 |
| tt | 2 | far plates | 1.73 | 2.97 | 1.98 | 1.78 | 2.23 | 19 (1.06) | 0.48 | 0.03 |
| tt | 2 | steered pairs | 0.00 | 1.66 | 2.46 | 0.06 | 2.35 | 20 (2.65) | 1.24 | 0.03 |
| ss | 1 | far plates | 1.31 | 1.70 | 1.51 | 1.36 | 1.70 | 15 (5.50) | 0.69 | 7.67 |
| ss | 1 | steered pairs | -1.74 | -1.11 | 2.27 | -1.73 | 1.44 | 14 (0.80) | -0.32 | 0.94 |
| ss | 2 | far plates | 1.25 | 2.40 | 1.45 | 1.30 | 1.67 | 19 (1.48) | 0.49 | 7.76 |
| ss | 2 | steered pairs | -1.41 | 0.40 | 1.66 | -1.45 | 1.49 | 21 (2.02) | 1.83 | 0.73 |

At both corners and in both draws the far plates' carries stay positive and within 0.75 to 1.43 of
the mean step; the steered pairs' 7/8 and 23/24 carries vanish at tt (0.00 to 0.06 mV) and reverse at
ss (-1.41 to -1.74 mV). At tt the far plates' calibration ends within half a step of zero (0.37 and
1.06 mV against s / 2 of 1.13 and 1.11 mV), the steered pairs' 2.17 and 2.65 mV away. At ss the far
plates' search ends 5.50 mV away in draw 1, through the read history of the next section.

The far plates' remaining spread follows the draw, not the corner (draw 2 has its 15/16 carry high at
both, 1.33 and 1.43 of the mean), and is about what the units' own mismatch gives: 0.47 % / sqrt(um2)
is 0.020 fF for a 2.00 x 2.00 um unit, and the 15/16 carry changes all 20 steered units, so its sigma
is about 0.09 fF against a step of 2 d = 0.43 fF, a fifth of a step. The far-plate nfets add less (R C
over the decision about 0.05 at tt, about 1 % of R a sigma). A carry that changes fewer units (the
upper bits in unary segments) would narrow it, at more units on the node.

## Latch regeneration and read history at ss, 1.62 V, -40 C

The far-plate trim keeps its whole capacitance on the node through the latch's regeneration, where the
steered pairs' switches cut their units off once the node fell below their threshold. At tt this costs
little; at ss, 1.62 V, -40 C, where both nodes fall to about 0.8 V before the pair regenerates, it is
large. Code 16, a 2 mV split, one fire (a scratch copy of the block bench's ss run, first read only,
waveforms of na and nb):

| trim | na - nb past 50 mV | past 200 mV | past vdd / 2 | na, nb as sae falls |
|---|---|---|---|---|
| steered pairs | 0.34 ns | 0.45 ns | 0.63 ns | 1.53 V, 0.00 V |
| far plates | 0.99 ns | 2.18 ns | not within the fire | 0.83 V, 0.51 V |

(times from the tail's gate passing vdd / 2). The block bench's searches still close at ss, but the
read history there is 7.85 mV with the far plates against 0.76 mV with the steered pairs (code 16
after reads that dlb won against after reads that dl won; no mismatch), and the calibration search
ends on code 15 instead of 16 (its reads follow other data than the bench's searches). The
amplifier's precharge is not the cause: with its latch-node precharge and equalizer widened to
1.68/0.25 um (a scratch copy of the tree, `signoff sim signoff/pucram.toml trim --corner ss`) the
history was 8.32 mV. Two scratch reads at ss with equal inputs, after two reads of 150 mV either way
(code 16), show where the memory is: na - nb is +/-0.2 mV as the tail turns on, and only 22 mV as
sae falls, both nodes near 0.75 V. The dout latch sets or clears only when q or qb rises and holds
while both stay low, so a read that the latch has not resolved by then keeps the last read's data:
the history is the dout latch's hold showing through a latch that has not resolved. At fs and sf,
-40 C, 1.62 V it is 2.09 and 4.17 mV (calibration ends on code 15 at both); 0.03 mV at tt and ff and 0.30 mV at sf (results table).

So without feet the far-plate trim fixes the carries but cannot be used at 1.62 V, -40 C with the
present amplifier. Two ways were open: a latch that regenerates faster there with about 130 fF on each
node, or a trim that takes its units off a node once the decision is made, with no switch in the
signal path while it is being made. The feet are the second: a node that falls below the foot's
threshold sheds its units. Block bench, no mismatch, on the amplifier with its 1.68/0.25 um
latch-node precharge and equalizer in both columns (`signoff sim signoff/pucram.toml trim --corner C
--samples 0`, schematic; scratch copies of the tree with and without the feet):

| corner | feet | history mV | end code | os(15), os(16) mV | mean step | half | trim's part of na, code 16 | energy fJ |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | no | 8.32 | 15 | -2.81, -4.48 | 1.85 | 0.44 | 103.3 fF | 494 |
| ss, 1.62 V, -40 C | yes | 1.50 | 15 | +0.58, -0.75 | 1.49 | 0.44 | 108.3 fF | 448 |
| sf, 1.62 V, -40 C | yes | 0.99 | 16 | +0.99, -0.43 | 1.51 | 0.48 | 94.5 fF | 431 |
| tt, 1.80 V, 27 C | yes | -0.03 | 16 | +2.04, +0.13 | 2.03 | 0.49 | 94.7 fF | 584 |
| ff, 1.98 V, 125 C | yes | -0.03 | 16 | +2.79, +0.29 | 2.65 | 0.50 | 81.1 fF | 709 |

With feet every row of the block bench is met at tt, ff and sf at -40 C (carries within 0.06 to 0.11 of
the mean, order and held drift within 0.04 mV). At ss, -40 C the history falls from 8.32 to 1.50 mV,
but the block bench's calibration still ends on code 15: its reads put code 15 at +0.58 mV and 16 at
-0.75 mV, so 15 is the nearer code on those reads, and those reads carry 1.5 mV of history from fires
that the latch has not resolved within the bench's sae. The offset bench at ss, whose fires are the
macro's (the slice, the cycle timing and the controller's own sampling at the next rising edge), holds
16 with 0.38 mV (next section), so the two benches disagree at ss by about half a step. trim_cal_code
at ss stays pending with this reason. The feet cost 5 fF on each node at ss (the trim's part 108.3
against 103.3 fF) and save about 46 fJ a fire there, since the losing node sheds its units.

## The latch's nfets at the cold 1.62 V corners

What the feet leave at ss, -40 C is the latch itself. There the nfets' threshold (0.71 V at L 0.5) and
the pfets' (0.99 V at L 0.25) add to 1.70 V, more than the 1.62 V supply (`.op` of the kit's models at
ss, -40 C), so both nodes fall to about 0.8 V with the pfets still off and the nfet pair alone
regenerates, at its gm over the node's capacitance. At 3.0/0.5 um a split of under 0.75 mV was not
resolved within the bench's sae, and the dout latch's hold made that the read history of the table
above. The pair is now 6.0/0.5 um: twice the gm at that level, for about 12 fF more gate on the
other node, and an area of 3.0 um2, which halves the offset variance. Block benches, no mismatch
(`signoff sim signoff/pucram.toml trim --corner C --samples 0`, and the amplifier's bench, schematic;
scratch copies of the tree with the wider pair, feet kept):

| corner | pair | history mV | end code | os(15), os(16) mV | mean step | range below / above 16 | half | energy fJ |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 3.0/0.5 | 1.50 | 15 | +0.58, -0.75 | 1.49 | 23.7 / 22.4 | 0.44 | 448 |
| ss, 1.62 V, -40 C | 6.0/0.5 | 0.17 | 16 | +1.14, +0.03 | 1.25 | 20.0 / 18.8 | 0.43 | 472 |
| fs, 1.62 V, -40 C | 6.0/0.5 | 0.04 | 16 | +1.15, +0.14 | 1.14 | 18.2 / 17.2 | 0.48 | 476 |
| sf, 1.62 V, 125 C | 6.0/0.5 | 0.04 | 16 | +1.79, +0.08 | 1.76 | 28.2 / 26.4 | 0.48 | 502 |
| tt, 1.80 V, 27 C | 3.0/0.5 | -0.03 | 16 | +2.04, +0.13 | 2.03 | 32.4 / 30.5 | 0.49 | 584 |
| tt, 1.80 V, 27 C | 6.0/0.5 | -0.03 | 16 | +1.76, +0.19 | 1.76 | 28.1 / 26.4 | 0.48 | 622 |
| ff, 1.98 V, 125 C | 3.0/0.5 | -0.03 | 16 | +2.79, +0.29 | 2.65 | 42.3 / 39.8 | 0.50 | 709 |
| ff, 1.98 V, 125 C | 6.0/0.5 | -0.03 | 16 | +2.46, +0.29 | 2.37 | 37.9 / 35.6 | 0.51 | 759 |

(3.0/0.5 rows: the clean-clone CI run of aade5d3.) The amplifier's bench at ss, -40 C resolves in
1.03 ns against 1.34 ns; the break-before-make margin is 49.9 ps at ff and 68.6 ps at fs (125 C,
1.98 V) and the float 151.7 ps at ss, -40 C, as before. Access at ss, -40 C (`signoff sim
signoff/pucram.toml access --corner ss --at temp=-40`) is 3.78 ns against 3.97 ns, sae_split 40.7
mV. Two other ways were run at ss, -40 C and not kept: the 6.0 um pair without feet (history 2.10 mV,
end code 15) and the 3.0 um pair with 4.0/0.25 um pfets (history 1.96 mV, end code 15). The wider
pair shortens the mean step by about 11 to 16 % and the range with it; the untrimmed offsets shrink
by about 29 % (the square root of the area), so the range margin gains. The sections below were
run on the 3.0/0.5 um pair unless they say otherwise; the offset rows on the 6.0 um pair, from
this round's CI run, are in the results of the README.

## The block bench's tolerance

The block bench at reltol 1e-3 and 1e-5 besides its own 1e-4 (scratch copies of the tree of 4602a0a
with only the bench's `.option reltol` changed; `signoff sim signoff/pucram.toml trim --corner tt,ss
--samples 0 -j 2`, schematic, no mismatch), against the 1e-4 runs of the clean-clone CI run of
4602a0a. Largest difference over the offsets, steps, history, order and held drift it prints:

| corner | 1e-3 against 1e-4 | 1e-5 against 1e-4 | end code at 1e-3, 1e-4, 1e-5 |
|---|---|---|---|
| tt, 1.80 V, 27 C | 1.645 mV (os(0)) | 0.053 mV (os(23)) | 16, 16, 16 |
| ss, 1.62 V, -40 C | 0.789 mV (os(31)) | 0.008 mV (os(0)) | 16, 16, 16 |

The ratios agree too at 1e-5 (carries 0.107 against 0.106 at tt, 0.112 both at ss; half step 0.483
against 0.484, 0.433 both). So the bench's 1e-4 lies within the 0.25 mV rule at tt and ss, and 1e-3
does not. ff and sf were not run at three tolerances, and the amplifier's block bench has no
three-tolerance run on these cells.

## Drift after calibration at the other ends

`make drift` (a command bench of its own configuration: calibration from reset at -40 C, 1.98 V in
one ngspice process, then the held codes in test mode and each amplifier's offset searched at 1.62 V
at 125 C and at -40 C, one process each; sf, signoff's samples 1 and 2, schematic, the 6.0/0.5 um
latch pair and the far-plate trim with feet). mV at sae, the offset at the held code:

| sample | held codes | read at 125 C, 1.62 V | read at -40 C, 1.62 V |
|---|---|---|---|
| 1 | 14 17 18 15 | -0.44, +0.48, -0.96, +0.62 | -1.01, +0.41, +0.04, +0.16 |
| 2 | 16 19 15 21 | +0.49, +0.71, +0.04, +0.01 | +0.23, +1.40, -0.32, +1.42 |

Every drift_mv (the calibrated offset read at the other end) lies within 1.42 mV, against the plan's
8 mV. Only sf and these two samples were run, not the samples with the largest codes, and not the
opposite way (calibrate hot at 1.62 V, read at 1.98 V). The first try stopped sample 1 on a solver
message that the bench's command had read as a failure (design failures).

## Results on the slice: offset and access benches

The committed cell (feet), the amplifier with its 1.68/0.25 um precharge and equalizer, and the offset
bench reading dout 6.8 ns after the clock rise (schematic; `signoff sim signoff/pucram.toml offset
--corner C --samples N`, reltol 1e-4):

| run | raw_offset_mv | cal_offset_mv | trim_step_mv | range_margin_mv |
|---|---|---|---|---|
| tt, no mismatch (held code 16 on all four) | 0.087 | 0.127 | 1.93 | 28.6 |
| ss, no mismatch (held code 16 on all four) | 0.105 | 0.383 | 1.17 | 18.4 |
| tt, signoff's samples 1 and 2 (8 values) | 0.11 to 12.27 | 0.27 to 1.23 | 1.62 to 2.60 | 16.6 to 30.9 |

At tt with no mismatch calibration ends on code 16 with 0.13 mV, well within half the 1.93 mV step,
and at ss with 0.38 mV of a 1.17 mV step: there the reads and the calibration agree. Every value at tt
with mismatch meets offset_calibrated (3 mV) and its 1.5 mV stretch, trim_step (4 mV) and trim_range.
The range is least at ss (18.4 mV with no mismatch), where an untrimmed offset over about 18 mV would
not be covered. The offset bench's step at tt and ss is 0.95 and 0.79 of the block bench's mean step.

Access (`signoff sim signoff/pucram.toml access --corner ss --at temp=-40`, schematic): 3.97 ns at ss,
-40 C, 1.62 V against 3.75 ns with the steered pairs, within the 4.0 ns limit by 34 ps; sae_split
42.6 mV. The units stay on the falling node until it passes the feet's threshold, so the latch
resolves more slowly than with the steered pairs, whose switches cut off higher.

## Node capacitance and energy

The trim's part of na's capacitance is measured in the block bench by a second trim on the same code
and cal pins whose na is lowered by 0.1 V through 2 kOhm of poly in each precharge half (charge over
0.1 V; na and nb near vdd, so a disabled unit's tie pfet conducts). Far plates against steered pairs,
fF, at code 16 (at code 0, na light, and 31, na heavy):

| corner | far plates | steered pairs |
|---|---|---|
| tt | 89.0 (85.6, 92.0) | not run on this bench (117.7 at code 16 by the earlier ac measurement) |
| ss, cap high | 103.4 (99.9, 106.7) | 124.0 (119.7, 128.0) |
| ff, cap low | 75.6 (72.7, 78.2) | 102.3 (98.0, 106.3) |
| sf | 89.2 (86.1, 91.7) | 114.3 (110.1, 118.3) |

With the amplifier's own 15.5 fF (ac at tt, sae high, an earlier measurement on this page) and the
slice's 9 fF of wire, na is about 114 fF at tt: 24 fF over the plan's 90 fF latch-node budget (142 fF
with the steered pairs). Of the trim's 89 fF, the seven enabled units are about 74 fF; the rest is the
disabled units' far plates (through their tie pfets) and the twelve tie pfets' sources.

Energy of one amplifier with its trim per fire (its supply charge over a read of 150 mV and the
precharge that follows, times vdd; block bench, no mismatch), fJ:

| corner | far plates | steered pairs |
|---|---|---|
| tt | 560 | 473 |
| ss | 400 | 323 |
| ff | 671 | 635 |
| sf | 440 | 375 |

The far plates cost more although the node is smaller: every enabled unit on the losing node now
swings from vdd to 0 V with the node, where a steered unit stopped following once its switch cut off
(near 1.0 to 1.2 V). Both are far above the plan's 60 fJ an amplifier.

## Not run

- Mismatch in the block bench beyond draws 1 and 2, and at ff, sf and fs (the offset bench's runs in
  CI carry the mismatch figures).
- The slice's larger step against the block bench (design failures) is not measured for this trim.
- ff and fs at -40 C and tt at both ends in the block bench on the 6.0/0.5 um latch pair; sf at
  -40 C on it.
- A drawn unit and its plate parasitics (the kit's models have none): the far-plate argument above is
  from the layers, not from an extraction.
- The feet's undershoot (review V1) on the 6.0/0.5 um pair: not measured again; the feet are unchanged.
- Plots of the curves (the block bench prints figures only; no plot was made).

## What replaced what

The first cut switched series stacks of 1 x 1 um units onto na and let open plates float; the kit's
generator turns a 1 x 1 um request into 2 x 2 um, so those stacks could not be drawn as simulated, and
the floating nodes carried charge from one code to the next. The steered pairs that followed (each
unit on na or nb through one of two pfet switches, L 0.25, about 1.1 um wide) had no floating node and
met every no-mismatch row, but their carries followed the switches' threshold mismatch. The
switched far plates keep the steered pairs' weights and their equal-perimeter half-step and fixed
pairs, and take every switch out of the signal path; the feet give back what the steered pairs'
switches did for the latch's speed, shedding the units from a node that has fallen.
