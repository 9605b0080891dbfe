# pucram

pucram is a 256-bit single-port synchronous SRAM hard macro in SKY130, organised as 64 words of
4 bits, for industrial and under-hood controller chips. It reads and writes at 100 MHz from
-40 to 125 C on a 1.62 to 1.98 V supply. After reset, a successive-approximation controller
fires each of the four sense amplifiers on equalized inputs and trims its offset with a signed 5-bit
bank of MIM capacitors on the latch nodes, so the sense enable can fire on a small bitline split.
Every circuit is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8 (the array and the top
level are typed out by short scripts beside them), and the controller is SystemVerilog
synthesised to sky130_fd_sc_hd cells. The offset bench runs the controller as its RTL in Icarus
through ngspice's d_cosim, with its outputs driving the blocks through hd buffers. The access
bench runs the same way in test mode with the trims at code 16, since its runs have no mismatch and
its reads fire on splits far above any trimmed offset; the whole-macro bench calibrates from reset
at every corner with the controller as synthesised hd cells.

This is a transistor cut on the schematic. The whole macro writes and reads all 64 words at every
corner and calibrates its amplifiers; the controller passes its reset test and the stock OpenROAD
flow. Power, the trim's energy, the amplifier's ratings at 1.98 V, the drawn slice, the model and
the logic bench are still open and stand in `signoff/pending`.

## Block diagram

```
 addr,we,ce,din --> [pucram_dff x12] --+--> [rowdec] --> wl[15:0] --> [array 16 x 16 bitcells]
                                       +--> [coldec] --> rsel/wsel[3:0]            | bl/blb[15:0]
 clk --> [ctrl] --> pre_b, wlen, wen, dlat, calb                                    v
          |  `--> fire --> [saedly: replica word-line path + poly delay] --> sae [slice x4:
          |                                                                 precharge x4, colmux,
 rst_n, tm --> [pucram_cal: SAR, hd cells] --> code[4][4:0], cal, cal_done    sa, trim]
                 ^ sa_q[3:0] = dout[3:0] <-- [dout latch x4] <-- sa q/qb        [wdrv x4]
```

## Ports

| port | dir | meaning |
|---|---|---|
| clk | in | rising edge starts a cycle; the low half precharges |
| rst_n | in | low resets the controller; its release is synchronised, then calibration runs |
| ce | in | 1 accesses this cycle; ignored until cal_done. Standby is ce = 0 with clk stopped low or high |
| we | in | 1 writes din at addr, 0 reads |
| addr[5:0] | in | addr[5:2] row, addr[1:0] column within each group |
| din[3:0] | in | write data, bit i to column group i |
| dout[3:0] | out | read data, held until the next read |
| cal_done | out | 1 once all four trim codes are held |
| tm_en, tm_code[4:0] | in | test mode: every trim takes tm_code and no calibration runs (tie to 0 in use) |
| vdd, vss | | one supply, 1.62 to 1.98 V |

Inputs are captured by edge-triggered flops at the rising edge.

## Blocks

One file each in `cells/`. Ports are in `.subckt` order. pucram_ctrl has two ports more than in
the first plan: `fire` starts the sense-enable chain, and `calb` drives the amplifiers' short
switches.

| block | ports | job |
|---|---|---|
| pucram_halfcell | q qb bl wl vdd vss | one inverter of the cell and its access device (pull-up 0.42/0.25, pull-down 1.0/0.15, access 0.42/0.15) |
| pucram_bitcell | bl blb wl vdd vss | two half-cells |
| pucram_array | bl[15:0] blb[15:0] wl[15:0] vdd vss | 16 x 16 cells and their wire, typed out by `cells/gen_array.py` |
| pucram_rowdec | a[3:0] wlen wl[15:0] vdd vss | 2:4 predecoders (the high one gated by wlen), NAND2 and a word-line driver a row |
| pucram_coldec | a0 a1 we cal rsel[3:0] wsel[3:0] vdd vss | read selects (active low) and write selects; all off while cal = 1 |
| pucram_precharge | bl blb pre_b vdd | bitline precharge and equalize |
| pucram_colmux | bl[3:0] blb[3:0] rsel[3:0] wsel[3:0] dl dlb wdl wdlb vdd vss | PMOS read mux, NMOS write mux |
| pucram_wdrv | din wen wdl wdlb vdd vss | pulls one write line low while wen = 1 |
| pucram_sa | dl dlb sae pre_b cal calb q qb na nb vdd vss | isolated-bitline latch; a local buffer on sae closes the PMOS pass gates, and the tail fires through two inverters of its own once they are off; dummy pfets on local complements of pre_b and of the pass gates' gate take back the switches' charge. It has no calibration short: in calibration its inputs are equalized by the precharge and float at sae as in a read (cal and calb are not used inside) |
| pucram_trim | na nb code[4:0] cal vdd vss | offset-binary 5-bit trim of series stacks of two equal MIM units wired to na and nb, each loading its node when its far plate is held on vss and carrying no charge when the far plate is tied to the node; four stacks a bit (X and Y on each node, their widths differing by the weight) and a cal-switched set for the half-step bias; no junction floats from one cycle to the next (trim page) |
| pucram_slice | bl[3:0] blb[3:0] rsel[3:0] wsel[3:0] wdl wdlb pre_b sae cal calb code[4:0] q qb vdd vss | one column group |
| pucram_saedly | in out vdd vss | sense-enable chain: a replica of the decoder path from wlen to a word line, a poly delay, and an AND with its input |
| pucram_ctrl | clk ce we cal_done cal sae fire pre_b wlen wen dlat calb vdd vss | cycle timing from a delayed clk; wen starts six inverters later, once the column decoder has settled |
| pucram_dff | d clk q vdd vss | master-slave input flop |
| pucram_dout | q qb dlat dout vdd vss | output latch, which is also the controller's sa_q |
| pucram_cal | clk rst_n sa_q[3:0] tm_en tm_code[4:0] code0..3[4:0] cal cal_done vdd vss | SAR controller, `rtl/pucram_cal.sv` |
| pucram_top | the ports above | the macro, typed out by `cells/gen_top.py` with the estimated wire of each net |

Offset is os = v(dl) - v(dlb) at which sa_q flips, and sa_q = 1 means dl won. Codes are offset
binary (16 is no trim) and raising the code lowers os. With inputs equalized the controller keeps a
trial bit when sa_q = 0.

## Results

Every figure below comes from the schematic (no block is drawn yet), from the clean-clone CI run of
commit 9f6f846 (`.ci/run`, empty HOME; `signoff run -j 6 signoff/pucram.toml`), which ended SIGNOFF
OPEN with exit 0 in 75 minutes. Commits after it change documents, pending reasons, comments in the amplifier's netlist and one test file's shared setup (no device, deck or row). This
round made the trim series stacks of equal MIM units on a lighter latch node, widened the pass gates
with dummies for their charge, gave the sense-enable chain a poly delay, and added the controller's
reset test and flow (trim page, logic page). Everything that failed stands in `signoff/pending`.

Tolerance: the offset bench runs at reltol 1e-4, shown within 0.06 mV of 1e-5 at tt and 0.12 mV at
ss on the previous trim only (convergence page). Its three-tolerance run is not repeated on the
series stacks, so offset_calibrated, trim_step, trim_range and offset_untrimmed below are not shown
converged on today's cells (pending offset_convergence). The trim's block bench is: at tt and ss its
1e-4 figures lie within 0.054 mV of 1e-5 (convergence page, a run after CI); its ff and sf rows, the
amplifier's block bench and the curve are not shown converged.

| row | limit | worst | where | state |
|---|---|---|---|---|
| function_tt: 64 words from reset at tt | at least 64 | 64 words | tt | met |
| write_read_64: 64 words at every corner | at least 64 | 64 words | every corner | met |
| read_access | at most 4.0 ns | 3.58 ns | ss, -40 C | met |
| read_access_3ns (stretch) | at most 3.0 ns | 3.58 ns | ss, -40 C | missed (stretch) |
| read_snm, mean - 3 sigma of 30 | at least 90 mV | 231 mV | sf, 125 C | met |
| offset_calibrated, every amplifier of every sample | at most 3.0 mV | 1.63 mV | ss, sample 5 | met |
| offset_calibrated_1p5 (stretch) | at most 1.5 mV | 1.63 mV, 2 of 160 values over | ss, sample 5 | missed (stretch) |
| offset_untrimmed (reported) | none | 6.86 mV the largest | ff, sample 6 | reported |
| trim_step | at most 4.0 mV | 2.80 mV | ff, sample 5 | met |
| trim_range (margin over the untrimmed offset) | at least 0 | 15.5 mV | fs, sample 6 | met |
| cal_cycles_transistors | at most 48 | 23 cycles | every corner | met |
| standby_leakage, clk low and high, dout 0000 and 1111 | at most 6.0 uA | 0.47 uA | ff, 125 C, 1.98 V | met |
| power_rw, alternating read and write | at most 250 uW | 678 uW | tt | missed, pending |
| logic_reset: no unknown output after reset (RTL) | 0 | 0 | | met |
| flow_slack, flow_violations: stock OpenROAD flow, slow and fast Liberty, 5 % derate (routed layout) | at least 0 ns, 0 | 0.116 ns (hold, fast), 0 | | met |
| logic_bench, cal_cycles_logic, model_access | | | | benches not built, pending |
| write_margin (project), mean - 3 sigma of 30 | at least 0 | 340 mV | fs, 125 C | met |
| sae_split (project), latch split at sae | at least 25 mV | 37.1 mV | ff, 125 C | met |
| sa_transfer (project), na - nb over dl - dlb at sae | at least 0.35 | 0.65 | ss, -40 C | met |
| read_access_3p3 (project) | at most 3.3 ns | 3.58 ns | ss, -40 C | missed, pending |
| break_before_make (project), pass-gate current at tail turn-on | at most 0.25 uA | 0.021 uA | ff, 125 C | met |
| sa_break_margin (project), pass gates off to tail on | at least 30 ps | 36.0 ps | ff, 125 C, 1.98 V | met |
| sa_float (project), latch nodes floating before the tail | at most 300 ps | 147 ps | ss, -40 C | met |
| trim_node, trim_enabled (project), latch node and enabled units at tt | at most 90 fF, 35 fF | 85.1 fF, 34.0 fF | tt | met |
| trim_energy (project), amplifier and trim a read | at most 450 fJ | 542 fJ | tt | missed, pending |
| trim_step_budget (project), largest adjacent step, no mismatch | at most 3.0 mV | 2.23 mV | ff | met |
| trim_range_up, trim_range_down (project), no mismatch | at least 17 mV | 22.2 mV | ss | met |
| trim_carry_ratio (project), carry steps against the mean, no mismatch | at most 0.25 | 0.071 | ss | met |
| trim_cal_code (project), code the search ends on, no mismatch | 16 | 16 | tt, ss and ff | met |
| trim_half_step (project), half-step bias over the mean step | 0.25 to 0.75 | 0.49 to 0.52 | ss to ff | met |
| trim_order and trim_held_drift (project) | at most 0.25 mV | 0.032 mV | ss and sf | met |
| sa_terminal_span (project), widest terminal pair of an amplifier or trim MOSFET | at most 1980 mV | 2094 mV | ff, 125 C, 1.98 V | missed, pending |
| sa_junction_forward, trim_node_low (project) | at most 200 mV, at least -200 mV | 141 mV, -32 mV | ss; ff | met |
| sa_lift_read, sa_lift_cal, sa_start_match (project) | at most 100, 100, 20 mV | 32.1, 13.9, 18.1 mV | ff, 125 C, 1.98 V | met |
| cells_defined, cells_defined_access, cells_defined_leak (project) | at most 0 cells mid-rail | 0 | every run | met |
| access_reads, leak_state (project) | all reads right | 6 and 2 | every run | met |

The planted logic fault (a code register left out of the reset) is caught: signoff's faults check
passed in the same run. Read access is 1.51 ns at the fastest (ff, -40 C). The macro bench also
prints, without a row yet, order_reads_ok and wl_unselected_mv (a full word line in the deselected
cycle after an access, the review's F3, still open with the cycle timing).

## Build and test

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, the sky130A kit under
`PDK_ROOT`, the OpenROAD flow scripts under `FLOW_HOME` with OpenROAD and KLayout, and `signoff`, the sign-off tool that judges every row of the specification. Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

```
make macro      # the main job: builds, then runs the whole-macro bench at tt
make test       # the Python tests (installs pytest, numpy, scipy, matplotlib into build/venv)
```

`make` alone builds the typed-out netlists and decks and synthesises the controller to
`build/pucram_cal.spice`; `make sim-cal` runs the controller's Icarus bench, `make reset-test` its
reset test and `make flow` the controller through the stock OpenROAD flow (about 2 minutes; signoff
runs both as the logic and flow benches). `.ci/run` does all
of it and then `signoff run` on each configuration in `signoff/`, and prints the pending list.
Outside CI, `make power` gives the supply power of each block at tt, `make curve` the trim's
offset at all 32 codes at the five corners in two orders, `make trim` the trim's block bench at
both ends of every corner, `make convergence` the offset bench's three-tolerance run, `make offset`
the offset bench at tt with its search tests, `make drift` the calibrated offset read at the other
supply end with each temperature end, `make review-runs` the two checker runs (a deliberate
test bug each, on a copy of the tree), and `make other-end` the 64-word test at the other
temperature end of every corner.

## Documents

- `doc/design_review.rst`: the reviews of the plan and of the first cut, their failing cases and
  fixes, and which bench or run shows each case, with its state
- `doc/failures.md`: design failures met, with cause and fix
- `doc/bench-minutes.md`: measured minutes of each bench
- `doc/power.md`: supply power by block (`make power`)
- `doc/trim.md`: the trim, its sizes and its block-bench figures
- `doc/convergence.md`: the offset bench's tolerance and the run that chose it (`make convergence`)
- `doc/trim-curve.md`: the trim's 32-code offset curve at five corners (`make curve`, first-cut trim)
- `doc/review-runs.md`: the checker runs with deliberate test bugs (`make review-runs`)
- `doc/other-end.md`: the 64-word test at the other temperature end of every corner (`make other-end`)
- `doc/logic.md`: the controller's reset test and its OpenROAD flow
