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
