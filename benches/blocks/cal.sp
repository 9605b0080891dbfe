pucram cal block: the synthesised controller from reset, sa_q held at 0101, tm_en = 0
* Hand run from this folder. sa_q3..0 = 0101 held: amplifiers 0 and 2 always answer 1 (every trial
* bit cleared, code 0), 1 and 3 always 0 (every trial bit kept, code 31). rst_n is released at a
* clock fall (20 ns); cal_cycles counts the rising edges from the release to the one that sees
* cal_done high (the controller's design: 23). Codes are read 2 ns after cal_done rises and again
* 12 cycles later (the controller's clock is gated off by then).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/pucram_cal.spice
.param vdd=1.8
.param trel=20n

vdd vdd 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd} $ the bench drivers' own supply

* drivers: hd buffers fed by PWL with 100 ps edges
vclk clk_in 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xbclk clk_in 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
vrst rst_in 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
xbrst rst_in 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_2
vlo lo_in 0 0
vhi hi_in 0 {vdd}
xbtm lo_in 0 0 vddb vddb tm_en sky130_fd_sc_hd__buf_2
xbtc0 lo_in 0 0 vddb vddb tm_code0 sky130_fd_sc_hd__buf_2
xbtc1 lo_in 0 0 vddb vddb tm_code1 sky130_fd_sc_hd__buf_2
xbtc2 lo_in 0 0 vddb vddb tm_code2 sky130_fd_sc_hd__buf_2
xbtc3 lo_in 0 0 vddb vddb tm_code3 sky130_fd_sc_hd__buf_2
xbtc4 lo_in 0 0 vddb vddb tm_code4 sky130_fd_sc_hd__buf_2
xbsa0 hi_in 0 0 vddb vddb sa_q0 sky130_fd_sc_hd__buf_2
xbsa1 lo_in 0 0 vddb vddb sa_q1 sky130_fd_sc_hd__buf_2
xbsa2 hi_in 0 0 vddb vddb sa_q2 sky130_fd_sc_hd__buf_2
xbsa3 lo_in 0 0 vddb vddb sa_q3 sky130_fd_sc_hd__buf_2

xcal clk rst_n sa_q0 sa_q1 sa_q2 sa_q3 tm_en tm_code0 tm_code1 tm_code2 tm_code3 tm_code4
+ code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4
+ code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4 cal cal_done vdd vss pucram_cal

* estimated wire as in the macro
ccal cal vss 50f
cdone cal_done vss 20f
cc00 code0_0 vss 15f
cc01 code0_1 vss 15f
cc02 code0_2 vss 15f
cc03 code0_3 vss 15f
cc04 code0_4 vss 15f
cc10 code1_0 vss 15f
cc11 code1_1 vss 15f
cc12 code1_2 vss 15f
cc13 code1_3 vss 15f
cc14 code1_4 vss 15f
cc20 code2_0 vss 15f
cc21 code2_1 vss 15f
cc22 code2_2 vss 15f
cc23 code2_3 vss 15f
cc24 code2_4 vss 15f
cc30 code3_0 vss 15f
cc31 code3_1 vss 15f
cc32 code3_2 vss 15f
cc33 code3_3 vss 15f
cc34 code3_4 vss 15f

.save v(clk) v(rst_n) v(cal) v(cal_done) v(vdd)
+ v(code0_0) v(code0_1) v(code0_2) v(code0_3) v(code0_4) v(code1_0) v(code1_1) v(code1_2) v(code1_3) v(code1_4)
+ v(code2_0) v(code2_1) v(code2_2) v(code2_3) v(code2_4) v(code3_0) v(code3_1) v(code3_2) v(code3_3) v(code3_4)
.tran 20p 400n

.csparam vdd={vdd}
.csparam trel={trel}

.control
set num_threads=1
run
let half = vdd / 2
meas tran t_done when v(cal_done)=half rise=1
meas tran t_cal_rise when v(cal)=half rise=1
meas tran t_cal_fall when v(cal)=half fall=1
let cal_cycles = floor((t_done - trel) / 10n)
let cal_high_cycles = floor((t_cal_fall - t_cal_rise) / 10n + 0.5)
let t_done_ns = t_done * 1e9
print cal_cycles cal_high_cycles t_done_ns
* codes as numbers: a bit is 1 above vdd/2
let code0_v = (v(code0_0) gt half) + 2*(v(code0_1) gt half) + 4*(v(code0_2) gt half) + 8*(v(code0_3) gt half) + 16*(v(code0_4) gt half)
let code1_v = (v(code1_0) gt half) + 2*(v(code1_1) gt half) + 4*(v(code1_2) gt half) + 8*(v(code1_3) gt half) + 16*(v(code1_4) gt half)
let code2_v = (v(code2_0) gt half) + 2*(v(code2_1) gt half) + 4*(v(code2_2) gt half) + 8*(v(code2_3) gt half) + 16*(v(code2_4) gt half)
let code3_v = (v(code3_0) gt half) + 2*(v(code3_1) gt half) + 4*(v(code3_2) gt half) + 8*(v(code3_3) gt half) + 16*(v(code3_4) gt half)
let t_read = t_done + 2n
let t_held = t_done + 122n
meas tran code0 find code0_v at=$&t_read
meas tran code1 find code1_v at=$&t_read
meas tran code2 find code2_v at=$&t_read
meas tran code3 find code3_v at=$&t_read
meas tran code0_held find code0_v at=$&t_held
meas tran code1_held find code1_v at=$&t_held
meas tran code2_held find code2_v at=$&t_held
meas tran code3_held find code3_v at=$&t_held
.endc
.end
