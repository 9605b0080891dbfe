# Bench minutes

Minutes of each bench in the clean-clone CI run of commit 9f6f846 (`.ci/run` with an empty HOME,
`signoff run -j 6`, six runs at a time on the eight cores): 75 minutes of wall time, 425 CPU-minutes
of user time. A run's minutes are read from its run folder's file times (deck written to last file
written), so they include signoff's own start of the run. Peak memory is from single runs in a
working tree (VmHWM of the ngspice process, read every 2 s), not from CI.

| bench | runs in CI | minutes a run in CI | CPU-minutes in CI | peak memory | cycles | plan's budget a run |
|---|---|---|---|---|---|---|
| offset | 40 (5 corners x 8 samples) | 4.6 to 10.6 (longest at fs and ss) | 248 | 1.00 GB | 50 to 58 | 6 min |
| macro | 5 | 19.8 to 21.9 | 104 | 3.64 GB | | 20 min, 2.8 GB |
| sa (amplifier block bench) | 14 | 2.1 to 2.8 | 33 | 0.67 GB | | 1.3 min |
| trim (block bench) | 4 | 5.8 to 6.4 | 25 | 0.30 GB | | 4 min |
| access (controller as RTL) | 10 | 1.3 to 2.2 | 16 | 2.51 GB | | 2.5 min, about 2 GB |
| leak | 1 | 5.9 | 6 | 3.60 GB | | 4 min |
| snm | 300 | under 0.1 | 4 | | | 0.1 min |
| flow | 1 | 2.9 | 3 | | | 10 min |
| logic | 1 | under 0.1 | 0 | | | 2 min |

The offset runs are 58 % of CI's CPU-minutes. With mismatch they search both end codes (7 judged reads
more than a run without), so they sit at the top of their 50 to 58 cycles. The whole CI is over the
60 minutes it must stay under (pending ci_time): at six runs at a time its 440 CPU-minutes cannot
take less than about 73 minutes.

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

