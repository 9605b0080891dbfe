* pucram_colmux: 4:1 read mux (PMOS, rsel active low) and write mux (NMOS, wsel active high) of one column group
.subckt pucram_colmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 dl dlb wdl wdlb vdd vss
* read side: bitlines sit near vdd during a read, where a PMOS passes best
XMR0 bl0 rsel0 dl vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ moves the split onto dl (about 100 fF with the amplifier) well within the split phase; L 0.25 for standby leakage
XMR1 bl1 rsel1 dl vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMR0
XMR2 bl2 rsel2 dl vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMR0
XMR3 bl3 rsel3 dl vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMR0
XMRB0 blb0 rsel0 dlb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XMR0
XMRB1 blb1 rsel1 dlb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XMR1
XMRB2 blb2 rsel2 dlb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XMR2
XMRB3 blb3 rsel3 dlb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twin of XMR3
* write side: pulls the selected bitline to vss, where an NMOS passes best
XMW0 wdl wsel0 bl0 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with the driver, overpowers the cell pull-up and flips it within 2 ns at ss
XMW1 wdl wsel1 bl1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMW0
XMW2 wdl wsel2 bl2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMW0
XMW3 wdl wsel3 bl3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMW0
XMWB0 wdlb wsel0 blb0 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of XMW0
XMWB1 wdlb wsel1 blb1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of XMW1
XMWB2 wdlb wsel2 blb2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of XMW2
XMWB3 wdlb wsel3 blb3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of XMW3
.ends pucram_colmux
