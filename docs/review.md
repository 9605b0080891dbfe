# Review table

Each case of the design review (the cases themselves are in the design review document) with
the bench, row or run of this project that shows it, and its state. "Shown" means the named run
was made and passed; "pending" means the case is on signoff/pending with its reason.

| case | test or run in the project | state |
|---|---|---|
| R1 sampled after equalize | offset bench: dout latches capture every calibration fire and feed sa_q; held codes and cal_offset_mv per amplifier | shown at tt without mismatch (cal_cycles 23, cal_offset_mv 2.27 for each amplifier, run while the bench was written); corners and samples in the results table |
| R2 column selects, sae to ctrl | macro bench at tt: reads go through pucram_coldec's rsel; row function_tt | shown: 64 of 64 words at tt (`signoff sim ... macro --corner tt`) |
| R3 write end against input latches | input flops are pucram_dff (edge-triggered); macro bench pattern changes row and data every cycle (asserted by benches/gen_benches.py) | shown at ff and fs: 64 of 64 words (`signoff sim ... macro --corner ss,ff,sf,fs`); the next row's word line was not probed |
| R4 open-loop SNM | snm bench opens the loop with two pucram_halfcell instances; a pull-down resize run | bench built; resize run not made yet (pending) |
| R5 cells in a defined state | every whole-macro bench starts the array from a stated checkerboard (.ic), writes what it reads and prints cells_mid_rail (rows cells_defined, cells_defined_access, cells_defined_leak); access checks each read (row access_reads) | rows built; a flipped-expectation access run not made yet (pending) |
| L1 calibrate cold, read hot | drift run with test mode | not built yet (pending) |
| L2 standby in every clock state | leak bench prints i_standby_ua for clk low and high with dout 0000 and 1111 | built; see standby_leakage |
| L3 cap corner against MOS corner | crossings make target | not built yet (pending) |
| L4 write margin under mismatch | snm bench write_margin_mv, project row write_margin (30 samples, both temperature ends, every corner) | built; see write_margin |
| L5 samples at every corner | every row with samples lists five corners (the lock) | signoff run reports them |
| B1 latch node size | trim least unit of four series 1 x 1 um MIM units; offset bench trim_step_mv; macro p_rw_uw | see trim_step and power_rw |
| B2 step window against range | half-step bias while cal = 1; offset bench cal_offset_mv | see offset_calibrated |
| B3 controller clock | dlclkp_1 gate in rtl/pucram_cal.sv; macro p_rw_uw | see power_rw |
| B4 CI time | bench minutes in docs/bench-minutes.md | over budget: whole-macro runs take about twice their minutes and the offset bench about four times |
| second review 1: split at sae | access bench sae_split_mv, project row sae_split (>= 25 mV, both temperature ends, every corner) | shown: 61 mV at the least (ff, -40 C), every corner and both ends (`signoff sim ... access`) |
| second review 2: supply drift | drift run over both supply ends with both temperature ends | not built yet (pending) |
