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

The amplifier (cells/pucram_sa.spice) has 2.0/0.15 um pass gates, dummy pfets on na, nb, dl and dlb
gated by local complements of saep (saepb) and pre_b (pre), 0.84/0.25 um latch-node precharge and
equalizer, the 6.0/0.5 um nfet pair and low-threshold latch pfets (pfet_01v8_lvt 1.0/0.35 um): with
standard pfets (|Vtp| 0.99 V at ss, -40 C) both nodes sat near 0.7 V at 1.62 V and a split under about
1 mV was still undecided when dout's latch closed, which kept the last read's data (1.02 mV of read
history; design failures). The sense-enable inverter XMTD1P is 1.0/0.15 um (the 1.68/0.25 um strength
with a third of the channel charge).

## Results: block benches, no mismatch (schematic)

Trim bench: `signoff sim signoff/pucram.toml trim --corner C --samples 0 -j 1` (ss at 1.62 V, -40 C);
ff with high capacitors: `signoff sim benches/crossings.toml trim --corner ff_cap_high --samples 0 -j 1`.
Node: na's capacitance (amplifier with its pass gates on, trim, wire), largest of codes 0, 16, 31;
enabled: the trim's enabled stacks on na; energy: one amplifier with its trim over one whole 10 ns
cycle of alternating reads of 150 mV (a read and its precharge). Until this round the bench integrated
from 1 ns to 11 ns of a cycle while the run stood at 9 ns, so it left out the last 2 ns of the
precharge: the first cut's 470 fJ at tt was about 560 fJ by the whole cycle.

| corner | node fF | enabled fF | energy fJ | step (largest) mV | mean step | range below / above 16 mV | cal code | half | order | held | history |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 88.1 | 34.1 | 554 | 2.02 | 1.98 | 31.5 / 29.8 | 16 | 0.50 | 0.03 | 0.03 | -0.03 |
| ss, 1.62 V, -40 C | 95.2 | 40.9 | 437 | 1.58 | 1.57 | 25.0 / 23.6 | 16 | 0.51 | 0.04 | 0.04 | 0.04 |
| ff, 1.98 V, 125 C | 85.2 | 27.9 | 719 | 2.25 | 2.25 | 35.8 / 33.9 | 16 | 0.53 | 0.03 | 0.03 | 0.03 |
| ff_cap_high (1.98 V, 125 C, cap and res high) | 96.9 | 40.5 | 743 | 2.72 | 2.66 | 42.4 / 40.2 | 16 | 0.48 | 0.03 | 0.02 | -0.03 |

Steps and range scale with d as planned: the largest step is ff with high capacitors, within the 3.0 mV
budget, and the narrowest range is ss, about 24 mV each side (untrimmed offsets on CI's draws reach about
12 mV).

Energy at tt is 554 fJ against 450 (row trim_energy, missed). Where it goes, from a scratch copy of the
bench at tt with an ammeter on each pfet source group (one whole cycle, this round's cells): the latch
nodes' precharge (XMPNA/B and, through the reopened pass gate, XMPDL/B) 274 fJ, about C_node vdd^2 for the
losing node; the latch pfets 96 fJ (the winning node's dip before they restore it, and the crowbar while
the pair regenerates); the sense-enable chain 109 fJ (saex 26, saep 39: the pass gates' and dummies'
inverter gates, saeb 17, saet 28: the 4.0 um tail gate); the tail's precharge 26 fJ; the pre inverter and
its dummies 21 fJ; the saepb inverter and its dummies 16 fJ; the output inverters 13 fJ. Removing the pre
and saepb inverters and their dummies (dummies on saex) saved about 40 fJ and the node 7 fF but left na
65 mV over vdd after pre_b rose and the latch starting 68 mV over vdd at ff, 125 C, 1.98 V (amplifier bench,
scratch run), so both were kept. A lighter latch pair would raise the step at ff with high capacitors
over 3.0 mV with this d. Reaching 450 fJ needs the node or the sense-enable chain cut by about a fifth: not
done this round.

Amplifier bench (`signoff sim signoff/pucram.toml sa --corner C --samples 0 -j 1`; ratings from
measure/ratings.py over amplifiers 0 and 1 and their trims):

| corner | margin ps | pass at tail uA | lcm read / cal mV | start match mV | history uV | terminal span mV | junction fwd mV | lowest trim node mV |
|---|---|---|---|---|---|---|---|---|
| ff, 1.98 V, 125 C | 43 | 0.009 | 13.0 / -7.9 | 20.8 | 4.7e-4 | 2105 | 125 | -36 |
| ss, 1.62 V, -40 C | 158 | 2e-11 | 8.7 / -3.3 | 12.0 | 2.5e-5 | 1759 | 135 | -28 |
| ss, 1.62 V, 125 C | 124 | 2e-4 | 9.8 / -4.8 | 14.6 | 3.3e-4 | 1732 | 112 | -34 |
| ss, 1.98 V, 125 C | 77 | 4e-4 | 12.0 / -7.2 | 19.2 | 8.3e-4 | 2102 | 122 | -47 |
| ff, 1.98 V, -40 C | 55 | 3e-8 | 10.5 / -10.3 | 20.8 | -4.9e-4 | not read | not read | not read |

At ff, 1.98 V, 125 C the widest span is the tail: it floats about 40 mV over vdd with na and nb once pre_b
has risen, and saet's rise through XMT's overlap lifts it to 125 mV over vdd (XMNA 2105 mV, terminal_span
misses 1980 mV; design failures). In the ss runs at 1.98 V, 125 C the widest is saepb, 122 mV over vdd
in amplifier 1's calibration fire (XMSCN 2102 mV): the same kick from saep's edge as saeb's. saeb's overshoot is 78 mV (157 with the first cut's XMTD1P). na still
rises 26 mV over vdd as pre_b rises and 30 mV as saep rises, dl 60 mV (the dummies' inverters lag the
edges they answer). The reads' and calibration's starting levels differ by 20.8 mV at both ff ends
(row sa_start_match, 20 mV): in reads the bitline's own precharge adds its lift through the column mux,
and in calibration the light dl takes more of its dummies' draw. The ratings of ff at -40 C were not read
(its post script stopped on a kit flop's transistor model, since fixed; the 125 C row is from the second 125 C, 1.98 V run of the same command, read with the fixed script).

## Not run

- Mismatch draws; sf and fs; the offset, curve, access and
  macro benches (the offset and curve benches start from an operating point, and need the stack middles'
  `.ic` as the block benches have), so the low-threshold latch pfets' effect on access time and the
  untrimmed offset spread is not known yet.
- The transfer (na - nb over dl - dlb at sae) at ss, -40 C: the access bench, not run here.
- A drawn stack and its middle's parasitic (the kit's models have none).
