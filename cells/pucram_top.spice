* pucram_top: typed out by cells/gen_top.py; edit that script, not this file
.subckt pucram_top clk rst_n ce we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 cal_done tm_en tm_code0 tm_code1 tm_code2 tm_code3 tm_code4 vdd vss

* input flops
xff_addr0 addr0 clk a0 vdd vss pucram_dff
xff_addr1 addr1 clk a1 vdd vss pucram_dff
xff_addr2 addr2 clk a2 vdd vss pucram_dff
xff_addr3 addr3 clk a3 vdd vss pucram_dff
xff_addr4 addr4 clk a4 vdd vss pucram_dff
xff_addr5 addr5 clk a5 vdd vss pucram_dff
xff_we we clk we_q vdd vss pucram_dff
xff_ce ce clk ce_q vdd vss pucram_dff
xff_din0 din0 clk d0 vdd vss pucram_dff
xff_din1 din1 clk d1 vdd vss pucram_dff
xff_din2 din2 clk d2 vdd vss pucram_dff
xff_din3 din3 clk d3 vdd vss pucram_dff

* decoders
xrowdec a2 a3 a4 a5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss pucram_rowdec
xcoldec a0 a1 we_q cal rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 vdd vss pucram_coldec

* timing
xctrl clk ce_q we_q cal_done cal sae fire pre_b wlen wen dlat calb vdd vss pucram_ctrl
xsaedly fire sae vdd vss pucram_saedly

* array
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss pucram_array

* column groups
xslice0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 wdl0 wdlb0 pre_b sae cal calb code0_0 code0_1 code0_2 code0_3 code0_4 q0 qb0 vdd vss pucram_slice
xwdrv0 d0 wen wdl0 wdlb0 vdd vss pucram_wdrv
xdout0 q0 qb0 dlat dout0 vdd vss pucram_dout
xslice1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 wdl1 wdlb1 pre_b sae cal calb code1_0 code1_1 code1_2 code1_3 code1_4 q1 qb1 vdd vss pucram_slice
xwdrv1 d1 wen wdl1 wdlb1 vdd vss pucram_wdrv
xdout1 q1 qb1 dlat dout1 vdd vss pucram_dout
xslice2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 wdl2 wdlb2 pre_b sae cal calb code2_0 code2_1 code2_2 code2_3 code2_4 q2 qb2 vdd vss pucram_slice
xwdrv2 d2 wen wdl2 wdlb2 vdd vss pucram_wdrv
xdout2 q2 qb2 dlat dout2 vdd vss pucram_dout
xslice3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 wdl3 wdlb3 pre_b sae cal calb code3_0 code3_1 code3_2 code3_3 code3_4 q3 qb3 vdd vss pucram_slice
xwdrv3 d3 wen wdl3 wdlb3 vdd vss pucram_wdrv
xdout3 q3 qb3 dlat dout3 vdd vss pucram_dout

* calibration controller, synthesised to hd cells
xcal clk rst_n dout0 dout1 dout2 dout3 tm_en tm_code0 tm_code1 tm_code2 tm_code3 tm_code4 code0_0 code0_1 code0_2 code0_3 code0_4 code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4 code3_0 code3_1 code3_2 code3_3 code3_4 cal cal_done vdd vss pucram_cal

* estimated wire
cw_clk clk vss 60f $ pin to 12 flops, ctrl and the controller's clock gate, about 300 um
cw_pre_b pre_b vss 100f $ across 16 columns and 4 amplifiers, about 500 um
cw_sae sae vss 60f $ chain to 4 amplifiers and ctrl, about 300 um
cw_fire fire vss 10f $ ctrl to chain, short
cw_dlat dlat vss 40f $ ctrl to 4 dout latches, about 200 um
cw_wlen wlen vss 30f $ ctrl to the row decoder, about 150 um
cw_wen wen vss 40f $ ctrl to 4 write drivers, about 200 um
cw_cal cal vss 50f $ controller to ctrl, coldec, 4 amplifiers and trims
cw_calb calb vss 40f $ ctrl to 4 amplifiers
cw_we_q we_q vss 20f $ flop to ctrl and coldec
cw_ce_q ce_q vss 10f $ flop to ctrl
cw_cal_done cal_done vss 20f $ controller to ctrl and the pin
cw_a0 a0 vss 20f $ flop to decoder, about 100 um
cw_a1 a1 vss 20f $ flop to decoder, about 100 um
cw_a2 a2 vss 20f $ flop to decoder, about 100 um
cw_a3 a3 vss 20f $ flop to decoder, about 100 um
cw_a4 a4 vss 20f $ flop to decoder, about 100 um
cw_a5 a5 vss 20f $ flop to decoder, about 100 um
cw_d0 d0 vss 15f $ flop to its write driver
cw_d1 d1 vss 15f $ flop to its write driver
cw_d2 d2 vss 15f $ flop to its write driver
cw_d3 d3 vss 15f $ flop to its write driver
cw_rsel0 rsel0 vss 40f $ across the 4 column groups, about 200 um
cw_rsel1 rsel1 vss 40f $ across the 4 column groups, about 200 um
cw_rsel2 rsel2 vss 40f $ across the 4 column groups, about 200 um
cw_rsel3 rsel3 vss 40f $ across the 4 column groups, about 200 um
cw_wsel0 wsel0 vss 40f $ across the 4 column groups, about 200 um
cw_wsel1 wsel1 vss 40f $ across the 4 column groups, about 200 um
cw_wsel2 wsel2 vss 40f $ across the 4 column groups, about 200 um
cw_wsel3 wsel3 vss 40f $ across the 4 column groups, about 200 um
cw_wdl0 wdl0 vss 5f $ driver to mux
cw_wdl1 wdl1 vss 5f $ driver to mux
cw_wdl2 wdl2 vss 5f $ driver to mux
cw_wdl3 wdl3 vss 5f $ driver to mux
cw_wdlb0 wdlb0 vss 5f $ driver to mux
cw_wdlb1 wdlb1 vss 5f $ driver to mux
cw_wdlb2 wdlb2 vss 5f $ driver to mux
cw_wdlb3 wdlb3 vss 5f $ driver to mux
cw_q0 q0 vss 5f $ amplifier to its dout latch
cw_q1 q1 vss 5f $ amplifier to its dout latch
cw_q2 q2 vss 5f $ amplifier to its dout latch
cw_q3 q3 vss 5f $ amplifier to its dout latch
cw_qb0 qb0 vss 5f $ amplifier to its dout latch
cw_qb1 qb1 vss 5f $ amplifier to its dout latch
cw_qb2 qb2 vss 5f $ amplifier to its dout latch
cw_qb3 qb3 vss 5f $ amplifier to its dout latch
cw_dout0 dout0 vss 20f $ latch to the controller's sa_q input
cw_dout1 dout1 vss 20f $ latch to the controller's sa_q input
cw_dout2 dout2 vss 20f $ latch to the controller's sa_q input
cw_dout3 dout3 vss 20f $ latch to the controller's sa_q input
cw_code0_0 code0_0 vss 15f $ controller to the trim of group 0
cw_code0_1 code0_1 vss 15f $ controller to the trim of group 0
cw_code0_2 code0_2 vss 15f $ controller to the trim of group 0
cw_code0_3 code0_3 vss 15f $ controller to the trim of group 0
cw_code0_4 code0_4 vss 15f $ controller to the trim of group 0
cw_code1_0 code1_0 vss 15f $ controller to the trim of group 1
cw_code1_1 code1_1 vss 15f $ controller to the trim of group 1
cw_code1_2 code1_2 vss 15f $ controller to the trim of group 1
cw_code1_3 code1_3 vss 15f $ controller to the trim of group 1
cw_code1_4 code1_4 vss 15f $ controller to the trim of group 1
cw_code2_0 code2_0 vss 15f $ controller to the trim of group 2
cw_code2_1 code2_1 vss 15f $ controller to the trim of group 2
cw_code2_2 code2_2 vss 15f $ controller to the trim of group 2
cw_code2_3 code2_3 vss 15f $ controller to the trim of group 2
cw_code2_4 code2_4 vss 15f $ controller to the trim of group 2
cw_code3_0 code3_0 vss 15f $ controller to the trim of group 3
cw_code3_1 code3_1 vss 15f $ controller to the trim of group 3
cw_code3_2 code3_2 vss 15f $ controller to the trim of group 3
cw_code3_3 code3_3 vss 15f $ controller to the trim of group 3
cw_code3_4 code3_4 vss 15f $ controller to the trim of group 3
.ends pucram_top
