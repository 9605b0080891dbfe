* pucram_wdrv: write driver of one column group
* din = 1 pulls wdlb low, din = 0 pulls wdl low, only while wen = 1; otherwise both held high
.subckt pucram_wdrv din wen wdl wdlb vdd vss
* input inverters: small loads on the wen and din wires
XMIWN wen_b wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; drives two NOR inputs
XMIWP wen_b wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n for a balanced edge; L 0.25 for standby leakage
XMIDN din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; drives one NOR input
XMIDP din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 for standby leakage
* set = NOR(wen_b, din_b): high while writing a 1
XMSN1 set wen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; only releases the gate of the pull-down
XMSN2 set din_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMSN1
XMSP1 setm wen_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair charges the 4 um pull-down gate in about 0.1 ns at ss; L 0.25 for standby leakage
XMSP2 set din_b setm vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMSP1
* clr = NOR(wen_b, din): high while writing a 0
XMCN1 clr wen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMSN1
XMCN2 clr din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMSN1
XMCP1 clrm wen_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMSP1
XMCP2 clr din clrm vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMSP1
* output stages: strong pull-down through the NMOS write mux, weak pull-up only holds the line high
XMDBN wdlb set vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with the 2 um mux device, discharges the bitline and flips the cell within 2 ns of WL at ss
XMDBP wdlb set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps wdlb high between writes, no floating line at wsel; L 0.25 for standby leakage
XMDN wdl clr vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of XMDBN
XMDP wdl clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twin of XMDBP
.ends pucram_wdrv
