# Design failures

Each failure met while building pucram: symptom, cause, fix. Figures are from the schematic and
name the run that showed them. Older text of each entry is in git.

## Whole-macro operating point at -40 C

Symptom: the access bench at tt, -40 C sat in dynamic gmin stepping for over six minutes.
Cause: the macro's many bistable nodes (flops, latches, amplifiers, the controller) give the solver
several solutions. Fix: the whole-macro benches start with `uic` from the stated cell pattern and let
the circuit's own reset settle the rest; standby current is taken from the transient.

## Whole-macro run time

Symptom: the 440 ns access bench took over 20 minutes at 125 C. Cause: the 50 ps print step capped
the internal step and every device was evaluated at every iteration. Fix: KLU, device bypass and a
0.5 ns largest step (a 30 ns slice went from 49 s to 17 s); the access bench later took 0.1 ns (below).

## Dot measures ran the whole deck twice

Symptom: the macro bench ran past 30 minutes with a second "Doing analysis" in its log. Cause: in
batch mode ngspice runs the analysis again for `.meas` after the control block's `run`. Fix: every
whole-macro measure is a `meas tran` inside the control block.

## Looser transient tolerances break the whole-macro reads

Symptom: chgtol 1e-13 read 1 word of 6 right; 3e-14 left 11 mV of split at sae against 131 mV.
Cause: latch decisions are mV differences on nodes of a few fF. Fix: the whole-macro benches keep
ngspice's default tolerances.

## A 0.5 ns largest step moved the access bench's figures

Symptom: sf, -40 C gave 22 mV of split at sae in one read (154 mV at 0.1 ns). Cause: the split
follows ckd, precharge and word line while sae follows clk through its own chain, so step errors of
0.1 ns move it by tens of mV. Fix: the access bench takes a 0.1 ns largest step; the macro and offset
benches keep 0.5 ns (their figures moved by at most 0.08 mV at 0.2 ns, range margin 1.9 mV at an end).

## Controller output edges lost in the co-simulated offset bench

Symptom: with the controller as RTL through d_cosim, 12 of 40 CI offset runs read other codes on the
trim's pins (12 for 15, 8 for 24), always the same bits. Cause inside d_cosim not found; bits with
identical sources crossed the bridge threshold in one time step. Fix: gear with xtrtol 7; each
tm_code bit reaches its hd buffer through its own RC (2 to 18 kOhm, 0.14 ns apart); the bench reads
the code nets after each change, re-sends twice, and voids a slot whose code never arrived.

## Input flop slower than the delayed clock at ss, cold

Symptom: at ss, -40 C the address flops switched 0.93 to 0.98 ns after clk while ckd rose at 0.61 ns.
Cause: least-size clock inverters, master inverter and slave switch in pucram_dff. Fix: those
doubled; clk to q 0.58 to 0.83 ns there. The deselected-cycle word line below is the part left open.

## A word line rises in a deselected cycle (review F3, G5)

Symptom: wl_unselected_mv 1655 to 2033 mV over the five corners (CI run of d8381d3): in the cycle
after an access with ce = 0 the last row's word line rises with the precharge off. Cause: acc falls
two gates after ce_q, while wlen starts two gates after ckd, and ckd leads the input flops. Fix: not
made; a replica flop costs about 0.4 ns of read access at ss, -40 C (timing_order pending).

## Word lost at sf, 125 C, 1.62 V (review F8)

Symptom: 63 of 64 words; address 2 read 2 for 6. Cause: wen rose 0.67 ns after clk while the column
decoder still held the last cycle's wsel for 0.48 ns more, so the write of address 3 also wrote
column 2. Fix: wen starts six inverters after ckd (0.19 ns after the old wsel falls at sf, 125 C).

## Read access at -40 C rose after the wen change

Symptom: access at ss, -40 C went from 3.50 to 3.67 ns (CI runs of e2ca3fa and d8381d3); 125 C did
not move. Cause: not isolated; the wen chain adds a NAND4 input and an inverter on ckd. Fix: none; a
wen chain fed from its own clk buffer is the next trial.

## Sense enable and the split it fires on (review F9, G6)

Symptom: the first chains fired on 93 mV (ff, 125 C) to 132 mV (ss, -40 C) of latch split; access
3.55 ns at ss, -40 C. Cause: a chain of gates does not follow the cell current; dropping its split
inverters gave 18.3 mV at ff, 125 C and nothing between was found. Fix: the second split inverter at
least size (kept); a replica-bitline sense enable is later work (late_sae pending).

## Sense-amplifier tail on before its pass gates were off (review F2)

Symptom: 3.75 uA through the pass gates at tail turn-on at ff, 125 C (first cut). Cause: one sae net
drove both. Fix: a local sae buffer closes the pass gates and the tail follows through two inverters
of its own (break_before_make, sa_break_margin and sa_float rows).

## Calibration one code off with no mismatch (review F1, G3)

Symptom: at tt with no mismatch calibration held code 15 for a read offset of 0.1 mV at 16. Cause:
the first-cut trim was not the same circuit on na and nb and had floating plates, so the common lift
of na and nb reached the decision. Fix: a trim that loads both nodes alike at every code with no
floating node (today's far plates); the search path 16, 24, 20, 18, 17 ends on 16.

## The offset bench read dout before it settled

Symptom: at ss with no mismatch the reads put code 16 at -10.2 mV while calibration held 16. Cause:
dout was sampled 4.5 ns after the clock rise, but near the flip it changes up to 5.75 ns after. Fix:
the bench samples dout 6.8 ns after the rise (0 of 48 reads misread; cal_offset_mv 0.015 mV).

## Read history on the latch nodes at the slow corner

Symptom: 0.89 mV left on na - nb at the end of the low half at ss, -40 C (history_uv). Cause: a
0.84 um precharge and 0.42 um equalizer on about 150 fF; a difference decays at (1/Rp + 2/Re)/C.
Fix: precharge and equalizer 1.68/0.25 um: 0.08 uV; the nodes lift 10 to 14 mV more as pre_b rises.

## The latch's dead zone at the cold 1.62 V corners

Symptom: 1.50 mV of read history and calibration on code 15 at ss, -40 C (trim block bench); the ss
curve paired its steps. Cause: Vtn 0.71 V + |Vtp| 0.99 V exceed 1.62 V, so both nodes fall to about
0.8 V with the pfets off and the 3.0/0.5 um nfet pair alone regenerates at gm / C. Fix: latch nfets
6.0/0.5 um: history 0.17 mV, code 16 at ss and fs; the curve's orders within 0.17 mV at ss.

## Trim carries follow the switches' threshold mismatch

Symptom: steered-pair trim with signoff's draws: carries from -0.49 to 5.37 mV at tt, 3 of 8 draws
over 4.0 mV at ff. Cause: each unit lagged its node through its switch, so its weight followed the
switch's current (4.4 % wider moved a carry from 2.43 to 4.20 mV). Fix: no switch in the signal
path: far plates switched (carries within 0.75 to 1.43 of the mean step with the same draws).

## Upper trim carries short with one far-plate nfet size

Symptom: 15/16 carry 0.81 of the mean step at tt. Cause: a unit loses weight as R C^2, so the larger
units lose more with one nfet size. Fix: each far-plate nfet as wide as its unit's capacitance asks
(same R C for every unit): 0.95.

## The slice reads the trim larger than the block bench

Symptom: trim_step 5.12 mV at ff, 125 C in the offset bench against 3.36 mV in the trim's block
bench (no mismatch, an earlier trim). Cause: the split reaches na through the bitline, column mux
and pass gate, so the slice's transfer sets the step in the offset bench. Fix: none kept (47 fF more
on each node cut the step 15 % but gave 24.7 mV of history at ss).

## Far-plate trim without feet stalls at the cold 1.62 V corners

Symptom: 7.85 mV of read history at ss, -40 C with a 126 fF node. Cause: the far plates keep the
whole trim on the node while it regenerates in the dead zone above. Fix then: a foot nfet a side
gated by its node; this caused the next entry.

## The trim's feet drag the far plates below vss (review V1, J1)

Symptom: feet and enabled far plates reach -0.58 V at ss, -40 C and -0.44 V at ff, 125 C (trim block
bench), 2.2 to 2.4 V from gate to source on the enabled nfets, in every read their node loses.
Cause: once a node falls below its foot's threshold, the foot and far plates float and follow the
node's fall through the units. Tried and not kept: an inverter tying each foot to its node once it
falls (still -0.51 V at ss, -40 C). Open until a node light enough to regenerate without feet.

## Offset searches

Symptoms and fixes of the search logic (tests/test_offset_search.py holds each case):
- a read's split moves about 50 uV with the decision before it, so ratios are taken only from reads
  at least 4 mV apart at sae, and each aim allows for the shift learnt per amplifier;
- windows of 0.1 mV x 2^k half-width bisected from a prediction (84 and 74 reads became 57 and 48);
- code 24's prediction takes a 1.9 mV first step (5 reads at tt; at ss still about 5 mV off);
- a range margin near a zero untrimmed offset may be taken at either end code (both are right).

## Offset bench tolerance and method

Symptom: at reltol 1e-3 two reads at one applied split landed 1 mV apart once the pair floats, and
searches to 0.05 mV did not end. Cause: the pair's split is held by charge, mV on nodes that swung by
volts, against a 1.8 mV voltage tolerance. Fix: reltol 1e-4 with gear, device bypass kept (within
0.09 mV without it); trapezoidal lay 0.09 mV from gear at ss, over the 0.05 mV its check asks
(convergence page).

## Offset bench run time

Symptom: 7 to 10 minutes a run in CI against the plan's 3 to 6. Cause: about 335 accepted time
points a cycle at reltol 1e-4, set by truncation error in the 2 ns after each clock edge, over about
70 cycles, 29 of them fixed (test mode, reset, calibration). xtrtol 14 was 18 % faster but moved
splits by 32 uV and is not used. Fix so far: reads cut to the figures' needs (bench minutes page).

## Power under alternating read and write

Symptom: p_rw_uw 564 to 716 uW at tt against 250. Cause (power page): the trim's enabled units on the
losing node (0.62 pJ an amplifier a read), full bitline swings, pre_b, twelve flops' clock phases.
Fix: pending; the lighter latch node comes first, then the cycle timing.

## Tool and workflow notes

- `signoff sim --samples 1` is refused: convergence runs take signoff's first two samples.
- Stopping a make target stops its `signoff sim` runs: run long parts as their own commands.
- A scratch copy of a run deck cut at `.control` loses the corner's `.param vdd`: take the supply
  from the run folder's deck.
- The drift bench voided a run on "Dynamic gmin stepping failed" that true gmin stepping completed:
  only a stepping failure with no later completion voids it (tests/test_offset_deck.py).

## Superseded

- First chain of six long inverters (sae 1.77 ns after clk): replaced by the replica decoder chain.
- Plain four-inverter chain ahead of the word line at ss: replaced by the same replica chain.
- First-cut series-stack trim, steps far from binary through junction ladders: replaced by the
  steered pairs, then the far plates.
- An open trim bit left its plate at 0 V: replaced by the far plates' tie to the node.
- Trim nodes reset while precharging moved the offset: replaced by a trim with no floating node.
- Split source held through sae to avoid method dependence: replaced by the cut-off at reltol 1e-4.
- Trim steps at ss of 8 to 22 mV with the break-before-make amplifier: the first-cut trim's memory,
  gone with the steered and far-plate trims.
- Steered-pair searches that could not close at ss: replaced by ratio steps from the last read.
- Trapezoidal against gear at ss moving offsets on the 3.0 um pair: folded into the tolerance entry.
- The ss curve following the code searched before it: fixed by the 6.0/0.5 um latch pair.

## Latch nodes and data lines above vdd at 1.98 V (review ratings)

Symptom: at ff, 125 C, 1.98 V na and dl sat 78 mV over vdd after pre_b rose and dl reached 2.15 V at the
pass gates' turn-off (amplifier bench, scratch runs). Cause: the precharge and equalizer pfets release
their channels onto the nodes as pre_b rises (through their own on-resistance, so it starts at pre_b near
0.4 V), and the pass gates onto dl and na as saep rises; dl is light in calibration. Fix (first cut):
precharge and equalizer 0.84 um on the lighter node, dummy pfets on na, nb, dl, dlb gated by local
complements of pre_b and saep; the nodes still rise over vdd for tens of ps (open): na 26 mV as pre_b
rises (the coupling current through the precharge pfets' rising resistance, before the local pre inverter
switches), na 30 mV and dl 60 mV as saep rises (saepb falls one inverter later than the pass gates release).

## Sense-enable inverter output kicked over vdd

Symptom: saeb rose 157 mV over vdd at ff, 125 C, 1.98 V as saep rose (terminal span 2.14 V on the
inverter's nfet; ratings post script). Cause: saep's fast edge throws XMTD1P's channel charge and overlap
onto saeb as the pfet turns off. Fix: XMTD1P 1.0/0.15 um (same strength, a third of the channel): 78 mV
(amplifier bench). The widest span was then the tail: after pre_b rises the tail floats (XMPT off) about
40 mV over vdd with na and nb, and saet's rise through XMT's 4.0 um overlap lifts it to 125 mV over vdd
(2105 mV across XMNA at ff, 125 C, 1.98 V). Fix: dummies on the tail, a 0.42/0.18 um pfet on pre (XMPT's
channel) and a 1.5/0.15 um nfet on saex (the 3.0 um XMT's drain overlap; saex falls before saet rises):
21 mV over vdd (amplifier bench, ff, 125 C, 1.98 V).

## Read history from dout at the cold 1.62 V corners

Symptom: 1.02 mV of read history at ss, -40 C, 1.62 V in the trim bench (code 16 searched after reads
dlb won against after reads dl won), with order and held drift at 0.04 mV. Cause: not the latch nodes:
two scratch runs (a conditioning read either way, then the same split) agree on every node of the
amplifier and trim to 10 nV before the fire, and na - nb differs by 1 % through the decision. Near zero
split the latch sat with both nodes near 0.7 V (Vtn 0.71 V plus |Vtp| 0.99 V over 1.62 V) and q, qb
under 0.07 V 2.3 ns after sae, so dout's keeper, holding the last read's data, won when dlat closed
(searches read dout at 6.8 ns values of 0.03 to 1.6 V). First fix, withdrawn: latch pfets pfet_01v8_lvt
1.0/0.35 um gave 0.038 mV, but the amplifier is specified on nfet_01v8 and pfet_01v8; with pfet_01v8
1.0/0.25 um the history is 0.89 mV again (trim bench, ss, -40 C, 1.62 V): open. Scratch runs (one
amplifier with its trim, splits near its offset, ss, -40 C, 1.62 V): the decision time grows by a time
constant of about 0.87 ns per e-fold of smaller split (0.20 ns with the low-threshold pfets); near zero
split the loser sits near 0.55 V and the winner near 0.74 V for over 1 ns, both pfets barely on. Not
enough: latch pfets 2.0 and 4.0 um (history 1.09 and 1.08 mV), nfet pair 12/0.5 um (4 % faster, 12 fF
more node), 0.42 um pfet fingers (2 %), 3.0 um output pfets (7 %), nfet pair 6.0/1.0 um (slower). It needs
a change of circuit (or more time before dlat closes), not sizes.

## Energy of a read measured short

Symptom: the trim bench gave 470 fJ a read at tt on the first far-plate cut. Cause: it integrated from 1 ns
to 11 ns of a cycle while the run stood at 9 ns, so the last 2 ns of the precharge were missing (a
scratch run of the whole cycle: 554 fJ against 463 fJ to 9 ns). Fix: one whole cycle, 9 ns to 9 ns.

## Pass-gate and precharge dummies on earlier signals

Symptom: with the pass-gate dummies on saex and no precharge dummies, na and dl sat 65 mV over vdd
after pre_b rose and the latch started 68 mV over vdd at ff, 125 C, 1.98 V (lcm_read 13 mV before).
Cause: without dummies the precharge pfets' release stays on the nodes; saex's dummies take their
charge while the pass gates still conduct, and the pass gates' own release then lands uncompensated.
Kept: saepb and pre inverters with their dummies.

## Energy of a read, third attempt: the tail cut once q or qb rises

Symptom: 551 fJ a read at tt with the standard latch pfets, 562 fJ with the tail dummies (trim bench;
limit 450). Tried: saet from a
three-input NOR of saeb, q and qb (1.68/0.25 um pfets in series, 0.42/0.15 um nfets on q and qb), so the
tail turns off once the decision reaches an output and the loser stops part way: 556 fJ (trim bench, tt,
with the tail dummies below). Cause: q rises only once the loser is under the output inverter's trip,
about 0.5 V at tt, and by the time saet has fallen the loser is at 43 mV (scratch run at tt), so nothing
is saved and the NOR costs its gates; a detector with a higher trip would cut the tail at ss, -40 C,
1.62 V, where both nodes pass 0.7 V together before they part. Not kept. Kept: a 3.0 um tail with XMTD2
0.64/1.26 um: 541 fJ, margin 36 ps at ff, 125 C, 1.98 V. Also with XMSBP 2.0 um and XMSAN 1.0 um: 526 fJ,
but the break-before-make margin fell to 28 ps there (limit 30): not kept. Where the energy goes is the
loser's swing (C_node vdd times its fall) and the winner's dip: 450 fJ needs the node lighter. Open.

## Read and calibration start levels at 1.98 V

Symptom: the latch nodes started a calibration fire 22.7 mV below a read's at ff, 125 C, 1.98 V
(sa_start_match, limit 20; amplifier bench). Cause: the whole difference is set as pre_b rises (the
saep edge adds 7 mV to both): the data-line precharge dummies XMKDA/B (0.75/0.25 um) draw their charge
from dl and, through the open pass gate, na; in a read dl lies on a bitline whose own precharge lifts it,
in calibration dl is light. 0.42/0.18 um dummies: 20.4 mV. Fix: no data-line precharge dummies: 18.1 mV;
the read starts 32 mV over vdd and dl peaks 84 mV over vdd (was 57).

## Inverter outputs kicked over vdd at 1.98 V

Symptom: terminal span 2094 mV at ff, 125 C, 1.98 V (limit 1980), widest on saepb's inverter
(XMSCN), 114 mV over vdd; saet 106, saeb 83, saex 63, pre 47 mV over vdd (amplifier bench). Cause: each local
inverter's input edge is faster than its output's response, and the gate-drain overlap and channel charge
of the turning-off device land on the output before the other device pulls it; at a 1.98 V supply any
rise over vdd exceeds the 1.98 V rating. Open: slower input edges, or dummies as on the latch nodes.

## Read access over 3.3 ns at ss, -40 C

Symptom: 3.73 ns at ss, -40 C, 1.62 V once the pass gates transferred the split (transfer 0.71; access
bench, schematic, no mismatch), against 3.3 ns on the schematic; sae_split 92.6 mV there and 63.6 mV at
ff, 125 C, far over the 30 to 40 mV the chain aims at. Attempts, each one access run at ss, -40 C and
ff, 125 C: (1) the split-time inverter pair of pucram_saedly removed: 3.55 ns, but 13.6 mV at ff, 125 C
(not kept); (2) poly of 9.6 kOhm from the replica word line into the gate in their place, a delay that
does not speed up with the transistors: 3.55 ns, 56.4 mV at ss, -40 C, 34.0 mV at ff, 125 C, least split
over the ten runs (kept); (3) dout's set stacks 3.0 um and driver 7.0/3.0 um: 3.65 ns, q rose later under
the larger stack gate (not kept). Cause of the rest: at ss, -40 C clk to wlen is 1.09 ns (plan 1.0, the
input flop that ckd must trail), sae to tail 0.41 (0.3), tail to q 0.46 (0.35) and q to dout 0.64 (0.45).
Open: the faster input flops of the cycle-timing work, and the amplifier's local buffers.

