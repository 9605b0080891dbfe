* pucram_trim: signed 5-bit offset trim of a sense amplifier's latch nodes, by series stacks of MIM units
* with switched far plates
* Hand-written. Every weight is a stack of two EQUAL cap_mim_m3_1 units in series: the near unit's bottom
* plate (metal3) on the latch node, its top plate on the stack's middle, the far unit's bottom plate on the
* middle and its top plate (capm, the far plate) on a small inverter whose nfet source is vss and whose pfet
* source is the stack's own latch node. Enable high: the far plate sits on vss and the stack loads its node
* with half a unit. Enable low: the far plate is tied to the node, the stack carries no charge, and only the
* far plate's parasitic (two drains) loads the node.
* Weights: a stack's X and Y differ only in width at the common 2.00 um length, both units alike, so the
* stack pair differs by Ca (2.00 + dw) (wX - 2.00) / 2, linear at every MIM corner: d = 0.215 fF typical
* per 0.10 um (0.183 fF cap low, 0.250 cap high). Every unit is one the kit's generator draws (2.00 um
* and more, on the 0.05 um grid).
* Each bit has four stacks, so each node carries one stack of every bit at every code: on na X (enabled by
* the bit) and Y (by its complement), on nb X (by the complement) and Y (by the bit). Bits 0 to 3 weigh
* 2^k d on both nodes; bit 4 weighs 14 d on na and 18 d on nb, and a cal-switched stack set adds 1 d on na
* in reads, so D = C(na) - C(nb) = d (2 code - 32) in reads (code 16: none) and d (2 code - 33) while
* cal = 1 (half a step towards nb, so the calibration search rounds). No fixed pair.
* The middles: metal between two MIM plates with no junction; with equal units a middle sits at the mean of
* its plates and holds its charge, so it moves no offset. The kit models no resistor there, so a bench sets
* each middle at that mean by .ic (the kit's capacitors give it no DC path).
* No trim node floats from one cycle to the next through a junction: in every precharge each far plate is
* on vss through a conducting nfet or on its node (at vdd) through a conducting pfet.
* Sizes and their runs: the trim's design page.
.subckt pucram_trim na nb code0 code1 code2 code3 code4 cal vdd vss
* code and cal complements (each drives two nfet and two pfet gates)
XMI0N c0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size: holds four small gates (about 4 fF), static in reads
XMI0P c0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25: off in standby with the bit set
XMI1N c1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMI0N
XMI1P c1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMI0P
XMI2N c2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMI0N
XMI2P c2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMI0P
XMI3N c3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMI0N
XMI3P c3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMI0P
XMI4N c4b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMI0N
XMI4P c4b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMI0P
XMICN calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMI0N
XMICP calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMI0P (off while cal = 1)
* bit 0: code0 = 1 loads X0 on na and Y0 on nb; code0 = 0 loads Y0 on na and X0 on nb
XCXA0N mxa0 na sky130_fd_pr__cap_mim_m3_1 w=2.10 l=2.00 $ X0 near unit: Y0's unit plus 0.10 um of width; the stack is d (0.215 fF typical) over Y0's
XCXA0F fxa0 mxa0 sky130_fd_pr__cap_mim_m3_1 w=2.10 l=2.00 $ X0 far unit, equal to the near one (stack 4.84 fF typical)
XNXA0 fxa0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ far plate to vss while enabled, straight to vss; Y's 0.84 um times (w + 0.15) / 2.15 (the stack's capacitance over Y's) on the 0.01 um grid, so every stack has the same R*C
XPXA0 fxa0 code0 na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the far plate to its node while disabled; least width, it carries only the plate's parasitic; L 0.25: off at some codes and in standby
XCYA0N mya0 na sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ Y0 near unit: least unit the kit's generator draws (9.245 fF typical)
XCYA0F fya0 mya0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ Y0 far unit (stack 4.62 fF typical)
XNYA0 fya0 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 1.1 kOhm at ss, -40 C, 1.62 V: R*C 5 ps on the stack against a decision of 0.3 ns and more
XPYA0 fya0 c0b na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCXB0N mxb0 nb sky130_fd_pr__cap_mim_m3_1 w=2.10 l=2.00 $ as XCXA0N, 2.10 um wide
XCXB0F fxb0 mxb0 sky130_fd_pr__cap_mim_m3_1 w=2.10 l=2.00 $ as XCXA0N, 2.10 um wide
XNXB0 fxb0 c0b vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ as XNXA0: Y's 0.84 um times (w + 0.15) / 2.15 for 1 d, so its R*C is Y's
XPXB0 fxb0 c0b nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYB0N myb0 nb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XCYB0F fyb0 myb0 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XNYB0 fyb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYB0 fyb0 code0 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
* bit 1
XCXA1N mxa1 na sky130_fd_pr__cap_mim_m3_1 w=2.20 l=2.00 $ as XCXA0N, 2.20 um wide
XCXA1F fxa1 mxa1 sky130_fd_pr__cap_mim_m3_1 w=2.20 l=2.00 $ as XCXA0N, 2.20 um wide
XNXA1 fxa1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.92 l=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 $ as XNXA0: Y's 0.84 um times (w + 0.15) / 2.15 for 2 d, so its R*C is Y's
XPXA1 fxa1 code1 na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYA1N mya1 na sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XCYA1F fya1 mya1 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XNYA1 fya1 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYA1 fya1 c1b na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCXB1N mxb1 nb sky130_fd_pr__cap_mim_m3_1 w=2.20 l=2.00 $ as XCXA0N, 2.20 um wide
XCXB1F fxb1 mxb1 sky130_fd_pr__cap_mim_m3_1 w=2.20 l=2.00 $ as XCXA0N, 2.20 um wide
XNXB1 fxb1 c1b vss vss sky130_fd_pr__nfet_01v8 w=0.92 l=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 $ as XNXA0: Y's 0.84 um times (w + 0.15) / 2.15 for 2 d, so its R*C is Y's
XPXB1 fxb1 c1b nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYB1N myb1 nb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XCYB1F fyb1 myb1 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XNYB1 fyb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYB1 fyb1 code1 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
* bit 2
XCXA2N mxa2 na sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.00 $ as XCXA0N, 2.40 um wide
XCXA2F fxa2 mxa2 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.00 $ as XCXA0N, 2.40 um wide
XNXA2 fxa2 code2 vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ as XNXA0: Y's 0.84 um times (w + 0.15) / 2.15 for 4 d, so its R*C is Y's
XPXA2 fxa2 code2 na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYA2N mya2 na sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XCYA2F fya2 mya2 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XNYA2 fya2 c2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYA2 fya2 c2b na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCXB2N mxb2 nb sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.00 $ as XCXA0N, 2.40 um wide
XCXB2F fxb2 mxb2 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.00 $ as XCXA0N, 2.40 um wide
XNXB2 fxb2 c2b vss vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ as XNXA0: Y's 0.84 um times (w + 0.15) / 2.15 for 4 d, so its R*C is Y's
XPXB2 fxb2 c2b nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYB2N myb2 nb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XCYB2F fyb2 myb2 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XNYB2 fyb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYB2 fyb2 code2 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
* bit 3
XCXA3N mxa3 na sky130_fd_pr__cap_mim_m3_1 w=2.80 l=2.00 $ as XCXA0N, 2.80 um wide
XCXA3F fxa3 mxa3 sky130_fd_pr__cap_mim_m3_1 w=2.80 l=2.00 $ as XCXA0N, 2.80 um wide
XNXA3 fxa3 code3 vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ as XNXA0: Y's 0.84 um times (w + 0.15) / 2.15 for 8 d, so its R*C is Y's
XPXA3 fxa3 code3 na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYA3N mya3 na sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XCYA3F fya3 mya3 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XNYA3 fya3 c3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYA3 fya3 c3b na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCXB3N mxb3 nb sky130_fd_pr__cap_mim_m3_1 w=2.80 l=2.00 $ as XCXA0N, 2.80 um wide
XCXB3F fxb3 mxb3 sky130_fd_pr__cap_mim_m3_1 w=2.80 l=2.00 $ as XCXA0N, 2.80 um wide
XNXB3 fxb3 c3b vss vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ as XNXA0: Y's 0.84 um times (w + 0.15) / 2.15 for 8 d, so its R*C is Y's
XPXB3 fxb3 c3b nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYB3N myb3 nb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XCYB3F fyb3 myb3 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XNYB3 fyb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYB3 fyb3 code3 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
* bit 4
XCXA4N mxa4 na sky130_fd_pr__cap_mim_m3_1 w=3.40 l=2.00 $ X4 on na: 1.40 um over Y4, 14 d
XCXA4F fxa4 mxa4 sky130_fd_pr__cap_mim_m3_1 w=3.40 l=2.00 $ as XCXA0N, 3.40 um wide
XNXA4 fxa4 code4 vss vss sky130_fd_pr__nfet_01v8 w=1.39 l=0.15 ad=0.4031 as=0.4031 pd=3.36 ps=3.36 $ as XNXA0: Y's 0.84 um times (w + 0.15) / 2.15 for 14 d, so its R*C is Y's
XPXA4 fxa4 code4 na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYA4N mya4 na sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XCYA4F fya4 mya4 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XNYA4 fya4 c4b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYA4 fya4 c4b na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCXB4N mxb4 nb sky130_fd_pr__cap_mim_m3_1 w=3.80 l=2.00 $ X4 on nb: 1.80 um over Y4, 18 d (bit 4 as 14 d and 18 d: with XHA's 1 d in reads, D = d (2 code - 32))
XCXB4F fxb4 mxb4 sky130_fd_pr__cap_mim_m3_1 w=3.80 l=2.00 $ as XCXA0N, 3.80 um wide
XNXB4 fxb4 c4b vss vss sky130_fd_pr__nfet_01v8 w=1.54 l=0.15 ad=0.4466 as=0.4466 pd=3.66 ps=3.66 $ as XNXA0: Y's 0.84 um times (w + 0.15) / 2.15 for 18 d, so its R*C is Y's
XPXB4 fxb4 c4b nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYB4N myb4 nb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XCYB4F fyb4 myb4 sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XNYB4 fyb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYB4 fyb4 code4 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
* half-step set (cal)
XCXHAN mxha na sky130_fd_pr__cap_mim_m3_1 w=2.10 l=2.00 $ half step: XHA loads na in reads (cal = 0), 1 d over the Y stacks; YHA in its place while cal = 1
XCXHAF fxha mxha sky130_fd_pr__cap_mim_m3_1 w=2.10 l=2.00 $ as XCXA0N, 2.10 um wide
XNXHA fxha calb vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ as XNXA0: Y's 0.84 um times (w + 0.15) / 2.15 for 1 d, so its R*C is Y's
XPXHA fxha calb na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYHAN myha na sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XCYHAF fyha myha sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XNYHA fyha cal vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYHA fyha cal na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYHBN myhb nb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ nb carries one Y stack of the set in reads (YHB) and in calibration (ZHB), so the set moves only na
XCYHBF fyhb myhb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XNYHB fyhb calb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYHB fyhb calb nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCZHBN mzhb nb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XCZHBF fzhb mzhb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ as XCYA0N
XNZHB fzhb cal vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPZHB fzhb cal nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
.ends pucram_trim
