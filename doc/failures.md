# Design failures

Each failure met while building pucram, with its cause and the fix. Figures are from the
schematic unless said otherwise, and name the run that showed them.

## Whole-macro operating point at -40 C

Symptom: the access bench at tt, -40 C sat in ngspice's dynamic gmin stepping for more than
six minutes without reaching a transient (first `signoff sim ... access --corner tt` run).

Cause: the operating point of the whole macro holds many bistable nodes (flops, dout latches,
the sense amplifiers, the controller's cells) besides the bitcells set by `.ic`, and at -40 C
the solver wandered between their solutions.

Fix: the whole-macro benches start with `uic` from the stated cell pattern, every other node at
0 V, and let the circuit's own reset and first clock edges settle the rest. Standby current is
taken from the transient, long after start-up.

## Whole-macro run time

Symptom: the 440 ns access bench took more than 20 minutes at 125 C with ngspice's defaults.
A 30 ns slice took 49 s of analysis, 38 s of it loading the 4,600 MOSFETs of the macro and the
2,100 of the synthesised controller.

Cause: the 50 ps print step also capped the internal step, and every device was evaluated at
every iteration.

Fix: KLU, device bypass and a 0.5 ns largest step (`.option klu bypass=1`, `.tran 50p T 0 0.5n`):
the same slice took 17 s, and 120 ns of calibration 90 s. Gear integration was slower (110 s).

## Sense enable far behind the split

Symptom: in test mode at tt, 27 C (hand run of the read path, code 16), sae fired 1.77 ns after
clk with 650 mV on the data lines, and dout came 2.8 ns after clk.

Cause: the first chain was six long-channel inverters with no relation to the word-line path,
and the dout latch enable came from a least-size inverter into 64 fF.

Fix: the chain now begins with a replica of the row decoder's path from wlen to a word line
(same gates, dummy gate loads for the predecode and word-line wires) and two inverters for the
split; the dlat buffer was made three times larger. Split on the latch nodes at sae became 88 to
216 mV at tt, 80 to 182 mV at sf 125 C, 93 to 143 mV at fs -40 C (same hand runs, no mismatch).

## Chain ahead of the word line at the slow corner

Symptom: with a plain four-inverter chain, at ss, -40 C, 1.62 V, sae fired with 0 to 0.1 mV
on the latch nodes for three reads of four (the reads passed only because the run had no
mismatch).

Cause: the word line there rose 0.93 ns after wlen, while the chain took 0.94 ns from fire, and
the chain's long-channel inverters did not follow the decoder's pfet-heavy rising path.

Fix: the replica chain above; at ss, -40 C the split became 150 to 180 mV.

## Input flop slower than the delayed clock at ss, cold

Symptom: at ss, -40 C, 1.62 V the address flops switched 0.93 to 0.98 ns after clk, while the
delayed clock that gates wlen rose at 0.61 ns; the new high predecode could rise while the old
low predecode was still high, the same hazard as in the design review's case R3.

Cause: least-size clock inverters and master inverter in pucram_dff drove four switch gates and
a 3 um output inverter through a least-size slave switch.

Fix: clock inverters, master inverter and slave switch doubled. The flop now switches 0.58 to
0.83 ns after clk at ss, -40 C, and the predecode settles before wlen arrives in every read of
that run.

## Dot measures ran the whole deck twice

Symptom: the macro bench at tt ran past signoff's 30 minutes; its log showed a second "Doing
analysis" after the control block had finished, and the measures of the first pass (`.meas`)
were not visible as vectors to the control block, so `p_rw_uw` failed.

Cause: in batch mode ngspice ran the netlist's analysis again for the dot measures after the
control block's own `run`.

Fix: every measure of the whole-macro benches moved into the control block (`meas tran ...`
after `run`). The leak bench, which had four dot measures, dropped from 20 minutes to about half.

## Power under alternating read and write

Symptom: the macro bench at tt (first complete pass, `signoff sim ... macro --corner tt`) drew
313 uA from vdd over its 16 alternating read and write cycles, 564 uW against the specification's
250 uW; 64 of 64 words were right.

Cause, estimated from the nets' loads (not yet measured block by block): every read and every
write swings all 16 bitlines fully, because a bitline of 16 cells holds only about 15 fF and the
cell empties it in 0.3 ns, long before sae ends the word line; pre_b drives about 300 fF of
precharge gates and wire every cycle (about 1 pJ); sae, dlat and the latch nodes add about 1 pJ.

Fix: not made in the first cut. The row is pending with its figure. The candidates are smaller
precharge devices (the bitline is small), a self-timed end of the write word line so the twelve
half-selected bitlines of a write do not empty, and a narrower sense-enable and dlat load.

## Trim steps far from binary, half-step bias of no effect

Symptom: the small-signal capacitance that each trim bit adds at na (ac at 1 GHz, na = nb = vdd,
tt, a scratch run of the trim alone) was 0.19, 0.71, 1.65, 3.35 and 6.66 fF against a binary
1:2:4:8:16; the 15 to 16 carry added four least steps, and the half-step bias 6 % of a least step.

Cause: each middle node of a series stack carries a junction to an ac ground, so a long stack
(four units for bit 0, eight for the half step) is a ladder whose far end barely reaches na.

Fix: stacks of 4, 3 and 2 units for bits 0 to 2, bits 3 and 4 as strings of two units, the half
step as a stack of five, with switch widths scaled to match. The same ac run gave 0.203, 0.414,
0.779, 1.583 and 3.191 fF (1 : 2.04 : 3.84 : 7.81 : 15.7), a carry of 1.05 least steps and a half
step of 0.50, with na at about 37 fF in all (limit 70).

## An open trim bit left its plate at 0 V

Symptom: in a diagnostic offset run with a fixed split, the plate of bit 3 stayed between -0.07
and 0 V for twelve reads after its switch opened, and only reads that na lost pumped it up. The
open nfet conducted again whenever na's fall took the plate below ground, so the load of an open
bit depended on earlier decisions. How much offset this moved was not measured on its own.

Cause: plates switched to vss float when open, at the level of their last closed state.

Fix: the far plates switch to vdd through pfets, each bit with its own inverter. An opened plate
rests at vdd with na and follows na's dips capacitively, away from its switch's threshold.

## Offset bench run time

Symptom: one offset run at tt takes 6 to 8 minutes on one thread (`signoff sim` runs while the
bench was written), against 2 minutes in the plan.

Cause: the bench holds 3,139 MOSFETs, 2,080 of them in the synthesised controller, and a run
needs about 100 cycles (calibration 24, searches 71, held-code reads 5) at about 75 time points
a cycle.

Fix so far: one transient with stops and resumes in place of a transient a search step,
brackets sized per code, KLU. The budget is not met; see the bench minutes.

## Controller output edges lost in the co-simulated offset bench

Symptom: with the controller as its RTL (d_cosim) and `.option xtrtol=7` with trapezoidal
integration, a trial offset run at tt read code 0 or 8 on the code nets of slots that asked for
15, 24 or 31, so most searches ran on the wrong code and printed 999. With ngspice's own
choice (trtol lowered to 1 for XSPICE devices) the codes were right, but the run took 3.9
minutes against 1.6.

Cause: not found. A small deck with the same bridges, stops and resumes kept every edge, so it
needs the whole bench to show. The offset bench checks the code nets of every slot and voids
the figures of a slot whose code did not arrive, so a lost edge fails its row rather than
passing it.

Fix: gear integration with xtrtol = 7 kept every code in the same trial (152 s at tt run alone,
about 4 minutes with five other runs). Its offsets lay within 0.4 mV of the trtol = 1 run. The
run time is still over the plan's 1.5 minutes; see the bench minutes.

Later finding: the clean-clone CI run of commit e2ca3fa (gear, xtrtol = 7) still lost edges. In
12 of its 40 offset runs some slots read another code on their nets (for example 12 for 15, 4
for 7 or 23, 8 for 24), always losing the same bits in all four groups, so the RTL did not see
those tm_code bits change. Those slots were voided and printed 999; most of the 999 figures of
that run came from this, not from the amplifiers.

Fix since (offset bench): each altered source reaches its hd buffer through 2 kOhm and 50 fF, so a
change is a 0.1 ns edge rather than a step inside one long time step; the bench reads the code
nets after each change and, if a group differs, sends the code again (its complement for a
cycle, then the code) up to twice before it voids the slot. A slot voided after that still fails
its rows.

## Split source cut off before sae: figures depend on the integration method

Symptom: with a PMOS switch cutting each split source off when the sense-enable chain's replica
word line rises (so the pair floats at sae, as the review asks), the split at sae fell to about
0.46 of the applied one at tt, the step at the 15/16 carry to 1.2 mV against 2.8 to 2.9 at the
other carries, and the same deck gave offsets 5 to 9 mV apart at codes 24 and 31 under gear and
trapezoidal integration (`signoff sim ... offset --corner tt`, gear, against the same deck run with
trap; both with xtrtol = 7).

Cause (reading of the runs, not proven): once the pair floats, the split at sae is a difference of
a few mV between nodes that have swung by volts, held only by charge; ngspice's Newton tolerance
there is reltol x 1.8 V = 1.8 mV, so the result follows the time steps.

Fix so far: the cut-off is left out and the split source holds the pair through sae, as before;
the F6 item stays pending. Tighter tolerances for that bench cost run time the plan does not have.

## Looser transient tolerances break the whole-macro reads

Symptom: trials on the access bench at tt, 125 C, to shorten whole-macro runs: `chgtol=1e-13`
(default 1e-14) cut the time points by 35 % but read 1 word of 6 right with 12 ns access;
`chgtol=3e-14` read all 6 but its smallest latch split at sae was 11 mV against 131 mV.

Cause: the latch decision and the split on the latch nodes are mV-level differences; a charge
tolerance of 30 to 100 fC is several mV on nodes of a few fF.

Fix: none taken; the whole-macro benches keep ngspice's tolerances. `reltol=2e-3` had already
been rejected for the same reason.

## Trim nodes reset while precharging: untrimmed offset moved

Symptom: a trial trim with every node between series units and every open far plate reset to vdd
by a pre_b-gated PMOS (the review's F4 repair) moved the untrimmed offset at tt, no mismatch, from
about 0.1 mV to about -0.9 mV (`signoff sim ... offset --corner tt --samples 0`), and gear against
trapezoidal integration still gave different offsets at code 24 (-19.3 against -25.3 mV).

Cause: the reset devices sat only on na's switched far plates (nb's dummies took pre_b on their
own gates), so na carried five more junctions than nb; the integration-method spread is the one
noted above for floating mV splits.

Fix so far: the trial is not kept; the trim is as before and F4 stays pending. A repair needs the
reset junctions matched on both nodes.

Second attempt (matched): one reset device on every far plate of both nodes, and the middle-node
holders' gates moved from vdd to pre_b. The untrimmed offset at tt came back to about 0 mV, but the
offset at code 15 lay 10.5 mV from the one at code 16 (a step of one unit; about 1.4 mV without
the reset), and gear against trapezoidal integration still differed by 5 to 6 mV at codes 24 and 8.
Cause (reading of the runs): the reset devices turn off with pre_b, at the moment the bitline
precharge releases na and nb, and each one's gate overlap kicks its floating node; the number of
kicked nodes coupled to na against nb follows the code. A reset has to end while na and nb are
still held, which needs a timing signal the trim does not have. Not kept; F4 stays pending.

## Offset bench: integration method and tolerances

Symptom: the same offset deck gave offsets 4 to 5 mV apart at codes 24 and 8 under trapezoidal
and gear integration (both with xtrtol = 7); trapezoidal would have cut the run by about a third.

Cause and choice: a convergence trial on the first three slots at tt, no mismatch (codes 16, 24, 8;
offsets at sae of amplifier 0, in mV; each deck run alone with signoff's start-up file):

| integration | reltol | trtol | code 24 | code 8 | run |
|---|---|---|---|---|---|
| gear | 1e-3 | 7 | -20.45 | 20.19 | 60 s |
| gear | 1e-4 | 7 | -20.83 | 20.17 | 117 s |
| gear | 1e-3 | 1 (XSPICE default) | -20.81 | 20.13 | 109 s |
| trap | 1e-4 | 7 | -21.01 | 20.15 | 99 s |
| trap | 1e-3 | 7 | -24.87 | 24.03 | 39 s |

The tight runs agree within 0.2 mV; gear at the default tolerances lies within 0.4 mV of them, and
trapezoidal at the default tolerances 4 mV away. The bench keeps gear with xtrtol = 7, which is
also why its run time stays near 3 minutes a run.

## Sense enable without its split-time inverters (review F9, first attempt)

Symptom: with the two split-time inverters taken out of pucram_saedly (the gate fed straight from
the replica word line), read access at ss, -40 C fell from 3.50 to 3.26 ns, but the smallest
latch split at sae fell to 11.9 mV there and to 0.7 mV at ff, -40 C (access bench, test mode, one
run each), against the 25 mV the amplifier needs. All reads were still right, since these runs
have no mismatch.

Cause: the replica word line rises with the real one, so nearly all of the split grows during
those two inverters; their delay does not follow the cell current across corners (61 mV at ff,
-40 C against 171 mV at ss, -40 C with them).

Fix so far: not kept. Firing on 25 mV everywhere needs a chain whose delay follows the cell current
(a replica bitline), which the plan leaves for later; late_sae stays pending.

## Sense enable: later attempts (review F9)

All on the break-before-make amplifier, access bench in test mode, no mismatch. The first attempt
above and the first runs of this entry used the bench's old 0.5 ns largest step, whose split
figures were off by up to 130 mV (entry "A 0.5 ns largest step moved the access bench's
figures"); they are listed, but only the 0.1 ns runs decide.

With 0.5 ns steps (one run each): the second split-time inverter at least size with L 0.15 (it
was L 0.35) gave 127 mV and 3.75 ns at ss, -40 C, 99.6 mV at ff, -40 C and 22.7 mV at ff, 125 C;
both split-time inverters out gave 0.75 mV at ff, -40 C.

With 0.1 ns steps (`signoff sim ... access`, every corner at both ends for the first two chains):
- the first cut's chain (L 0.35): split 148 mV (ff, 125 C) to 210 mV (ff, -40 C), over the plan's
  200 mV where the cell is strongest; access 1.50 to 3.65 ns (ss, -40 C);
- both split-time inverters out: access 3.42 ns at ss, -40 C, but 18.3 mV at ff, 125 C, under the
  25 mV of sae_split; not kept;
- kept: the second inverter at least size with L 0.15: 93 mV at ff, 125 C (the weakest end of both
  chains above), 115 mV at sf, 125 C, 132 mV and 3.55 ns at ss, -40 C (three runs; the other ends
  run in CI).

A chain of gates still fires on four to five times the 25 mV a calibrated amplifier needs, and read
access is over the 3.0 ns stretch at ss; a delay that follows the cell current (a replica bitline)
is later work of the plan, and late_sae stays pending.

## Word lost at sf, 125 C, 1.62 V (review F8): a write landed in two columns

Symptom: the macro bench at sf read 63 of 64 words; the word at address 2 (row 0, column 2) read
2 in place of 6, bit 2 wrong (`signoff sim ... macro --corner sf`, which now names the wrong read).

Cause: the write at address 2 (cycle 58) was right, and the cell held it until cycle 74, the write
of address 3 (row 0, column 3, bit 2 = 0), 1.9 ns after whose clock rise it flipped. A rerun of the
same deck saving the selects showed why: wen rose 0.67 ns after the clock rise, while the column
decoder, an input flop and four gates after the clock, still held wsel2 (the last cycle's column)
on until 0.48 ns later; the new row's word line was already up, so the driver wrote bit 2 into
column 2 as well as column 3. The write, not the read, failed.

Fix: wen now starts six inverters after the delayed clock (two of least size, four with L = 0.35,
as in the sense-enable chain) and still ends with it. A short bench of two writes and a read
(test mode, not committed) put wen 0.19 ns after the old wsel falls at sf, 125 C, 1.62 V (was
-0.48) and 0.22 ns after at ss, -40 C, 1.62 V, where both writes still landed. The macro bench's
write pattern, which moves to the next column at every sixteenth write, holds the case at every
corner.

## A word line rises in a deselected cycle (review F3)

Symptom: the macro bench now prints wl_unselected_mv, the highest level of any word line during
the high half of a cycle that accesses another row or none. At tt it was 1863 mV
(`signoff sim ... macro --corner tt`): in the idle cycle after the last write, a full word line
rose at 1.757 us, 2 ns after that cycle's clock rise.

Cause (reading of the run and of pucram_ctrl): wlen and wen start from the delayed clock ckd, four
gates after clk, and are gated by acc and we taken from the input flops; at the clock edge that
captures ce = 0 the flop outputs still hold the last cycle's 1 when ckd rises, so the old row is
opened (and, after a write, written again with the flops' din of that moment).

Fix: not made yet. The review's repair is a delayed clock that trails the slowest input flop's
output by at least one gate at every corner (a replica flop), with a project row on
wl_unselected_mv; timing_order stays pending until then.

Measured again, with the nodes of the cycle start saved, in the access bench's deck (test mode,
reads whose every address bit changes; `signoff sim ... access` run folders rerun with more saves,
tt at -40 C with a 0.1 ns largest step, ss at -40 C with 0.5 ns). In reads the address flops settled
0.38 to 0.45 ns after clk (tt) and 0.63 to 0.86 ns (ss), ckd rose at 0.36 ns (tt) and 0.55 to
0.73 ns (ss), and wlen, two gates after ckd, at 0.62 to 0.63 ns and 1.00 to 1.22 ns: no other row's
word line rose (0.01 V at most). The one failing cycle is the deselected one: at tt, -40 C word
line 15, read in the cycle before, rose to 1.85 V in the cycle with ce = 0. acc falls two gates after ce_q, so wlen (two gates after ckd) opens
for as long as ce_q lags ckd. With bitlines held by the precharge this is a read disturb of the last
row, not a lost word; the cell's read margin holds it (read_snm). A ckd from a replica flop, loaded
as the slowest address flop and followed by two gates, moves every read by about 0.4 ns at ss,
-40 C (clk to q of 0.86 ns against ckd at 0.72 ns, plus two gates), where read access is 3.55 ns
against 4.0; the plan gives clock buffer, flop and predecode 0.5 ns together there. So the repair
waits for a faster input flop and a shorter sense-enable chain (late_sae), and is not built.

Later still: the curve bench at fs, -40 C (`make curve`) lost tm_code bits again in six codes, each
reached by several bits rising together, and two re-sends did not bring them (the code nets read 0
for 15). The bits had identical sources and filters, so they crossed the bridge threshold in the
same time step. With 2, 6, 10, 14 and 18 kOhm on bits 0 to 4 (about 0.14 ns apart) the offset bench
at fs, -40 C, no mismatch, reached every code on the first try, 15 included
(`signoff sim ... offset --corner fs --samples 0`). The cause inside d_cosim is still not known;
the bench keeps the check and the re-sends.

## Read access at -40 C rose after the wen change

Symptom: in the CI run of commit d8381d3 read access at ss, -40 C was 3.67 ns (3.50 in the CI run
of e2ca3fa) and at tt, -40 C 2.19 ns (2.06 in a test-mode access run on the earlier ctrl, 2.06 in
the e2ca3fa run); at 125 C it did not move (tt: 2.112 against 2.117). Power at tt rose from 560 to
581 uW.

Cause: not isolated. Between those runs the access bench went to test mode (which moved nothing at
tt, 125 C) and ctrl gained the six-inverter wen delay, which adds a NAND4 input and an inverter (about
3 fF) on ckd and toggles six inverters every cycle (the 21 uW). The read path starts from ckd.

Fix: none yet; read_access (4.0 ns) is still met, the 3.0 ns stretch was already missed. A run
with the wen chain fed from its own buffer of clk is the next trial.

## Sense-amplifier tail on before its pass gates were off (review F2)

Symptom: in a block bench of four amplifiers with their trims and dout latches, fired by the
sense-enable chain (benches/blocks/sa.sp), the first cut's tail drain current rose through 1 uA
83 ps before sae crossed mid-rail at ff, 1.98 V, 125 C, while the pass gates still carried 3.75 uA;
at ss, 1.62 V, -40 C, 0.19 uA (the bench run by ngspice against the first cut's pucram_sa).

Cause: one sae net drove the pass pfets (off only once sae is within a pfet threshold of vdd) and
the tail nfet (on from an nfet threshold), so the latch started to regenerate while still joined to
the data lines: in a read to the bitlines through the column mux, in calibration to the shorted
pair.

Fix: the tail's gate now follows sae through two inverters inside pucram_sa, the first with a wide
pull-up so it trips late on the sae rise. Pass-gate current at tail turn-on, the larger of a read
fire and a calibration fire (`signoff sim ... sa`, every corner at -40 and 125 C, no mismatch): at
most 0.128 uA (ff, 125 C; the pass gates in subthreshold), under 0.01 uA elsewhere; the tail turns
on 80 ps (ff, -40 C) to 260 ps (ss, -40 C) after sae's mid-rail crossing. The project row
break_before_make holds it at 0.25 uA. Read access at ss, -40 C went from 3.67 ns (CI run of
d8381d3) to 3.79 ns (`signoff sim ... access --corner ss --at temp=-40`). With no mismatch at tt the
offset bench still calibrates to code 15 for a read offset of 0.1 mV at code 16: calibrated offset
2.01 mV against 1.82 before, largest step at the three carries 2.45 mV against 1.73
(`signoff sim ... offset --corner tt --samples 0`), so the pass-gate overlap was not the cause of
F1 (next entry).

## Calibration lands one code off with no mismatch (review F1)

Symptom: at tt with no mismatch the offset bench reads 0.1 mV at code 16, yet every amplifier
calibrates to code 15 (1.82 mV before the F2 repair, 2.01 mV after it; `signoff sim ... offset
--corner tt --samples 0`).

Cause (reading of the trim curve, trim curve page, against the controller): the successive
approximation keeps a bit while the latch decides one way, and the half-step bias that cal switches
onto nb is meant to turn that truncation into rounding. That holds only for equal steps. At tt the
15/16 step is 1.2 mV and the 16/17 step about 5 mV (its code reached from code 0 in that run), so
with the bias near 1.3 mV the search stops at 15 (1.26 mV from zero) rather than 16 (0.1 mV). The
unequal steps are the floating trim nodes of F4.

Fix: none yet; it follows the trim repair (trim_nodes, offset_calibrated on the pending list).

## Device bypass in the offset bench

Symptom: the review found that dropping `.option bypass=1` moved the offset bench's mV figures by
about 10 % on an earlier bench.

Run: the offset bench of commit 4d50a85 at tt with no mismatch, with and without bypass (run
folders of `signoff sim ... offset --corner tt --samples 0`, rerun by ngspice with `rusage`): raw
offset 0.0963 mV both; calibrated 1.8242 against 1.8244 mV; step 1.730 against 1.767 mV; range
margin 40.84 against 41.17 mV; analysis time 161 s against 249 s. Since the searches widen and
bisect to 0.25 mV and every code change is followed by a settle read, bypass now moves the figures
by at most 0.04 mV, far under the 0.25 mV resolution; it is kept, and the 55 % longer run it would
cost is not spent.

## A 0.5 ns largest step moved the access bench's figures

Symptom: with the break-before-make amplifier the access bench at sf, -40 C gave 22 mV of split at
sae in its third read (73 mV in the CI run of d8381d3), under the 25 mV of the sae_split row, while
the other reads and corners barely moved.

Cause: numerical error from the run's largest step, not the amplifier. Rerun with the delayed clock
and the precharge nodes saved, the same four-inverter ckd came 0.30 ns after clk in that cycle of
the earlier tree's run and 0.42 to 0.43 ns in the other cycles and in the new tree's run; with a
0.1 ns largest step it was 0.449 ns in every cycle of both trees. The read's split follows ckd,
precharge and word line while sae follows clk through its own chain, so step errors of a tenth of
a nanosecond in either path move the split by tens of millivolts. The same deck at sf, -40 C (`ngspice` on the run folder, one run each): largest step 0.5 ns, split
22 mV, access 3.27 ns, 12127 iterations, 207 s; 0.2 ns, 161 mV, 3.24 ns, 10751 iterations, 188 s;
0.1 ns, 154 mV, 3.19 ns, 10545 iterations, 202 s.

Fix: the access bench takes a 0.1 ns largest step. The whole-macro bench keeps 0.5 ns: over its
first 400 ns (calibration and 14 writes at tt) 0.2 ns took 7 % more iterations and 0.1 ns 25 %
more, and its figures are words read right, cycle counts and an average power. The offset bench
keeps its 0.5 ns (gear): at 0.2 ns its figures at tt moved by 0.003 mV (calibrated), 0.08 mV (step)
and 1.9 mV (the range margin, at an end code), with 6 % more iterations.

## Trim steps at ss grew with the break-before-make amplifier

Symptom: in the CI run of 4520cc4, trim_step at ss reached 8 to 22 mV in 17 of 32 amplifier
values (4.70 mV at the most in the CI run of d8381d3, before the F2 repair). At the other four
corners every step stayed under 3.4 mV, and with no mismatch at tt the largest carry step was 2.45 mV.
Calibrated offsets went over 3 mV in 6 of 160 values (up to 5.87 mV at fs).

Cause: not isolated; no run was made after the CI run. Since F2, the latch resolves from the charge
held on na/nb after the pass gates close, and the trim's floating series and far-plate nodes (F4)
then set the decision with the data lines cut off. At ss, -40 C those nodes hold their charge the
longest.

Fix: none yet. The F2 repair stays, because it removes the pass-gate current at tail turn-on.
trim_nodes (F4) is the repair that both rows wait for.

## Offset searches at reltol 1e-3 scatter once the pair floats

Symptom: with the split source cut off before sae, two reads at the same applied split (code 31,
tt, no mismatch, reltol 1e-3, a trial deck of the offset bench through `signoff sim ... --samples
0`) gave -37.84 and -38.71 mV at sae and opposite decisions, and code 8's offset came out 19.96,
19.68 and 19.03 mV in three runs of near-identical decks. In the convergence run (searches
bisecting to 0.05 mV) 16 of the 32 figures of the four reltol 1e-3 runs were void.

Cause: once the pair floats, its split is held by charge, a few millivolts on nodes that have swung
by volts, and ngspice's voltage tolerance at reltol 1e-3 is 1.8 mV at 1.8 V.

Fix: the bench runs at reltol 1e-4 (convergence page).

## Offset bench run time at the converged tolerance

Symptom: at reltol 1e-4 one offset run at tt with no mismatch took 8.0 minutes (`signoff sim
signoff/pucram.toml offset --corner tt --samples 0`, with other runs keeping a load of 2.6 to 5.4 on
the eight cores), against the plan's 3 minutes. At 1e-3 the earlier bench had taken 3.2 to 5.4.

Cause: a cycle costs 2.7 times as much at reltol 1e-4 as at 1e-3, not the 1.65 times expected. The
first 30 cycles (test-mode entry and 25 reads) took 56.6 s of analysis at 1e-3 and 155 s at 1e-4
(3,667 against 9,652 accepted time points, 1,285 against 4,439 rejected; ngspice on the run folder's
deck with `rusage`). A run needs about 80 cycles: 5 to enter test mode, 49 judged reads, 2 of reset
and 24 of calibration. Calibration alone costs about 2.2 minutes and reading the models 38 s.

Fix so far: searches start from brackets predicted from the codes measured before them and bisect
in the split at sae, the settle read after a code change is gone, and the held-code search starts at
the offset test mode found at that code. The 3-minute budget is not met: even with no test-mode read
at all, start-up and calibration at 1e-4 take about 3 minutes. A looser truncation-error factor
(xtrtol 70 at reltol 1e-4) cut the 30-cycle profile to 98 s of analysis, but it has not been
through the convergence run and is not used.

## The convergence run cannot run one mismatch sample

Symptom: `signoff sim ... --samples 1` stops with "--samples 0, or 2 or more", and a row with
`samples = 1` is refused.

Cause: signoff's rule for sample counts.

Fix: the convergence run takes signoff's first two samples at each corner, twice the runs planned.

## Stopping a make target stops its signoff runs

Symptom: stopping `make convergence` to skip its bypass step also ended the two reltol 1e-5 runs at
ss that its `signoff sim` had under way, 20 minutes into each. Meanwhile the amplifier netlist had
changed, so they could not be rerun on the cells of the other runs.

Cause: the signal reaches the whole job.

Fix: the ss part was run again on the new amplifier as its own `signoff sim` of the same
configuration. The convergence page says which cells each corner's runs used.

## Calibration one code off with no mismatch (review F1 and G3): closed by the steered trim

Symptom: with every read's pair floating at sae and the amplifier without its calibration short, at
tt with no mismatch the first-cut trim still put the read flip at -0.12 mV at code 16 and +1.42 mV
at code 15, yet all three calibration votes at code 16 said dl won, so the search ended on code 15
(calibrated offset 1.77 mV; `signoff sim signoff/pucram.toml offset --corner tt --samples 0`, search
path of amplifier 0 printed by the bench).

Cause: the first-cut trim was not the same circuit on na and nb (switched code units and floating
plates on na, fixed units on nb), so anything common to both nodes, such as the lift of na and nb
above the supply as the pass gates close, reached the decision as an offset, and the floating plates
held a charge that depended on the codes before.

Fix: the steered-pair trim (trim page) loads both nodes with the same units and switches at every
code and has no floating plate. On the same bench at tt with no mismatch, reltol 1e-4, the search
now runs 16, 24, 20, 18, 17 and ends on 16 with votes 0 0 0 at code 16 and 1 1 1 at every later
trial; raw offset 0.008 mV, calibrated 0.014 mV, largest carry step 2.33 mV, range margin 35.6 mV
(`signoff sim signoff/pucram.toml offset --corner tt --samples 0` on the working tree of this round).

## Offset searches could not close at ss on the steered trim

Symptom: every search of ss sample 2 printed 999 (offset bench at reltol 1e-4, steered trim).

Cause: at ss, -40 C one applied split lands about 2 mV apart at sae depending on the reads before
it, so a search that interpolated between its bracket ends kept repeating the same read.

Fix: each new applied split is stepped from the last read with the ratio of split at sae to applied
split measured in that search.

## Calibration and reads disagree at ss on the steered trim

Symptom: at ss with no mismatch (offset bench, reltol 1e-4, steered trim and the amplifier without
its calibration short) the reads put the flip at -10.23 mV at code 16, yet the calibration votes at
code 16 were 0 0 0, so the held code is 16 and cal_offset_mv is 10.22 mV. The offsets at ss are not
monotonic in the code (16: -10.2, 23: -7.5, 24: -12.8 mV). The trim's block bench, whose judged
reads each follow a 150 mV read that dl wins, sees none of this at ss (carries within 3 % of the
mean step, search ends on 16).

Cause: the bench read dout before it had settled. It sampled dout 4.5 ns after the clock rise, but at
ss, -40 C a read near the flip changes dout 4.33 to 5.75 ns after the rise (the latch resolves slowly
from a split of a few tenths of a mV). A read whose decision differed from the last was read as the
last: in every search of amplifier 0 exactly one read of 82 was misread, and it was the bracket end the
search reported (code 16: the latch decided dlb at -10.27 mV, dout still read 1.20 V). The latch's own
decisions were consistent in every search, and the controller samples dout at the next rising edge,
about 10 ns after the fire, so calibration was right. Read from the waveforms of a copy of the run deck
with na, nb, dl, dlb, pre_b, sae and dout saved (ss, -40 C, 1.62 V, no mismatch).

Fix: the bench samples dout 6.8 ns after the rise, 1.8 ns into the next low half, where the dout latch
still holds the read and before the bench halts to change splits and codes. In that copy of the deck
(with the stronger latch-node precharge below): 0 of 48 reads misread, held code 16, cal_offset_mv
0.015 mV, raw_offset_mv 0.077 mV, offsets monotonic in the code (0: +21.93, 7: +12.18, 8: +10.90, 15:
+1.30, 16: -0.08, 23: -9.62, 24: -10.94 mV) and carry steps 1.28, 1.38 and 1.32 mV against a mean of
1.37 mV. The search tests' amplifiers now hold their decision from sae to the next sae, as the dout
latch does.

## Read history on the latch nodes at the slow corner

Symptom: at ss, -40 C, 1.62 V the amplifier's bench left 0.89 mV on na - nb at the end of the low half
between a fire that dl won and one that dlb won (history_uv, a figure added for this). With the dout
sample moved later, the offset bench read code 16 at +0.26 and -0.46 mV in two searches of one run, and
carry steps of 0.74 to 1.91 mV.

Cause: a 0.84/0.25 um precharge and a 0.42/0.25 um equalizer on nodes of about 150 fF do not finish
restoring within the 5 ns low half at ss, -40 C: the node that lost was still 10 mV below vdd when
pre_b rose. A difference between the nodes decays at (1/Rp + 2/Re)/C, so the equalizer counts twice.

Fix: precharge and equalizer 1.68/0.25 um. History 0.081 uV at ss, -40 C and 0.17 uV at ss, 125 C
(amplifier bench at its corners; under 0.003 uV elsewhere); code 16 repeats within 0.07 mV in the
offset bench at ss and its carries lie within 7 % of the mean step. sa_break_margin 49.9 ps (was 50.8)
and sa_float 151.4 ps (was 152.4) stay met. Cost: about 5.7 fF more on pre_b an amplifier, 1.4 fF on
each latch node, both nodes lifted 10 to 14 mV more above vdd as pre_b rises, and about 16 fJ a read an
amplifier (estimates from one-device runs at tt). Cheaper sizes (1.26/1.26, or 0.84 precharge with a
1.68 equalizer) left 2.0 and 1.4 uV at ss, -40 C in the amplifier bench and were not run further.

## Trim carries follow the switches' threshold mismatch

Symptom: with mismatch the carry steps scatter by about 1.1 to 1.5 mV (one sigma) while the mean step
barely moves. In the trim's block bench with signoff's draws 1 to 8 (scratch runs with the mismatch
switch on), the 7/8 and 15/16 steps at tt ranged from -0.49 to 5.37 mV, and 3 of 8 draws at ff, 125 C
had a step over 4.0 mV (5.94 mV the largest). The offset bench at tt shows the same (1.07 to 6.32 mV).

Cause: each unit lags its node by about 0.2 V through its switch while the latch decides, so its
weight follows the switch's current. Widening one switch by 4.4 % (about one sigma of its threshold
mismatch) moved the 15/16 step from 2.43 to 4.20 mV. The MIM mismatch alone is under a tenth of a
step.

Fix: switches two to three times wider narrowed the scatter by a third to a half, at the cost of 186 to
229 fF latch nodes and more read history at the slow corners, and were not kept. The trim was redrawn
with no switch in the signal path (far plates switched; trim page): with signoff's draws 1 and 2 its
carries stay within 0.75 to 1.43 of the mean step at tt and ss in the block bench, where the steered
pairs' carries vanished at tt and reversed at ss (-1.74 to 0.40 mV). The estimate above that MIM
mismatch is under a tenth of a step was low: the 15/16 carry changes 20 units, about a fifth of a step
(trim page).

## Trim step of the whole slice over the limit at ff, 125 C

Symptom: with no mismatch the offset bench (reltol 1e-3, the amplifier before its local sae buffer)
gave trim_step_mv = 5.12 mV at ff, 125 C, where the trim's block bench gives 3.36 mV.

Cause: the slice reads the same trim 1.4 to 1.6 times larger than the block bench, because the split
reaches dl through the bitline and column mux, and na follows dl through the pass gate.

Fix: none kept. An extra 47 fF hard-wired on each node cut the step by 15 % but raised the read history
to 24.7 mV at ss, -40 C.

## Offset searches spent reads missing their aims

Symptom: at tt with no mismatch the offset bench judged 49 reads where its brackets promised 39; with
mismatch, up to 12 reads a search.

Cause: the ratio of split at sae to applied split was taken again from reads 0.07 mV apart at sae,
while a read's split moves by about 50 uV with the decision before it, so the ratio could be off by a
factor of 2 and a search's first reads landed mV from their aim.

Fix: the ratio is taken only from reads at least 4 mV apart at sae, and each search bisects a
predicted window of 0.1 mV x 2^k half-width, starting at its prediction. Two mismatch samples at tt:
84 and 74 reads became 57 and 48, every figure within 0.25 mV of the earlier run but one range margin
measured at the other end code (below).

## Window bisection cycled when a read's split follows the last decision

Symptom: on the search tests' amplifiers with a 0.1 mV shift after each decision the searches never
ended (20 reads, void); with 0.05 mV they took up to two reads more, as at tt sample 1 (11 reads at
code 16).

Cause: each aim stepped from the last read, whose split carried the opposite shift, and the landing
error exceeded half the last window.

Fix: each aim allows for the shift, learnt per amplifier from its reads.

## Range margin taken at the other end code near a zero offset

Symptom: tt sample 1, amplifier 1: range_margin_mv 36.27 mV in one run and 37.73 mV in the next.

Cause: its untrimmed offset lies within the resolution of zero (+0.038 and -0.060 mV), and the sign of
the code-16 offset picks the end code (31 or 0) whose range is measured.

Fix: none needed: each value is right for its side, and both are far above zero.

## Offset bench run time stays near 9 minutes

Symptom: at reltol 1e-4 a run at tt with no mismatch takes 8.4 to 9.6 minutes (3 in the plan), after
the read cuts above took the run from 81 to 73 clock cycles.

Cause: about 335 accepted time points a cycle, set by the truncation error in the 2 ns after each clock
edge (39 % of the points after the fall, 49 % after the rise; Newton is not the limit: itl4 and maxord
moved nothing), and 29 fixed cycles (test-mode entry, reset and the controller's 23-cycle calibration),
about 3.4 minutes on their own. xtrtol 14 was 18 % faster but moved splits at sae by up to 32 uV, a
tolerance change for the convergence rule to judge. Profile of one run deck with ngspice alone.

Fix: none within the convergence rule; the offset runs are the largest share of CI (ci_time pending).

## Upper trim carries short with one far-plate nfet size

Symptom: on the far-plate trim with every far-plate nfet 0.84 um, the 15/16 carry was 0.81 of the mean
step at tt with no mismatch (1.78 against 2.20 mV; trim block bench).

Cause: each unit lags its node by its R C, and the charge it loses grows with R C^2, so the larger units
of the upper bits lose proportionally more weight with one nfet size.

Fix: each nfet as wide as its unit's capacitance asks (0.84 um plus 0.02 um per d), so every unit has
the same R C: the 15/16 carry is 0.95 of the mean, within the bench's 0.1 mV resolution.

## Far-plate trim: the latch stalls at the cold 1.62 V corners

Symptom: with the far-plate trim and no feet, the trim's block bench at ss, -40 C, 1.62 V showed 7.85 mV
of read history (8.32 mV with the stronger latch-node precharge) and calibration ending on code 15;
4.17 mV at sf, -40 C and 2.09 mV at fs. A 2 mV split had not reached vdd / 2 when sae fell (na 0.83 V,
nb 0.51 V), where the steered pairs took 0.63 ns.

Cause: the far plates keep the trim's whole capacitance on the node while the latch regenerates; at
ss, -40 C both nodes fall to about 0.8 V, where the cross-coupled nfets are near threshold and the
pfets not yet on, and there the full node capacitance stalls the decision. The steered pairs' switches
had cut their units off once the node fell below about 1.0 V. The dout latch holds while q and qb are
both low, so an unresolved fire shows as the last read's data.

Fix: a foot nfet a side, gated by its own node, between the far-plate nfets and vss: a node that falls
below its threshold sheds its units. History at ss, -40 C 1.50 mV, code 16 at -0.75 mV against -4.48
mV without feet, calibration at sf, -40 C on code 16; the offset bench at ss holds code 16 at 0.38 mV
with no mismatch. Still open: the block bench's calibration at ss ends on code 15 (trim_cal_code
pending), and access at ss, -40 C is 3.97 ns against 3.75 ns with the steered pairs (trim page).

## The latch's dead zone at the cold 1.62 V corners

Symptom: with the feet, the trim's block bench at ss, -40 C, 1.62 V still showed 1.50 mV of read
history and its calibration ended on code 15 (os(15) +0.58 mV, os(16) -0.75 mV; CI run of aade5d3),
and the curve at ss paired its steps (next sections).

Cause: at ss, -40 C the nfets' threshold (0.71 V at L 0.5) and the pfets' (0.99 V at L 0.25) add to
1.70 V, more than the supply (`.op` of the kit's models), so both nodes fall to about 0.8 V with the
pfets still off and the 3.0/0.5 um nfet pair alone regenerated, at its gm over about 150 fF. A split
of under 0.75 mV was not resolved within sae, and the dout latch held the last read's data.

Fix: the latch's nfets 6.0/0.5 um (twice the gm, about 12 fF more gate on each node): history 0.17
mV and end code 16 at ss, -40 C; 0.04 mV and code 16 at fs, -40 C (block bench, scratch copies of
the tree). Not kept: the 6.0 um pair without feet (history 2.10 mV, code 15) and 4.0/0.25 um latch
pfets (1.96 mV, code 15). Trim page, the latch's nfets at the cold corners.

## A scratch copy of a run deck ran at the wrong supply

Symptom: a scratch probe of an ss run showed the latch nodes precharged to 1.80 V.

Cause: the deck signoff composes sets the corner's supply in a `.param vdd` after `.endc`; a copy cut
at `.control` lost it and kept only the bench's own `.param vdd=1.8`.

Fix: scratch copies take the corner's supply from the run folder's deck, not from the bench's text.
signoff's own runs were at the right supply.

## The trim's feet drag the far plates below vss (review V1)

Symptom: in the trim's block bench the least voltage of foota, footb and the enabled far plates over a
whole run is -0.58 V at ss, -40 C, 1.62 V and -0.44 V at ff, 125 C, 1.98 V (scratch copies of the
committed bench's run decks with the foot and four far plates saved, ngspice alone), while na itself
goes no lower than -8 mV. The enabled far-plate nfets (gate at vdd) then see 2.20 V and 2.42 V from
gate to source, beyond the 1.8 V devices' rating, and their junctions are forward-biased in every read
that the node loses.

Cause: once a node falls below its foot's threshold the foot and the enabled far plates float, and the
node drags them down through the units by the rest of its fall.

Fix: none yet. One attempt, not kept: an inverter on each node (0.42/0.15 nfet, 0.42/0.25 pfet) gating
a 1.0/0.15 um nfet that ties the foot to its node once the node has fallen. The least foot and far-plate
voltage rose to -0.14 to -0.24 V at ff, 125 C, but stayed at -0.51 to -0.53 V at ss, -40 C, where the
inverter trips too late (same scratch decks with the trim's subcircuit replaced). The far plates must
follow the node once shed, not float; the other way is no feet and a latch that does not stall at the
cold 1.62 V corners. Open, on the review page (V1).

Ways weighed and not run: a foot for each unit between its far plate and its enable nfet keeps the
enable nfets' sources on vss, but the far plate still falls to the junction's clamp, and the tie pfet
on it (gate at vdd while the unit is enabled) then has 2.2 to 2.4 V from gate to drain; a detector of
the node's fall that ties the far plate to the node (the inverter tried above) needs a pfet that
conducts with the node near 0.8 V, which the latch's dead zone (above) forbids at ss, -40 C. The
6.0 um latch pair does not let the feet go (the history without them is 2.10 mV at ss, -40 C). What
is left is a shed by time: each side's foot node tied to vss through an nfet held on until a delayed
copy of the amplifier's tail drive, then tied to its node, so no plate leaves the rails; it needs a
port from the amplifier to the trim and the trim's weights measured against the delay at five
corners.

## The ss curve follows the code searched before it

Symptom: `make curve`'s run at ss, -40 C, 1.62 V on the far-plate trim (no mismatch) reads the two
search orders up to 1.36 mV apart, with steps that pair up (0.00 to 1.96 of the 1.30 mV mean): each
code's offset follows the code searched before it by about half a step. At tt the orders agree within
0.233 mV.

Cause: the trim's block bench at ss shows 1.5 mV of read history from fires the latch
has not resolved within sae; the offset bench at ss with no mismatch calibrates to code 16 at 0.38 mV.
The waveforms of the curve run at ss were not read.

Three offset-bench runs at ss, -40 C on the same cells whose searches read different splits put code
31 at -18.25, -18.40 and -19.46 mV (bench minutes page), as that read history would (not separated).

Fix: the latch's 6.0/0.5 um nfets (the latch's dead zone, above). `make curve` at ss then reads the
two orders within 0.29 mV at 0.25 mV searches and within 0.170 mV with searches to 0.1 mV, with no
pairing left (trim curve page).

## Code 24's search spent two extra reads on the far-plate trim

Symptom: at tt with no mismatch the offset bench's code 24 search took 7 judged reads where its
window allows 5 (`signoff sim signoff/pucram.toml offset --corner tt --samples 0`, schematic).

Cause: its prediction takes one step as a first guess (2.3 mV, the steered pairs' step at tt); the
far-plate trim's step at tt is about 1.9 mV on the slice, so the prediction lay 3.0 mV off, at the
edge of its 3.2 mV window.

Fix: a first guess of 1.9 mV: 5 reads at tt. At ss, -40 C the step is about 1.0 to 1.2 mV and the
prediction is still about 5 mV off (12 reads there).

## Trapezoidal integration moves offsets at ss, -40 C

Symptom: with searches to 0.05 mV, trapezoidal integration agreed with gear within 0.05 mV at tt and
took 28 % fewer time points, but at ss, -40 C codes 8, 15 and 7 moved by 0.11 to 0.19 mV and codes 23
and 7 took 15 and 13 reads (3.0/0.5 um latch pair; convergence page, integration method).

Cause: not separated: the two runs reached those codes by different reads, and at ss a read then
followed the reads before it (the latch's dead zone, above).

Fix: the bench stays on gear; `make convergence` ends with this check, to be run again on the 6.0 um
pair (convergence page).

## The drift run voided a calibration that ngspice had completed

Symptom: `make drift` at sf on the 6.0/0.5 um latch pair stopped sample 1 with "drift_cal: ngspice
failed: Warning: Dynamic gmin stepping failed", although that calibration's log ends with cal_done 1
and held codes 14 17 18 15.

Cause: the drift bench's command voided a run on any ngspice line holding "failed". For one operating
point ngspice tries dynamic gmin stepping, then true gmin stepping; here the second completed it.

Fix: a stepping method's failure voids the run only when no later method completes within the next
lines; any error and any other failure still void it (tests in tests/test_offset_deck.py).
