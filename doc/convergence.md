# Offset bench convergence

The offset bench judges millivolts. Each of its figures is the middle of a bracket of two splits
at sae, one that dl lost and one that it won, so a figure from an unconverged run is no figure.

## The rule

The offset, curve and drift benches run at the loosest ngspice tolerance whose figures all lie
within 0.25 mV (the searches' resolution) of the tightest run's. The tolerances are compared on one
run at reltol 1e-3, 1e-4 and 1e-5 at tt and at ss, with the searches bisecting to 0.05 mV. Device
bypass and the integration method are kept only where the same comparison shows they move nothing
by more than the rule allows (0.05 mV for leaving gear integration).

## The run

`make convergence` (outside CI) types out the offset deck at the three tolerances with searches to
0.05 mV (`benches/gen_offset.py --convergence`), runs signoff's first two mismatch samples at tt and
ss (signoff sim takes no fewer than two), runs the chosen tolerance again without bypass, prints the
table and the choice, and ends with the integration-method check (trapezoidal against gear at the
chosen tolerance, no mismatch, tt and ss at -40 C). It must be run again whenever the amplifier or
the trim changes. A search that does not end within 20 reads prints 999 and voids its run.

## Today's table

Run on the 6.0/0.5 um latch pair and the far-plate trim with feet (the cells of commit 4602a0a),
`signoff sim CONFIG conv_r3 conv_r4 conv_r5 --corner tt,ss --samples 2 -j 5`, schematic. Each
cell is the largest difference from reltol 1e-5 over the sixteen figures of a run (four amplifiers:
raw_offset_mv, cal_offset_mv, trim_step_mv, range_margin_mv), in mV. Minutes are wall minutes with
eight simulations on the eight cores.

| corner, sample | 1e-3 | 1e-4 | held codes at 1e-4 and 1e-5 | minutes (1e-3 / 1e-4 / 1e-5) |
|---|---|---|---|---|
| tt, 1 | 0.57 | 0.06 | same | 7.3 / 14.9 / 31.3 |
| tt, 2 | void (searches did not end) | 0.03 | same | 7.8 / 14.7 / 30.4 |
| ss, 1 | void | 0.08 | same | 8.0 / 17.4 / 29.3 |
| ss, 2 | void | 0.12 | same | 8.0 / 15.6 / 27.8 |

Reltol 1e-4 is the loosest setting within the rule at both corners, and the bench runs at it. At ss
code 24's search did not end within 20 reads at 0.05 mV at any tolerance (its first guess of the
step was about five times the step at ss), so trim_step at ss is not shown converged by this run;
that stands on the pending list as offset_convergence.

Without device bypass at 1e-4 (`conv_r4_nobypass`, same cells): ss samples 1 and 2 and tt sample 1
lie within 0.088, 0.078 and 0.045 mV of the runs with bypass, same held codes. The tt sample 2 run
was stopped and is not recorded. The bench keeps bypass.

Integration method at 1e-4, no mismatch, searches to 0.05 mV (`make convergence`'s last step):

| corner | method | raw_offset_mv | cal_offset_mv | trim_step_mv | range_margin_mv |
|---|---|---|---|---|---|
| tt, 27 C | gear | 0.1510 | 0.1738 | 1.6461 | 24.3994 |
| tt, 27 C | trapezoidal | 0.1458 | 0.1775 | 1.6474 | 24.3089 |
| ss, -40 C | gear | 0.0247 | 0.1353 | 1.1032 | 15.6588 |
| ss, -40 C | trapezoidal | 0.0374 | 0.0996 | 1.1758 | 15.5680 |

The methods agree within 0.091 mV, inside the 0.25 mV rule but not the 0.05 mV asked before the
bench leaves gear, so it stays on gear.

This table was made on the far-plate trim. The offset bench has not been run at three tolerances on
today's series-stack trim and amplifier, so its figures in the CI run of 9f6f846 (offset_calibrated,
trim_step, trim_range, offset_untrimmed) are not shown converged on these cells (pending
offset_convergence).

## The trim's block bench on the series-stack trim

The trim bench (benches/blocks/trim.sp, reltol 1e-4) was run at reltol 1e-3, 1e-4 and 1e-5 on the cells
of commit 9f6f846, from three scratch clones whose deck differed only in its reltol line (`signoff sim
signoff/pucram.toml trim --corner tt,ss --samples 0 -j 2`, schematic, no mismatch, searches to 0.1 mV).
Largest difference from 1e-5 over the offsets at codes 0, 15, 16, 17 and 31, the step, the ranges, the
half step, order, history and held drift, in mV:

| corner | 1e-3 | 1e-4 | cal_code at each |
|---|---|---|---|
| tt, 27 C, 1.8 V | 0.41 (os0) | 0.054 (trim_step 1.882 against 1.936) | 16 |
| ss, -40 C, 1.62 V | 4.87 (os31) | 0.019 (os0, range_down) | 16 |

Reltol 1e-4 is within the rule at tt and ss, so the trim bench's figures at tt and ss count; its ff
and sf runs were not made at three tolerances, and the amplifier's block bench and the curve bench on
this trim have no three-tolerance run. At ss 1e-4 and 1e-5 both read 0.72 mV of read history (1e-3:
0.25 mV), so the history is the circuit's, not the solver's.
