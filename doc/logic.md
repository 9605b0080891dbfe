# Calibration controller: reset test and flow

The controller (rtl/pucram_cal.sv) is a SAR search of the four 5-bit trim codes in parallel: a
two-flop reset synchroniser, then 5 bits x (1 settle + 3 majority fires), the codes held, cal_done,
and one sky130_fd_sc_hd__dlclkp_1 that stops its clock once done. In test mode (tm_en = 1) every code
is tm_code and no search runs. Calibration takes 23 cycles (tb/pucram_cal_tb.sv, `make sim-cal`).

Two command benches in signoff/pucram.toml judge it, each with its rows at one corner:

| bench | command | row | figure |
|---|---|---|---|
| logic | scripts/reset_test.sh | logic_reset | reset_unknowns |
| flow | scripts/flow.sh | flow_slack, flow_violations | slack_ns, violations |

The logic bench is only the reset test so far. The self-checking bench around the real-number model,
which is to print failures and cal_cycles for the rows logic_bench and cal_cycles_logic, is not built.

## Reset test (RTL in Icarus)

tb/pucram_cal_reset_tb.sv, with the kit's Verilog models (the clock gate) compiled as `make sim-cal`
does. From the first assertion of rst_n, all 22 output bits are checked every 50 ps for X or Z over
four scenarios on one instance: power-up with every input X (rst_n falls while clk is still X), a
reset in the seventh cycle of a search with clk and sa_q going X with it, test mode with sa_q X
throughout, and everything toggling with rst_n pulsing at random widths and phases. An input is X
wherever the controller does not read it and toggles elsewhere. Three inputs are known by definition
where they are read: tm_en (it selects where the codes come from), tm_code in test mode, and sa_q
during a search. The test does not show that the outputs stay known with an X on tm_en or, in test
mode, on tm_code: they cannot, since the codes are tm_code there.

| figure | value | run |
|---|---|---|
| reset_unknowns | 0 outputs (40,581 checks) | `signoff sim signoff/pucram.toml logic --corner tt` (RTL; 1.3 s) |

The planted fault tests/cases/logic/code3_out_of_reset.patch leaves code3 out of the reset (the reset
loop stops at k < 3). With it applied to a copy of the tree, the same command printed
reset_unknowns = 5 (code3's five bits, X from the first reset) and row logic_reset not met.

## Flow (kit's stock OpenROAD flow)

scripts/flow.sh runs ORFS at $FLOW_HOME, platform sky130hd, with flow/pucram_cal.mk and
flow/pucram_cal.sdc: `make finish` (Yosys with the slang front end, floorplan at 40 % utilisation,
placement, clock tree, routing, OpenRCX extraction, final report) and then `make drc` (the flow's
KLayout deck, from a run-time copy set to one thread). CORNERS = slow fast, with the kit's
sky130_fd_sc_hd__ss_n40C_1v60 and sky130_fd_sc_hd__ff_100C_1v95 Liberty, both loaded in one session
for timing and repair; 100 MHz, 0.1 ns clock uncertainty, a 5 % derate early and late
(set_timing_derate 0.95 / 1.05), HOLD_SLACK_MARGIN 0.1 ns. measure/flow.py reads the reports: the
worse of the final worst setup and hold slack (6_report.json, over both corners), the router's last
DRC count and the antenna-violating nets (5_2_route.json), and the KLayout DRC items (6_drc.lyrdb).
It fails on a missing or garbled report, or if both corners or the derate are not in the final
report's session (tests/test_flow.py, on excerpts in tests/cases/flow).

Figures from the routed layout with extracted parasitics, `signoff sim signoff/pucram.toml flow
--corner tt` (100 s wall, about 1.7 CPU-minutes on one thread):

| figure | value | where |
|---|---|---|
| slack_ns | 0.116 ns | hold, fast corner: tm_en to step[1], after the flow's hold buffers |
| setup slack | 0.475 ns | slow corner: cal_done (falling-edge flop) to its output, 2.0 ns output budget |
| violations | 0 | router DRC 0, antenna nets 0, KLayout DRC items 0 |
| cells | 290 | 43 flops, 1 clock gate, 38 repair buffers; 2,577 um2 of cells on a 73.25 x 73.25 um die |

The flow's KLayout deck, as ORFS ships it for sky130hd, checks the metal and via layers and the grid
(its FEOL group is off); the kit's cells below metal 1 are not checked by it. LVS is not run here
(the flow's `make lvs` fails as installed). These are the flow's own figures: the controller has no
configuration of kind block, so signoff's timing, layout and DRC checks do not judge this layout.
