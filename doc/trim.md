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
far plate on vss, straight to vss with no feet (0.84/0.15 um, about 1.1 kOhm at ss, -40 C, 1.62 V),
and the stack loads its node with half a unit. Disabled: a 0.42/0.25 um pfet ties the far plate to
its own node and the stack carries no charge. X and Y stacks differ only in width at the common
2.00 um length, so a pair differs by Ca (2.00 + dw) (wX - 2.00) / 2, linear at every MIM corner:
d = 0.1075 fF typical per 0.05 um. Four stacks a bit (X and Y on each node). Bits 0 to 3 weigh 2^k d
(X 2.05, 2.10, 2.20, 2.40 um wide); bit 4 is 14 d on na (2.70 um) and 18 d on nb (2.90 um); a
cal-switched set (XHA 2.05 um on na in reads, Y stacks elsewhere) adds 1 d on na in reads, so
D = d (2 code - 32) in reads and d (2 code - 33) in calibration. No fixed pair, no feet. Every unit is
one the kit's generator draws (2.00 um and more, 0.05 um steps). Far-plate nfets 0.84 um plus 0.02 um
per d, so every stack has the same R C. A stack's middle is metal between two MIM plates with no
junction; the block benches start each middle at the mean of its plates by `.ic` (the kit's models give
it no DC path, and an operating point without it fails over to a transient start).

The amplifier (cells/pucram_sa.spice) now has 2.0/0.15 um pass gates, dummy pfets on na, nb, dl and
dlb gated by local complements of saep and pre_b, and 0.84/0.25 um latch-node precharge and equalizer.

## Results: block benches, no mismatch (schematic)

Trim bench: `signoff sim signoff/pucram.toml trim --corner C --samples 0 -j 1` (ss and ff at their own
1.62 V, -40 C and 1.98 V, 125 C); ff with high capacitors: `signoff sim benches/crossings.toml trim
--corner ff_cap_high --samples 0`. Node: na's capacitance (amplifier with its pass gates on, trim,
wire), largest of codes 0, 16, 31; enabled: the trim's enabled stacks on na; energy: one amplifier with
its trim over a read and its precharge.

| corner | node fF | enabled fF | energy fJ | step (largest) mV | mean step | range below / above 16 mV | cal code | half | order | held | history |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 85.0 | 30.9 | 470 | 1.09 | 1.04 | 16.6 / 15.6 | 16 | 0.48 | 0.03 | 0.03 | 0.03 |
| ss, 1.62 V, -40 C | 91.7 | 37.3 | 374 | 0.85 | 0.82 | 13.0 / 12.3 | 16 | 0.48 | 0.04 | 0.04 | 1.02 |
| ff, 1.98 V, 125 C | 80.0 | 25.3 | 580 | 1.23 | 1.21 | 19.2 / 18.2 | 16 | 0.49 | 0.04 | 0.03 | -0.03 |
| ff_cap_high (1.98 V, 125 C, cap and res high) | 91.3 | 37.1 | 610 | 1.44 | 1.43 | 22.8 / 21.5 | 16 | 0.49 | 0.03 | 0.03 | -0.03 |

With d = 0.1075 fF the steps are a third of the 3.0 mV budget and the range misses its 17 mV at tt
and ss. The next change is d doubled (0.10 um of width per d at the same 2.00 um length): the steps
scale with d, so about 2.2 mV at tt, 1.7 at ss and 2.9 at ff_cap_high (1.44 mV there today, the
largest), range about 25 mV at ss. Not run yet.

Amplifier bench (`signoff sim signoff/pucram.toml sa --corner C --samples 0 -j 1`; ratings from
measure/ratings.py over amplifiers 0 and 1 and their trims):

| corner | margin ps | float ps | pass at tail uA | lcm read / cal mV | history uV | terminal span mV | junction fwd mV | lowest trim node mV |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 171 | 171 | 2e-11 | 9.1 / -3.2 | -1.4e-4 | 1805 | 185 | -29 |
| ff, 1.98 V, 125 C | 47 | 48 | 0.008 | 13.5 / -9.1 | 4.5e-4 | 2137 | 157 | -36 |

At ff, 1.98 V the widest span is saeb's overshoot on its inverter (157 mV over vdd as saep rises,
design failures), and the nodes still rise over vdd for tens of ps as pre_b and saep rise (about
30 mV on na and 45 mV on dl in scratch runs of the amplifier bench at ff): terminal_span misses 1980 mV.
The reads' and calibration's starting levels differ by 22.7 mV at ff (row sa_start_match, 20 mV):
in reads the bitline's own precharge adds its lift through the column mux.

## Not run

- Mismatch draws; sf and fs; the offset, curve, access and macro benches (the offset and curve benches
  start from an operating point, and need the stack middles' `.ic` as the block benches have).
- The transfer (na - nb over dl - dlb at sae) at ss, -40 C: the access bench, not run here.
- A drawn stack and its middle's parasitic (the kit's models have none).
