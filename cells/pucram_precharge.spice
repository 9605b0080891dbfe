* pucram_precharge: bitline precharge and equalize of one column (pre_b active low)
.subckt pucram_precharge bl blb pre_b vdd
XMPBL bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ restores a full-swing write (bitline and colmux, about 60 fF) to vdd within 2 ns at ss; L 0.25 for standby leakage
XMPBLB blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ twin of XMPBL
XMEQ bl pre_b blb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shares charge between the pair, leaves them equal well under the trimmed offset; L 0.25 as the others
.ends pucram_precharge
