* pucram_saedly: sense-enable delay chain; out = in AND (in delayed), so out rises late and falls with in
* The first four stages copy the row decoder's path from wlen to a word line (same gates, same loads),
* so sae follows the word line across corners; the gate and driver then give the cell time to split the pair.
* A pulse on in shorter than the chain gives no out.
.subckt pucram_saedly in out vdd vss

* replica of the high predecoder: NAND3 with wlen's position, the other inputs tied high
XMr1p1 r1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the decoder's NAND3 pull-up
XMr1p2 r1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off: the junction load of the decoder's other pull-ups
XMr1p3 r1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMr1p2
XMr1n1 r1 in r1a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the decoder's stack of 3
XMr1n2 r1a vdd r1b vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the decoder's stack of 3
XMr1n3 r1b vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the decoder's stack of 3
XMr2p r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the decoder's predecode driver
XMr2n r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the decoder's predecode driver
XMr2l vss r2 vss vss sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ dummy load: four row NAND2 gates (2.5 um each) and the predecode wire

* replica of a row: NAND2 with the predecode input tied high, and the word-line driver
XMr3p1 r3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the decoder's row NAND2
XMr3p2 r3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off: the other pull-up's junction
XMr3n1 r3 r2 r3a vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the decoder's stack of 2
XMr3n2 r3a vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the decoder's stack of 2
XMr4p r4 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the word-line driver
XMr4n r4 r3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the word-line driver
XMr4l vss r4 vss vss sky130_fd_pr__nfet_01v8 w=19.0 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ dummy load: 32 access gates (13.4 um) and about 8 fF of word-line wire

* split time: the replica word line reaches the gate through poly. An inverter pair here gave 92.6 mV at ss,
* -40 C against 63.6 mV at ff, 125 C, and none 45.9 against 13.6 mV (access bench): at ff, hot, the cell
* splits the pair fastest once its word line is up but the inverters are quickest, so a delay that does not
* speed up with the transistors (poly into the gate's input, R C about 45 ps) gives the hot fast corner
* its split at the least cost in access time at the slow cold one
XRd r4 rd sky130_fd_pr__res_generic_po w=0.35 l=70 $ about 9.6 kOhm into the gate's 4.6 fF (estimate); the poly's own 2.5 fF to the substrate (estimate) is not in the kit's model

* gate: NAND2(in, rd), the late input rd nearest the output
XMgp1 g in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up; L 0.25 off in standby
XMgp2 g rd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up
XMgn1 g rd gm vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 2 into the driver's gate
XMgn2 gm in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 2

* driver: four amplifier tails (4 um each), their pass gates, ctrl and 60 fF of wire
XMon out g vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ends the fire within 0.2 ns of clk fall
XMop out g vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fires the four latches together; L 0.25 off in standby
.ends pucram_saedly
