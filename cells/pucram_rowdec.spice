* pucram_rowdec: row decoder of the 16 word lines
* a0..a3 select row r = a0 + 2 a1 + 4 a2 + 8 a3 (top ties addr2..addr5 to a0..a3).
* Static 2:4 predecoders: a0/a1 -> pl0..pl3 (NAND2 + inverter); a2/a3 gated with wlen -> ph0..ph3
* (NAND3 + inverter), so no word line can rise unless wlen is high. Each row: NAND2 (pl, ph) and an
* inverter driving its word line (16 access-device pairs and the word-line wire of the array).
* Every pfet can be off in some standby state (wlen low, any address): all pfets L = 0.25.
* Critical path: wlen -> NAND3 -> inverter -> row NAND2 -> word-line inverter.
.subckt pucram_rowdec a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* address complements
XMpa0 a0b a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 2 predecode gates; L 0.25 off in standby
XMna0 a0b a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least W, light load
XMpa1 a1b a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 2 predecode gates; L 0.25 off in standby
XMna1 a1b a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least W, light load
XMpa2 a2b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 2 predecode gates; L 0.25 off in standby
XMna2 a2b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least W, light load
XMpa3 a3b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 2 predecode gates; L 0.25 off in standby
XMna3 a3b a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least W, light load

* low predecoder: plN high when (a1 a0) = N; NAND2 then inverter
XMpl0a npl0 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up, drives one inverter; L 0.25 off in standby
XMpl0b npl0 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up, drives one inverter; L 0.25 off in standby
XMnl0a npl0 a0b nl0 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 2, twice the inverter's nfet
XMnl0b nl0 a1b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 2, twice the inverter's nfet
XMpl0 pl0 npl0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 4 row NAND2 and the predecode wire; L 0.25 off in standby
XMnl0 pl0 npl0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 4 row NAND2 and the predecode wire
XMpl1a npl1 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up, drives one inverter; L 0.25 off in standby
XMpl1b npl1 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up, drives one inverter; L 0.25 off in standby
XMnl1a npl1 a0 nl1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 2, twice the inverter's nfet
XMnl1b nl1 a1b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 2, twice the inverter's nfet
XMpl1 pl1 npl1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 4 row NAND2 and the predecode wire; L 0.25 off in standby
XMnl1 pl1 npl1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 4 row NAND2 and the predecode wire
XMpl2a npl2 a0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up, drives one inverter; L 0.25 off in standby
XMpl2b npl2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up, drives one inverter; L 0.25 off in standby
XMnl2a npl2 a0b nl2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 2, twice the inverter's nfet
XMnl2b nl2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 2, twice the inverter's nfet
XMpl2 pl2 npl2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 4 row NAND2 and the predecode wire; L 0.25 off in standby
XMnl2 pl2 npl2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 4 row NAND2 and the predecode wire
XMpl3a npl3 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up, drives one inverter; L 0.25 off in standby
XMpl3b npl3 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 pull-up, drives one inverter; L 0.25 off in standby
XMnl3a npl3 a0 nl3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 2, twice the inverter's nfet
XMnl3b nl3 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 2, twice the inverter's nfet
XMpl3 pl3 npl3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 4 row NAND2 and the predecode wire; L 0.25 off in standby
XMnl3 pl3 npl3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 4 row NAND2 and the predecode wire

* high predecoder gated by wlen: phN high when (a3 a2) = N and wlen; NAND3 (wlen nearest the output) then inverter
XMph0w nph0 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up, ends the word line; on in standby
XMph0a nph0 a2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up; L 0.25 off in standby
XMph0b nph0 a3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up; L 0.25 off in standby
XMnh0w nph0 wlen nh0a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3 on the critical edge, wlen last to arrive, nearest the output
XMnh0a nh0a a2b nh0b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3 on the critical edge
XMnh0b nh0b a3b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3 on the critical edge
XMph0 ph0 nph0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ critical rise into 4 row NAND2 and the predecode wire; L 0.25 off in standby
XMnh0 ph0 nph0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds ph low, falls with wlen
XMph1w nph1 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up, ends the word line; on in standby
XMph1a nph1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up; L 0.25 off in standby
XMph1b nph1 a3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up; L 0.25 off in standby
XMnh1w nph1 wlen nh1a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3 on the critical edge, wlen last to arrive, nearest the output
XMnh1a nh1a a2 nh1b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3 on the critical edge
XMnh1b nh1b a3b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3 on the critical edge
XMph1 ph1 nph1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ critical rise into 4 row NAND2 and the predecode wire; L 0.25 off in standby
XMnh1 ph1 nph1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds ph low, falls with wlen
XMph2w nph2 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up, ends the word line; on in standby
XMph2a nph2 a2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up; L 0.25 off in standby
XMph2b nph2 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up; L 0.25 off in standby
XMnh2w nph2 wlen nh2a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3 on the critical edge, wlen last to arrive, nearest the output
XMnh2a nh2a a2b nh2b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3 on the critical edge
XMnh2b nh2b a3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3 on the critical edge
XMph2 ph2 nph2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ critical rise into 4 row NAND2 and the predecode wire; L 0.25 off in standby
XMnh2 ph2 nph2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds ph low, falls with wlen
XMph3w nph3 wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up, ends the word line; on in standby
XMph3a nph3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up; L 0.25 off in standby
XMph3b nph3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3 pull-up; L 0.25 off in standby
XMnh3w nph3 wlen nh3a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3 on the critical edge, wlen last to arrive, nearest the output
XMnh3a nh3a a2 nh3b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3 on the critical edge
XMnh3b nh3b a3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 3 on the critical edge
XMph3 ph3 nph3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ critical rise into 4 row NAND2 and the predecode wire; L 0.25 off in standby
XMnh3 ph3 nph3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds ph low, falls with wlen
* rows: wlb low when pl(r mod 4) and ph(r div 4); ph, the late input, nearest the output
XMr0pa wlb0 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr0pb wlb0 pl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr0na wlb0 ph0 nr0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr0nb nr0 pl0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw0p wl0 wlb0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw0n wl0 wlb0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr1pa wlb1 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr1pb wlb1 pl1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr1na wlb1 ph0 nr1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr1nb nr1 pl1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw1p wl1 wlb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw1n wl1 wlb1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr2pa wlb2 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr2pb wlb2 pl2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr2na wlb2 ph0 nr2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr2nb nr2 pl2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw2p wl2 wlb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw2n wl2 wlb2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr3pa wlb3 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr3pb wlb3 pl3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr3na wlb3 ph0 nr3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr3nb nr3 pl3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw3p wl3 wlb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw3n wl3 wlb3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr4pa wlb4 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr4pb wlb4 pl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr4na wlb4 ph1 nr4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr4nb nr4 pl0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw4p wl4 wlb4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw4n wl4 wlb4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr5pa wlb5 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr5pb wlb5 pl1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr5na wlb5 ph1 nr5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr5nb nr5 pl1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw5p wl5 wlb5 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw5n wl5 wlb5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr6pa wlb6 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr6pb wlb6 pl2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr6na wlb6 ph1 nr6 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr6nb nr6 pl2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw6p wl6 wlb6 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw6n wl6 wlb6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr7pa wlb7 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr7pb wlb7 pl3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr7na wlb7 ph1 nr7 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr7nb nr7 pl3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw7p wl7 wlb7 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw7n wl7 wlb7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr8pa wlb8 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr8pb wlb8 pl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr8na wlb8 ph2 nr8 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr8nb nr8 pl0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw8p wl8 wlb8 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw8n wl8 wlb8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr9pa wlb9 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr9pb wlb9 pl1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr9na wlb9 ph2 nr9 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr9nb nr9 pl1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw9p wl9 wlb9 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw9n wl9 wlb9 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr10pa wlb10 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr10pb wlb10 pl2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr10na wlb10 ph2 nr10 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr10nb nr10 pl2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw10p wl10 wlb10 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw10n wl10 wlb10 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr11pa wlb11 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr11pb wlb11 pl3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr11na wlb11 ph2 nr11 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr11nb nr11 pl3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw11p wl11 wlb11 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw11n wl11 wlb11 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr12pa wlb12 ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr12pb wlb12 pl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr12na wlb12 ph3 nr12 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr12nb nr12 pl0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw12p wl12 wlb12 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw12n wl12 wlb12 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr13pa wlb13 ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr13pb wlb13 pl1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr13na wlb13 ph3 nr13 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr13nb nr13 pl1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw13p wl13 wlb13 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw13n wl13 wlb13 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr14pa wlb14 ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr14pb wlb14 pl2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr14na wlb14 ph3 nr14 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr14nb nr14 pl2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw14p wl14 wlb14 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw14n wl14 wlb14 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
XMr15pa wlb15 ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, ends the word line; L 0.25 off in standby
XMr15pb wlb15 pl3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMr15na wlb15 ph3 nr15 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMr15nb nr15 pl3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stack of 2 on the critical edge into the driver's gate
XMw15p wl15 wlb15 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ word-line rise into 32 access gates and the wire; L 0.25 off in standby
XMw15n wl15 wlb15 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word-line fall, holds the row off
.ends pucram_rowdec
