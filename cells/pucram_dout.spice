* pucram_dout: output latch of one column group, also the controller's sa_q
* while dlat = 1: q = 1 sets dout, qb = 1 clears it, both low holds; dlat = 0 holds
.subckt pucram_dout q qb dlat dout vdd vss
* set stack pulls sb low (dout high), clear stack pulls s low
XMS1 sb q sm vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair overpowers the keeper pull-up about 4 to 1; 2.5 fF on q
XMS2 sm dlat vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMS1
XMC1 s qb cm vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of XMS1 on qb
XMC2 cm dlat vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of XMS2
* keeper: cross-coupled inverters, s = not sb
XMKSN s sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; holds s low
XMKSP s sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ raises s after a set; weak against the clear stack; L 0.25 for standby leakage
XMKBN sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; holds sb low
XMKBP sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ raises sb (dout falls) after a clear; weak against the set stack; L 0.25 for standby leakage
* output: dout = not sb, into a flop D pin, 20 fF of wire and the controller's sa_q input
XMON dout sb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 50 fF (flop pin, 40 fF of wire, controller input) to 10 % within 0.15 ns at tt
XMOP dout sb vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the same load to 90 % within 0.15 ns at tt; L 0.25 for standby leakage
.ends pucram_dout
