# Bench minutes

Minutes and memory of one run of each bench, today's benches and cells (schematic). Each figure is from
one run of `signoff sim signoff/pucram.toml BENCH --corner C [--at temp=T] --samples 0 -j 1` in a
working tree (no mismatch unless a sample is named; one ngspice thread), not from CI: wall minutes from
signoff's start to its end, with two to four other simulations on the eight cores, and the peak
resident memory of the ngspice process (VmHWM, read every 2 s). The CI figures are added from the next
clean-clone CI run.

| bench | run | minutes a run | peak memory | cycles | runs in CI | plan's budget a run |
|---|---|---|---|---|---|---|
| macro | tt, 27 C, 1.8 V | 20.2 | 3.64 GB | | 5 | 20 min, 2.8 GB |
| access (controller as RTL) | ss, -40 C, 1.62 V | 1.2 | 2.51 GB | | 10 | 2.5 min, about 2 GB |
| | tt, -40 C, 1.8 V | 2.0 (beside a second access run) | 2.51 GB | | | |
| | tt, 125 C, 1.8 V | 1.6 | 2.51 GB | | | |
| | ss, 125 C, 1.62 V | 1.9 | 2.51 GB | | | |
| | ff, sf and fs at -40 and 125 C (`-j 2`) | 1.9 (six runs in 5.8 minutes, two at a time) | 2.51 GB | | | |
| offset | tt, 27 C, 1.8 V | 3.3 and 5.7 (two runs of the same cycles; the second beside three others' simulations) | 1.00 GB | 50 | 40 | 6 min |
| | ss, -40 C, 1.62 V | 5.6 | 1.00 GB | 51 | | |
| | tt, signoff's mismatch sample 1 (`--samples 2`) | 5.4 | 1.00 GB | 58 | | |
| | tt, signoff's mismatch sample 2 | 5.0 | 1.00 GB | 58 | | |
| leak | ff, 125 C, 1.98 V | 4.4 | 3.60 GB | | 1 | 4 min |
| snm | tt, 27 C, 1.8 V, nominal | under 0.1 (two runs in 2 s) | not read (under the 2 s sampling) | | 300 | 0.1 min |
| sa (amplifier block bench) | tt at -40 C, 125 C, and 125 C with 1.98 V | 1.0 | 0.67 GB | | 12 | 1.3 min |
| trim (block bench) | tt, 27 C, 1.8 V | 3.2 | 0.30 GB | | 4 | 4 min |

The offset runs without mismatch search no code 0 (no amplifier's untrimmed offset is negative); with
mismatch both end codes are searched, 7 judged reads more.

## Runs at a time

CI keeps `signoff run -j 6`: the macro and leak runs stay at 3.6 GB, and six of them (five macro runs
and the leak run) hold 21.6 GB of the machine's 23 if signoff starts them together. A seventh run beside
them would fit only if it were an offset run or smaller (22.6 GB), not an access run (24.1 GB), and
signoff does not choose runs by memory.

Why a whole-macro run holds 3.6 GB: ngspice keeps, for each MOSFET instance, its own copy of the kit
subcircuit's model cards, and the kit's nfet_01v8 subcircuit (libs.tech/combined/continuous) holds 48
binned cards. Measured with ngspice alone in the compatibility mode signoff sets (hsa), on the tt header:
200 instances of a copy of that subcircuit peaked at 175 MB, and 200 instances of the same subcircuit
holding only the one card they use at 28 MB: about 0.74 MB an instance for the 47 unused cards. The
access bench's 2.51 GB against the macro's 3.64 GB is the 2,080 MOSFETs of the synthesised controller
at about 0.54 MB each. Saved vectors are not the cost: the leak run held 3.59 GB 1.6 minutes into its
transient and ended 11 MB higher, and its `.save` list is already only the nets its figures read (dout,
clk, the supply current and the 512 cell nodes of the mid-rail count). Setting `wnflag`, adding nf=1 or
other compatibility modes (spe) did not prune the cards. ngspice prunes a binned subcircuit's unused cards
when it expands an instance whose w and l it can read; here it keeps all 48, which fits its comparing the
instance's w and l as written (0.42, in um under the kit's scale of 1e-6) with the bins' limits in metres
(4.2e-7): the same instances written in metres were pruned (and then fitted no bin). That is ngspice's
and the kit's, not the deck's. The macro and leak benches keep the
synthesised controller (the cal_cycles row judges it on transistors, and the standby current includes
its leakage), so the plan's 2.8 GB a run needs fewer model cards an instance, which the deck does not
set.

Not run here: the curve (`make curve`, 64 searches at five corners), power, drift and convergence runs
(outside CI), and the whole-macro benches at corners other than those above.
