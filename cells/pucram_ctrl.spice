* pucram_ctrl: cycle timing from clk; in calibration no word line, inputs shorted, one fire a cycle
.subckt pucram_ctrl clk ce we cal_done cal sae fire pre_b wlen wen dlat calb vdd vss

* clk delayed past the input flops, so no gated output sees an address or ce still moving
XMc1n c1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; one gate behind
XMc1p c1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 off with clk stopped low
XMc2n c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
XMc2p c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 off in standby
XMc3n c3 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
XMc3p c3 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 off in standby
XMc4n ckd c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ into four gates; the four stages match a flop's clk to q plus one gate
XMc4p ckd c3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 x n; L 0.25 off in standby

* access enable: ce only once calibration is done (cal_done moves at clk fall)
XMacp1 acc_b cal_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up; L 0.25 off in standby
XMacp2 acc_b ce vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first pull-up
XMacn1 acc_b ce acc_b_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, the late input nearest the output
XMacn2 acc_b_1 cal_done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
XMain acc acc_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two NAND3 and one NAND2
XMaip acc acc_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 x n; L 0.25 off in standby
XMwin web we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
XMwip web we vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 off in standby
XMkin calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ calb into this block's two enable gates and 40 fF of wire to the slices (the amplifiers leave it unconnected)
XMkip calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 x n; L 0.25 off in standby

* enables: pre = acc or cal, rd = acc and not we, fire = rd or cal, hold = we or not sae
XMepp1 en_pre acc_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up; L 0.25 off in standby
XMepp2 en_pre calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first pull-up
XMepn1 en_pre calb en_pre_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, the late input nearest the output
XMepn2 en_pre_1 acc_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
XMrdp1 rd_b acc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up; L 0.25 off in standby
XMrdp2 rd_b web vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first pull-up
XMrdn1 rd_b web rd_b_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, the late input nearest the output
XMrdn2 rd_b_1 acc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
XMefp1 en_fire rd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up; L 0.25 off in standby
XMefp2 en_fire calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first pull-up
XMefn1 en_fire calb en_fire_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, the late input nearest the output
XMefn2 en_fire_1 rd_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
XMhdp1 hold web vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up; read word line ends when sae rises; L 0.25 off in standby
XMhdp2 hold sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first pull-up
XMhdn1 hold sae hold_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, the late input nearest the output
XMhdn2 hold_1 web vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2

* pre_b: precharge released for the high half of an access or calibration cycle
XMpnp1 npre en_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NAND2 into the pre_b driver; L 0.25 off in standby
XMpnp2 npre ckd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the first pull-up
XMpnn1 npre ckd npre_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2, the late input nearest the output
XMpnn2 npre_1 en_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2
XMpon pre_b npre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pre_b falls (precharge on) into 16 precharges, 4 amplifiers and 100 fF of wire, about 300 fF
XMpop pre_b npre vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ releases the precharge within 0.2 ns at tt; L 0.25 off with clk stopped high

* fire: starts the sense-enable chain on reads and calibration cycles
XMfnp1 nfire en_fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up; L 0.25 off in standby
XMfnp2 nfire ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first pull-up
XMfnn1 nfire ckd nfire_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, the late input nearest the output
XMfnn2 nfire_1 en_fire vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
XMfon fire nfire vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the chain's first gate and 10 fF of wire
XMfop fire nfire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 x n; L 0.25 off in standby

* wlen: word lines of a read end at sae, of a write at the delayed clk fall
XMlnp1 nwl acc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up; L 0.25 off in standby
XMlnp2 nwl hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first pull-up
XMlnp3 nwl ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first pull-up
XMlnn1 nwl ckd nwl_1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of 3, the late input nearest the output
XMlnn2 nwl_1 hold nwl_2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of 3
XMlnn3 nwl_2 acc vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of 3
XMlon wlen nwl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wlen into four NAND3 of the row decoder and 30 fF of wire
XMlop wlen nwl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 x n; L 0.25 off in standby

* wen: write drivers on for the high half of a write, six inverters after ckd, so that the column
* decoder (an input flop and four loaded gates after clk) has deselected the last cycle's column
* before a driver pulls a bitline (at sf, 125 C, 1.62 V the old column's wsel fell 0.48 ns after wen
* rose and the write landed in both columns); wen still ends with ckd, at the clk fall
XMw1n ckw1 ckd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, as the decoder's gates
XMw1p ckw1 ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 off in standby
XMw2n ckw2 ckw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
XMw2p ckw2 ckw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 off in standby
XMw3n ckw3 ckw2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.35: delay with a small input load, as in the sense-enable chain
XMw3p ckw3 ckw2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMw3n
XMw4n ckw4 ckw3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMw3n
XMw4p ckw4 ckw3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMw3n
XMw5n ckw5 ckw4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMw3n
XMw5p ckw5 ckw4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMw3n
XMw6n ckw ckw5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMw3n
XMw6p ckw ckw5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMw3n
XMenp1 nwe acc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND4 pull-up; L 0.25 off in standby
XMenp2 nwe we vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first pull-up
XMenp3 nwe ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first pull-up; ends wen at the clk fall
XMenp4 nwe ckw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the first pull-up
XMenn0 nwe ckw nwe_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 4, the late input nearest the output
XMenn1 nwe_0 ckd nwe_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 4
XMenn2 nwe_1 we nwe_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 4
XMenn3 nwe_2 acc vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 4
XMeon wen nwe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wen into four write drivers and 40 fF of wire
XMeop wen nwe vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 x n; L 0.25 off in standby

* dlat: the dout latches follow the amplifiers while sae is high
XMdin sae_b sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 3 into the dlat driver
XMdip sae_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 x n; L 0.25 off in standby
XMdon dlat sae_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dlat into eight 2 um latch gates and 40 fF of wire, up by the time q rises
XMdop dlat sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2 x n; L 0.25 off in standby
.ends pucram_ctrl
