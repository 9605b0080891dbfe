* pucram half-cell: one inverter of the 6T bitcell and its access device
.subckt pucram_halfcell q qb bl wl vdd vss
XMup q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least W; L 0.25 off in standby, weak for write
XMdown q qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cell ratio over the access device, read margin
XMaccess q wl bl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least W; weak against the pull-down
.ends pucram_halfcell
