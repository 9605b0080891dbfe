# Trim curve: offset at all 32 codes

`make curve` runs the curve bench (benches/curve.sp, typed out by benches/gen_offset.py beside the
offset bench) at the five corners with no mismatch. In test mode it searches the offset at every
code, 16 down to 0 and then 17 up to 31, each search starting one local step past the code before
it, and prints each amplifier's mean step ((os(0) - os(31)) / 31) and its smallest and largest
adjacent step over that mean. The review asks for every adjacent step within 0.5 to 1.5 of the mean.

Figures from the schematic: one `make curve` run (`signoff sim ... curve --corner tt,ss,ff,sf,fs
--samples 0`, 13.5 minutes on five cores) on the tree of the commit that adds this page, before
the tm_code bits were given staggered edges (see the fs column). Offsets at sae in mV,
amplifier 0; the other three agree within 0.2 mV at every valid code, as they should with no
mismatch.

| corner | conditions | mean step | smallest step / mean | largest step / mean |
|---|---|---|---|---|
| tt | 1.8 V, 27 C | 2.49 mV | 0.47 | 2.12 |
| ss | 1.62 V, -40 C | 1.97 mV | -1.41 (not monotonic) | 2.96 |
| ff | 1.98 V, 125 C | 2.40 mV | 0.35 | 1.66 |
| sf | 1.62 V, 125 C | 2.27 mV | 0.22 | 1.93 |
| fs | 1.62 V, -40 C | void: six codes did not reach the code nets | | |

Every corner misses the 0.5 to 1.5 band, and at ss the curve is not monotonic. The largest step is
at the 16/17 carry at tt (about 5 mV, code 17 searched straight after code 0), the smallest at the
15/16 carry. Two causes stand out, neither removed yet (trim_nodes on the pending list): the
floating series and far-plate nodes carry charge from one code to the next, so a code's offset
depends on the codes searched before it, and an open bit still loads its node through its
switch's junction, so the weights are set partly by junctions. At fs six codes (8 to 11, 14 and
15, each reached by several tm_code bits rising together) did not reach the code nets after two
re-sends; their figures are void and the run prints 999 for the step figures.

| code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | 38.69 | 31.38 | 38.17 | 36.17 | 27.15 |
| 1 | 36.02 | 29.34 | 37.20 | 33.23 | 25.67 |
| 2 | 33.33 | 27.08 | 33.57 | 30.73 | 23.25 |
| 3 | 30.92 | 29.84 | 31.20 | 28.52 | 21.32 |
| 4 | 28.25 | 24.81 | 28.75 | 25.85 | 19.77 |
| 5 | 25.84 | 19.00 | 26.23 | 25.36 | 18.27 |
| 6 | 23.33 | 19.17 | 23.28 | 20.99 | 16.46 |
| 7 | 21.55 | 16.73 | 20.90 | 18.93 | 14.34 |
| 8 | 17.85 | 14.41 | 18.53 | 16.24 | 26.96 |
| 9 | 15.44 | 13.02 | 16.02 | 14.02 | 28.61 |
| 10 | 12.94 | 10.68 | 13.24 | 11.71 | 29.33 |
| 11 | 10.72 | 8.44 | 11.08 | 9.70 | 27.41 |
| 12 | 8.21 | 7.16 | 8.16 | 7.39 | 6.47 |
| 13 | 5.99 | 4.92 | 5.83 | 5.37 | 4.68 |
| 14 | 3.49 | 3.64 | 3.43 | 2.88 | 28.07 |
| 15 | 1.26 | 1.39 | 0.92 | 1.05 | 28.57 |
| 16 | -0.10 | 1.81 | 0.09 | -0.10 | -0.11 |
| 17 | -5.00 | -3.83 | -2.76 | -3.63 | -2.73 |
| 18 | -7.45 | -5.30 | -5.31 | -5.76 | -4.42 |
| 19 | -9.89 | -6.88 | -7.44 | -7.55 | -6.22 |
| 20 | -11.95 | -8.60 | -10.33 | -10.03 | -7.91 |
| 21 | -14.66 | -10.38 | -11.94 | -12.63 | -9.68 |
| 22 | -16.56 | -12.27 | -14.57 | -14.10 | -10.74 |
| 23 | -18.83 | -14.22 | -16.36 | -16.52 | -12.72 |
| 24 | -22.27 | -16.36 | -20.35 | -19.21 | -14.38 |
| 25 | -24.17 | -18.52 | -21.42 | -20.74 | -16.16 |
| 26 | -27.08 | -18.07 | -24.61 | -22.99 | -17.60 |
| 27 | -28.30 | -23.54 | -26.60 | -25.72 | -20.05 |
| 28 | -30.86 | -22.96 | -29.12 | -27.22 | -20.20 |
| 29 | -33.97 | -24.91 | -31.34 | -28.89 | -21.96 |
| 30 | -35.87 | -27.17 | -33.69 | -31.35 | -23.81 |
| 31 | -38.48 | -29.55 | -36.19 | -34.24 | -25.35 |


## Series-stack trim (today's), tt and ss, in two orders

`signoff sim signoff/pucram.toml curve --corner tt,ss --samples 0 -j 2` on the tree of commit 9f6f846
(series-stack trim with d doubled, 2.0/0.15 um pass gates, standard latch pfets; schematic, no mismatch,
0.25 mV searches; about 45 minutes for ss with two simulations on the machine). The curve bench runs at
the offset bench's reltol 1e-4, which has no three-tolerance run on this trim: these curves are not
shown converged (the trim bench, at the same reltol, is within 0.054 mV of 1e-5 at tt and ss). Amplifier 0; the other
three read the same at every code.

| corner | conditions | mean step | smallest step / mean | largest step / mean | orders apart (largest) |
|---|---|---|---|---|---|
| tt | 1.8 V, 27 C | 1.94 mV | 0.92 | 1.11 | 0.154 mV |
| ss | 1.62 V, -40 C | 1.52 mV | 0.60 | 1.47 | 0.926 mV |

At tt the two orders agree within the 0.25 mV the budget allows. At ss they do not: order A (16 down to
0, then 17 up to 31) and order B (the reverse) read alternate codes high and low, so adjacent steps
pair up (about 0.9 and 2.0 mV) with opposite pairing in the two orders. That is the read history at
the cold 1.62 V corner (design failures, read history from dout): near zero split the latch is still
undecided when dout's latch closes and dout keeps the last read's data, so a search's result depends on
the side it came from. The trim bench's own order row (code 16 searched again after codes 31 and 0)
stays within 0.04 mV because it compares searches that end on the same side. Pending (trim_nodes,
read_history_ss); the far-plate trim's curves below were made on the low-history amplifier of that round.

## Far-plate trim at tt, in two orders

`signoff sim signoff/pucram.toml curve --corner tt,ss --samples 0 -j 2` on the committed cells of this
round (far-plate trim with feet, the amplifier's 1.68/0.25 um latch-node precharge; schematic, tt,
27 C, 1.8 V, no mismatch, reltol 1e-4, searches to 0.25 mV at sae). Order A searches 16 down to 0,
then 17 up to 31; order B 16 up to 31, then 15 down to 0. The four amplifiers read alike
(the same figures on all four). mV at sae:

| code | order A | order B | A less B |
|---|---|---|---|
| 0 | 30.66 | 30.55 | +0.12 |
| 1 | 28.76 | 28.62 | +0.14 |
| 2 | 26.87 | 26.73 | +0.14 |
| 3 | 24.90 | 24.75 | +0.15 |
| 4 | 22.98 | 22.85 | +0.12 |
| 5 | 20.99 | 20.98 | +0.01 |
| 6 | 19.10 | 19.06 | +0.03 |
| 7 | 17.31 | 17.27 | +0.04 |
| 8 | 15.44 | 15.33 | +0.11 |
| 9 | 13.51 | 13.28 | +0.23 |
| 10 | 11.52 | 11.44 | +0.08 |
| 11 | 9.68 | 9.65 | +0.03 |
| 12 | 7.76 | 7.68 | +0.08 |
| 13 | 5.80 | 5.72 | +0.08 |
| 14 | 3.80 | 3.93 | -0.14 |
| 15 | 1.96 | 1.89 | +0.07 |
| 16 | 0.09 | 0.12 | -0.04 |
| 17 | -1.82 | -1.74 | -0.08 |
| 18 | -3.67 | -3.70 | +0.03 |
| 19 | -5.65 | -5.66 | +0.01 |
| 20 | -7.56 | -7.46 | -0.10 |
| 21 | -9.39 | -9.31 | -0.08 |
| 22 | -11.33 | -11.25 | -0.09 |
| 23 | -13.21 | -13.11 | -0.09 |
| 24 | -15.18 | -15.02 | -0.16 |
| 25 | -17.06 | -16.96 | -0.10 |
| 26 | -19.03 | -18.92 | -0.11 |
| 27 | -20.89 | -20.76 | -0.12 |
| 28 | -22.85 | -22.72 | -0.12 |
| 29 | -24.56 | -24.58 | +0.02 |
| 30 | -26.52 | -26.55 | +0.03 |
| 31 | -28.46 | -28.51 | +0.05 |

The two orders agree within 0.23 mV at every code (order_diff_mv 0.233), under the 0.25 mV the
plan asks; the mean step is 1.91 mV and every adjacent step lies within 0.90 to 1.05 of it. ff, sf
and fs were not run on this trim.

## Far-plate trim at ss, in two orders

The ss run of the same command (ss, -40 C, 1.62 V; the same figures on all four amplifiers). mV at sae:

| code | order A | order B | A less B |
|---|---|---|---|
| 0 | 20.84 | 19.48 | +1.36 |
| 1 | 18.35 | 19.46 | -1.11 |
| 2 | 18.14 | 17.04 | +1.09 |
| 3 | 15.88 | 16.97 | -1.09 |
| 4 | 15.69 | 14.56 | +1.13 |
| 5 | 13.21 | 14.29 | -1.08 |
| 6 | 13.22 | 11.89 | +1.33 |
| 7 | 10.68 | 11.92 | -1.25 |
| 8 | 10.65 | 9.33 | +1.32 |
| 9 | 8.11 | 9.41 | -1.30 |
| 10 | 8.10 | 6.98 | +1.12 |
| 11 | 5.58 | 6.86 | -1.28 |
| 12 | 5.57 | 4.47 | +1.09 |
| 13 | 3.25 | 4.36 | -1.11 |
| 14 | 3.03 | 1.93 | +1.11 |
| 15 | 0.71 | 1.52 | -0.81 |
| 16 | 0.11 | 0.72 | -0.61 |
| 17 | -1.79 | -0.70 | -1.09 |
| 18 | -1.97 | -3.07 | +1.10 |
| 19 | -4.25 | -3.15 | -1.10 |
| 20 | -4.41 | -5.50 | +1.08 |
| 21 | -6.67 | -5.57 | -1.10 |
| 22 | -6.82 | -8.07 | +1.25 |
| 23 | -9.28 | -8.18 | -1.10 |
| 24 | -9.43 | -10.52 | +1.09 |
| 25 | -11.87 | -10.59 | -1.28 |
| 26 | -12.03 | -13.11 | +1.08 |
| 27 | -14.25 | -13.17 | -1.08 |
| 28 | -14.38 | -15.66 | +1.27 |
| 29 | -16.80 | -15.73 | -1.07 |
| 30 | -16.95 | -18.19 | +1.24 |
| 31 | -19.38 | -18.33 | -1.05 |

At ss the two orders differ by up to 1.36 mV (order_diff_mv 1.358), far over the plan's 0.25 mV,
and the steps pair up: in order A codes 1 and 2, 3 and 4, and so on read nearly alike, in order B codes
0 and 1, 2 and 3, so each code's offset follows the code searched before it by about half a step (mean
step 1.30 mV, adjacent steps from 0.00 to 1.96 of it). This is the read history the trim's block bench
shows at ss (1.5 mV) and the offset bench does not show in its carries; its cause is not isolated
(design failures).
## Latch pair 6.0/0.5 um: five corners, two orders

`make curve` on the amplifier with the 6.0/0.5 um latch pair (trim page, the latch's nfets at the cold
corners) and the far-plate trim with feet, run from a copy of the tree with this commit's cells and
the curve deck before this commit's read cuts (the offset bench's first read a cycle earlier, code 24's
first guess; bench minutes page), which leave each search's resolution as it was (`signoff sim signoff/pucram.toml curve --corner tt,ss,ff,sf,fs --samples 0 -j 5`, schematic, no
mismatch; 26 minutes with eight simulations on the eight cores). Each search ends once its bracket is
within 0.25 mV and a code's offset is the bracket's middle, so two searches of one code can differ by
up to 0.25 mV with no memory at all.
The curve bench runs at the offset bench's reltol 1e-4, which the convergence run shows within the
rule at tt and ss only (convergence page); the ff, sf and fs curves are not shown converged.

| corner | conditions | mean step | smallest step / mean | largest step / mean | orders apart (largest) |
|---|---|---|---|---|---|
| tt | 1.8 V, 27 C | 1.63 mV | 0.84 | 1.11 | 0.135 mV |
| ss | 1.62 V, -40 C | 1.04 mV | 0.86 | 1.15 | 0.288 mV |
| ff | 1.98 V, 125 C | 2.42 mV | 0.92 | 1.09 | 0.312 mV |
| sf | 1.62 V, 125 C | 1.59 mV | 0.90 | 1.10 | 0.288 mV |
| fs | 1.62 V, -40 C | 0.99 mV | 0.81 | 1.19 | 0.122 mV |

Every adjacent step at every corner lies within 0.81 to 1.19 of its corner's mean, inside the plan's
0.5 to 1.5, and every curve is monotonic. The four amplifiers read alike at every code in order A (within
0.15 mV at sf, the same brackets elsewhere). Amplifier 0 at tt and ss, mV at sae:

| code | tt, order A | tt, order B | A less B | ss, order A | ss, order B | A less B |
|---|---|---|---|---|---|---|
| 0 | 26.17 | 26.16 | +0.01 | 16.68 | 16.58 | +0.10 |
| 1 | 24.57 | 24.45 | +0.12 | 15.56 | 15.70 | -0.14 |
| 2 | 22.87 | 22.93 | -0.06 | 14.54 | 14.46 | +0.09 |
| 3 | 21.26 | 21.21 | +0.05 | 13.44 | 13.56 | -0.12 |
| 4 | 19.76 | 19.63 | +0.13 | 12.46 | 12.37 | +0.09 |
| 5 | 17.97 | 17.83 | +0.13 | 11.42 | 11.54 | -0.13 |
| 6 | 16.30 | 16.40 | -0.10 | 10.50 | 10.44 | +0.07 |
| 7 | 14.74 | 14.64 | +0.10 | 9.32 | 9.22 | +0.10 |
| 8 | 13.12 | 13.02 | +0.10 | 8.25 | 8.40 | -0.15 |
| 9 | 11.45 | 11.35 | +0.09 | 7.13 | 7.06 | +0.07 |
| 10 | 9.91 | 9.82 | +0.09 | 6.15 | 6.30 | -0.14 |
| 11 | 8.11 | 8.23 | -0.11 | 5.12 | 5.14 | -0.02 |
| 12 | 6.65 | 6.56 | +0.09 | 4.23 | 3.94 | +0.29 |
| 13 | 4.92 | 4.85 | +0.07 | 3.07 | 3.21 | -0.14 |
| 14 | 3.35 | 3.27 | +0.08 | 2.06 | 2.02 | +0.04 |
| 15 | 1.74 | 1.66 | +0.07 | 1.00 | 0.94 | +0.07 |
| 16 | 0.09 | 0.17 | -0.08 | 0.11 | -0.00 | +0.11 |
| 17 | -1.52 | -1.46 | -0.06 | -1.03 | -0.95 | -0.08 |
| 18 | -3.07 | -3.00 | -0.07 | -2.08 | -2.00 | -0.07 |
| 19 | -4.72 | -4.64 | -0.08 | -3.05 | -2.98 | -0.08 |
| 20 | -6.30 | -6.42 | +0.11 | -4.16 | -4.08 | -0.08 |
| 21 | -7.99 | -7.91 | -0.08 | -5.19 | -5.10 | -0.09 |
| 22 | -9.60 | -9.68 | +0.09 | -6.14 | -6.26 | +0.12 |
| 23 | -11.31 | -11.22 | -0.09 | -7.21 | -7.13 | -0.09 |
| 24 | -12.94 | -12.85 | -0.09 | -8.21 | -8.32 | +0.11 |
| 25 | -14.47 | -14.56 | +0.09 | -9.32 | -9.23 | -0.09 |
| 26 | -16.29 | -16.18 | -0.10 | -10.34 | -10.42 | +0.08 |
| 27 | -17.79 | -17.70 | -0.09 | -11.46 | -11.36 | -0.10 |
| 28 | -19.56 | -19.44 | -0.13 | -12.51 | -12.41 | -0.10 |
| 29 | -20.94 | -21.01 | +0.07 | -13.46 | -13.54 | +0.08 |
| 30 | -22.59 | -22.71 | +0.12 | -14.51 | -14.42 | -0.09 |
| 31 | -24.32 | -24.39 | +0.07 | -15.46 | -15.73 | +0.26 |

At the 0.25 mV resolution the orders lie up to 0.29 mV apart at ss, with no pairing of steps left
(the 3.0 um pair's ss curve paired them and lay 1.36 mV apart, previous section), and up to 0.31 and
0.29 mV at ff and sf. Searches that end at 0.25 mV cannot tell such a gap from their own rounding, so
the ss run was made again with every search ending within 0.1 mV (a scratch copy of the tree whose
curve deck `benches/gen_offset.py --resolution 0.1` typed out; `signoff sim signoff/pucram.toml curve
--corner ss --samples 0`, 39 minutes with eight simulations on the eight cores): mean step 1.04 mV, adjacent steps 0.89 to 1.11 of it, and the
two orders within 0.170 mV at every code (at code 16; 0.10 mV or less at every other code), within the
plan's 0.25 mV.
