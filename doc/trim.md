# Sense-amplifier trim

The trim sets a sense amplifier's offset by making one latch node carry more capacitance than the
other. In the isolated-bitline latch both nodes (na, nb) start at vdd when the tail turns on and
discharge together at first. The node with more capacitance falls more slowly, stays higher, and so
wins, just as if its input had been raised. Extra capacitance on na therefore acts like a positive
split (dl above dlb) and lowers the offset os = v(dl) - v(dlb) at which sa_q flips.

Every figure on this page is from the schematic. "Block bench" is the trim's own bench (one
amplifier with its trim, its dout latch and the sense-enable chain, three more amplifiers on sae;
offsets searched to 0.1 mV at sae, reltol 1e-4; a copy of the amplifier, trim and wire on the same code pins gives
na's capacitance), run as `signoff sim signoff/pucram.toml trim --corner C --samples N`
(N = 0: no mismatch; N = 2: the nominal run and signoff's mismatch draws 1 and 2). Corners are
signoff's: tt 1.80 V 27 C; ss 1.62 V -40 C, cap high; ff 1.98 V 125 C, cap low; sf 1.62 V 125 C;
fs 1.62 V -40 C.

## Today's design: series stacks with switched far plates

Every weight is a stack of two equal cap_mim_m3_1 units in series (near unit's bottom plate on the
latch node, the far unit's top plate switched). Enabled (its bit or complement high): an nfet holds the
far plate on vss, straight to vss with no feet, and the stack loads its node with half a unit. Disabled:
a 0.42/0.25 um pfet ties the far plate to its own node and the stack carries no charge. X and Y stacks
differ only in width at the common 2.00 um length, so a pair differs by Ca (2.00 + dw) (wX - 2.00) / 2,
linear at every MIM corner: d = 0.215 fF typical per 0.10 um of width (0.183 cap low, 0.250 cap high).
Four stacks a bit (X and Y on each node). Bits 0 to 3 weigh 2^k d (X 2.10, 2.20, 2.40, 2.80 um wide);
bit 4 is 14 d on na (3.40 um) and 18 d on nb (3.80 um); a cal-switched set (XHA 2.10 um on na in reads,
Y stacks elsewhere) adds 1 d on na in reads, so D = d (2 code - 32) in reads and d (2 code - 33) in
calibration. No fixed pair, no feet. Every unit is one the kit's generator draws (2.00 um and more, on
the 0.05 um grid); d is twice the first cut's 0.05 um, so the range covers the untrimmed offsets with
room at ss. Far-plate nfets: Y's 0.84 um times (wX + 0.15) / 2.15 (the stack's capacitance over Y's), on
the 0.01 um grid: 0.88, 0.92, 1.00, 1.15 um for bits 0 to 3, 1.39 and 1.54 um for bit 4, 0.88 um for
XHA, so every stack has the same R C. A stack's middle is metal between two MIM plates with no
junction; the block benches start each middle at the mean of its plates by `.ic` (the kit's models give
it no DC path, and an operating point without it fails over to a transient start).

The amplifier (cells/pucram_sa.spice) has 2.0/0.15 um pass gates, dummy pfets on na and nb gated by a
local complement of pre_b (pre) and on na, nb, dl and dlb gated by one of saep (saepb), 0.84/0.25 um
latch-node precharge and equalizer, the 6.0/0.5 um nfet pair and standard latch pfets (pfet_01v8
1.0/0.25 um, off with the full supply across them while a decided latch is held with the clock stopped
high). The tail carries two dummies: a 0.42/0.18 um pfet on pre takes back XMPT's channel as pre_b
rises, and a 1.5/0.15 um nfet on saex (which falls before saet rises) takes back what the 3.0 um tail
nfet XMT's drain overlap puts on the tail (XMT 4.0 um and its driver XMTD2 0.84/1.68 um before: 21 fJ
a read). The data lines have no precharge dummies (they made a calibration fire start 23 mV
below a read at ff, 125 C, 1.98 V). The sense-enable inverter XMTD1P is 1.0/0.15 um.

With standard latch pfets the amplifier has a dead zone at ss, -40 C, 1.62 V: the nfets' threshold
(0.70 V) and the pfets' (0.98 V) add to more than the supply, so near zero split both nodes fall to about
0.7 V and the pair regenerates in weak inversion (about 0.87 ns per e-fold in scratch runs, against 0.20 ns
with the low-threshold pfets of the last round); a split under about 0.5 mV is not decided when dout's
latch closes, and dout keeps the last read's data (read history, design failures): open.

## Results: block benches, no mismatch (schematic)

Trim bench: `signoff sim signoff/pucram.toml trim --corner C --samples 0 -j 1` (ss at 1.62 V, -40 C);
ff with high capacitors: `signoff sim benches/crossings.toml trim --corner ff_cap_high --samples 0 -j 1`.
Node: na's capacitance (amplifier with its pass gates on, trim, wire), largest of codes 0, 16, 31;
enabled: the trim's enabled stacks on na; energy: one amplifier with its trim over one whole 10 ns
cycle of alternating reads of 150 mV (a read and its precharge). Before the last round the bench integrated
from 1 ns to 11 ns of a cycle while the run stood at 9 ns, so it left out the last 2 ns of the
precharge: the first cut's 470 fJ at tt was about 560 fJ by the whole cycle.

| corner | node fF | enabled fF | energy fJ | step (largest) mV | mean step | range below / above 16 mV | cal code | half | order | held | history |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 85.3 | 34.1 | 541 | 1.92 | 1.88 | 29.9 / 28.4 | 16 | 0.49 | 0.03 | 0.03 | -0.03 |
| ss, 1.62 V, -40 C | 92.6 | 41.0 | 427 | 1.49 | 1.48 | 23.6 / 22.2 | 16 | 0.53 | 0.04 | 0.04 | 0.89 |
| ff_cap_high (1.98 V, 125 C, cap and res high) | 91.7 | 40.7 | 694 | 2.61 | 2.62 | 41.7 / 39.5 | 16 | 0.51 | 0.03 | 0.03 | 0.03 |
| ff, 1.98 V, 125 C (last round's amplifier, not rerun) | 85.2 | 27.9 | 719 | 2.25 | 2.25 | 35.8 / 33.9 | 16 | 0.53 | 0.03 | 0.03 | 0.03 |

Steps and range scale with d as planned: the largest step is ff with high capacitors, within the 3.0 mV
budget, and the narrowest range is ss, about 24 mV each side (untrimmed offsets on CI's draws reach about
12 mV). The node is 3 fF lighter than the last round's (no data-line precharge dummies: the node copy ties
dl to na). The read history at ss, -40 C, 1.62 V is 0.72 mV (clean-clone CI run of 9f6f846; 0.89 mV in an earlier run of this round), over the 0.25 mV that the budget gives the
trim's memory (the order and held rows' limit; design failures, read history from dout): it is the
standard latch pfets' dead zone above.

Energy at tt is 541 fJ against 450 (row trim_energy, missed; 554 fJ last round with low-threshold latch
pfets, 551 fJ with standard ones, 562 fJ with the tail dummies and the 4.0 um tail). Where it goes, from a scratch copy of the bench
at tt with an ammeter on each pfet source group (last round's cells): the latch nodes' precharge (XMPNA/B
and, through the reopened pass gate, XMPDL/B) 274 fJ, about C_node vdd^2 for the losing node; the latch
pfets 96 fJ (the winning node's dip before they restore it, and the crowbar while the pair regenerates);
the sense-enable chain 109 fJ (saex 26, saep 39, saeb 17, saet 28); the tail's precharge 26 fJ; the pre
inverter and its dummies 21 fJ; the saepb inverter and its dummies 16 fJ; the output inverters 13 fJ.
Tried this round (design failures, energy, third attempt): cutting the tail once q or qb rises saves
nothing (556 fJ: q rises only when the loser is under about 0.5 V, and the loser has reached 43 mV by the
time the tail is off): not kept. The 3.0 um tail and smaller XMTD2 are kept (541 fJ; margin 36 ps at ff,
125 C, 1.98 V); XMSBP 2.0 um and XMSAN 1.0 um as well (526 fJ) let the break-before-make margin fall to
28 ps there: not kept. 450 fJ needs a lighter node.

Amplifier bench (`signoff sim signoff/pucram.toml sa --corner C --samples 0 -j 1`; ratings from
measure/ratings.py over amplifiers 0 and 1 and their trims):

| corner | margin ps | pass at tail uA | lcm read / cal mV | start match mV | history uV | terminal span mV | junction fwd mV | lowest trim node mV |
|---|---|---|---|---|---|---|---|---|
| ff, 1.98 V, 125 C | 36 | 0.021 | 32.1 / 14.0 | 18.1 | 4.5e-4 | 2094 | 114 | -32 |
| fs, 1.98 V, 125 C | 53 | 0.014 | 33.4 / 15.1 | 18.3 | 1.9e-3 | 2100 | 120 | -35 |
| ss, 1.62 V, -40 C | 147 | 4e-11 | 18.1 / 7.7 | 10.4 | 4.2e-5 | 1761 | 141 | -25 |

At ff, 1.98 V, 125 C the tail now peaks 21 mV over vdd (125 mV last round, when it set the terminal span of
2105 mV across XMNA). The widest span is saepb, 114 mV over vdd as saep rises (XMSCN 2094 mV;
terminal_span misses 1980 mV): the local inverters' outputs are kicked by their inputs' fast edges (saet
106, saeb 83, saex 63, pre 47 mV over vdd), and the latch nodes start the read 32 mV over vdd and dl peaks
84 mV over vdd (design failures): open. Break-before-make margin is 36 ps at ff and 53 ps at fs (1.98 V,
125 C; limit 30); resolve 594 ps at ff, 1026 ps at ss, -40 C. The reads' and calibration's starting levels now differ by 18.1 mV
(row sa_start_match, 20 mV; 22.7 with the data-line precharge dummies of last round). The runs of last
round at ss, 125 C, at ss, 1.98 V and at ff, -40 C were not repeated.

## Not run

- Mismatch draws; the offset, curve, access and
  macro benches (the offset and curve benches start from an operating point, and need the stack middles'
  `.ic` as the block benches have), so the standard latch pfets' effect on access time and the
  untrimmed offset spread is not known yet.
- The trim bench at ff, 125 C, 1.98 V with today's amplifier; the amplifier bench at ss, 125 C, at
  ss, 1.98 V and at ff, -40 C; sf.
- The transfer (na - nb over dl - dlb at sae) at ss, -40 C: the access bench, not run here.
- A drawn stack and its middle's parasitic (the kit's models have none).
