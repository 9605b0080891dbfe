* pucram_coldec: column selects of the 4:1 mux, shared by the four column groups
* rsel (active low) selects column a1 a0 for reads, wsel (active high) for writes; all off while cal = 1
.subckt pucram_coldec a0 a1 we cal rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 vdd vss

* complements
XMa0n a0b a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, four NAND3 inputs
XMa0p a0b a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 off in standby
XMa1n a1b a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMa0n
XMa1p a1b a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMa0p
XMwen web we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, one NOR input
XMwep web we vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 off in standby

* rd = NOR(we, cal), wr = NOR(web, cal)
XMr1n rd we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
XMr2n rd cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
XMr1p rdm we vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair into four NAND3 gates; L 0.25 off in standby
XMr2p rd cal rdm vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMr1p
XMw1n wr web vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
XMw2n wr cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
XMw1p wrm web vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMr1p
XMw2p wr cal wrm vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMr1p

* read selects: rsel_i = NAND3(column i, rd) buffered by two inverters into 8 mux gates and 40 fF of wire
XMra0 nr0 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up; L 0.25 off in standby
XMrb0 nr0 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up
XMrc0 nr0 rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up
XMrd0 nr0 rd nr0x vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 3 into one inverter
XMre0 nr0x a1b nr0y vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 3
XMrf0 nr0y a0b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 3
XMrg0 r0 nr0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ fans out 3 to the driver
XMrh0 r0 nr0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2 x n; L 0.25 off in standby
XMri0 rsel0 r0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ selects the read column within the first 0.5 ns of the cycle
XMrj0 rsel0 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ deselects the column; L 0.25 off in standby
XMra1 nr1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMrb1 nr1 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMrc1 nr1 rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMrd1 nr1 rd nr1x vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMre1 nr1x a1b nr1y vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMrf1 nr1y a0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMrg1 r1 nr1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as column 0
XMrh1 r1 nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as column 0
XMri1 rsel1 r1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMrj1 rsel1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as column 0
XMra2 nr2 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMrb2 nr2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMrc2 nr2 rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMrd2 nr2 rd nr2x vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMre2 nr2x a1 nr2y vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMrf2 nr2y a0b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMrg2 r2 nr2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as column 0
XMrh2 r2 nr2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as column 0
XMri2 rsel2 r2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMrj2 rsel2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as column 0
XMra3 nr3 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMrb3 nr3 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMrc3 nr3 rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMrd3 nr3 rd nr3x vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMre3 nr3x a1 nr3y vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMrf3 nr3y a0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as column 0
XMrg3 r3 nr3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as column 0
XMrh3 r3 nr3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as column 0
XMri3 rsel3 r3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMrj3 rsel3 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as column 0

* write selects: wsel_i = NAND3(column i, wr) and an inverter into 8 mux gates and 40 fF of wire
XMwa0 nw0 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up; L 0.25 off in standby
XMwb0 nw0 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up
XMwc0 nw0 wr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up
XMwd0 nw0 wr nw0x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3 into the 4 um driver
XMwe0 nw0x a1b nw0y vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3
XMwf0 nw0y a0b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3
XMwg0 wsel0 nw0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ releases the write column at the cycle start
XMwh0 wsel0 nw0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ raises 8 mux gates (2 um each) within 0.4 ns at ss; L 0.25 off in standby
XMwa1 nw1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMwb1 nw1 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMwc1 nw1 wr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMwd1 nw1 wr nw1x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMwe1 nw1x a1b nw1y vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMwf1 nw1y a0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMwg1 wsel1 nw1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMwh1 wsel1 nw1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as column 0
XMwa2 nw2 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMwb2 nw2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMwc2 nw2 wr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMwd2 nw2 wr nw2x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMwe2 nw2x a1 nw2y vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMwf2 nw2y a0b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMwg2 wsel2 nw2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMwh2 wsel2 nw2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as column 0
XMwa3 nw3 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMwb3 nw3 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMwc3 nw3 wr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as column 0
XMwd3 nw3 wr nw3x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMwe3 nw3x a1 nw3y vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMwf3 nw3y a0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMwg3 wsel3 nw3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as column 0
XMwh3 wsel3 nw3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as column 0
.ends pucram_coldec
