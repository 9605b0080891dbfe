# pucram_cal: timing constraints of the calibration controller (OpenROAD flow, slow and fast corners)
#
# 100 MHz, the macro's clock. Inputs and outputs are budgeted against the macro's own
# blocks: sa_q comes from the dout latches, which capture each calibration fire and settle
# within the specification's 4.0 ns read access (1.6 ns at the fastest corner); the trim
# codes, cal and cal_done drive the trims and the cycle timing block, which need them
# settled 2.0 ns before the next rising edge. tm_en and tm_code are static in use.

current_design pucram_cal

set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# on-chip variation: 5 %, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# dout latches to sa_q
set_input_delay -clock clk -max 4.0 [get_ports {sa_q[*]}]
set_input_delay -clock clk -min 1.6 [get_ports {sa_q[*]}]
# test-mode pins
set_input_delay -clock clk -max 2.0 [get_ports {tm_en tm_code[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {tm_en tm_code[*]}]

# rst_n is asynchronous: it reaches only the synchroniser's flops, whose release the
# second stage resolves, so it keeps a bound of one period and no removal check
set_max_delay -ignore_clock_latency $period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# trims and cycle timing
set outputs [get_ports {code0[*] code1[*] code2[*] code3[*] cal cal_done}]
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# drivers and loads: an hd buffer drives each input; a code bit loads one trim's
# complement inverter and its switch gates (estimate), cal and cal_done fan out to
# four trims and amplifiers and the cycle timing block (estimate)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 [get_ports {code0[*] code1[*] code2[*] code3[*]}]
set_load 0.060 [get_ports {cal cal_done}]
