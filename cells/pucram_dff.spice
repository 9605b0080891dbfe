* pucram_dff: rising-edge master-slave input flop; q changes only after clk rises and holds through clk low
.subckt pucram_dff d clk q vdd vss

* local clock phases
XMc1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four gate loads and the next inverter; sets clk to q
XMc1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 x n; L 0.25 off with clk stopped high
XMc2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four gate loads, opens the slave
XMc2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 x n; L 0.25 off with clk stopped low

* master: follows d while clk is low
XMm1n d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input gate, least width: setup set by one small node
XMm1p d ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the high level; L 0.25 off in standby
XMm2n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output inverter's gate through the slave switch
XMm2p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 x n; L 0.25 off in standby
XMm3n m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, least width
XMm3p m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak; L 0.25 off in standby
XMm4n m3 ck m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the master loop while clk is high
XMm4p m3 ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMm4n; L 0.25 off in standby

* slave: passes the master while clk is high, holds while clk is low
XMs1n m2 ck s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ into the 3 um output inverter gate
XMs1p m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the high level; L 0.25 off in standby
XMs2n q s1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output into a decoder or driver and 20 fF of wire
XMs2p q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 x n for a balanced edge; L 0.25 off in standby
XMs3n s3 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, least width
XMs3p s3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak; L 0.25 off in standby
XMs4n s3 ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the slave loop while clk is low
XMs4p s3 ck s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMs4n; L 0.25 off in standby
.ends pucram_dff
