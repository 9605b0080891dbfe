* pucram_trim: signed 5-bit offset trim of a sense amplifier's latch nodes, by MIM units with switched far plates
* Hand-written. Every unit's bottom plate (metal3, the near plate) is wired straight to its latch node, with
* no switch in series with the signal. Its top plate (capm, the far plate) is the output of a small inverter
* whose nfet source is vss and whose pfet source is the unit's own latch node: with the inverter's input (the
* enable) high the far plate sits on vss and the unit loads the node fully; with it low the far plate is tied
* to the node, the unit carries no charge, and only the far plate's parasitic loads the node. The top plate is
* the switched one because the bottom plate shields it from the substrate; the bottom plate's own parasitic to
* the substrate then sits on the node at every code, alike on na and nb (trim page).
* Each bit has four units, so each node carries one unit of every bit at every code: on na X (enabled by the
* bit) and Y (by its complement), on nb X (by the complement) and Y (by the bit). D = C(na) - C(nb) =
* +/- (X - Y) per bit, d (2 code - 32) in reads (16: none), d (2 code - 33) while cal = 1 (half a step
* towards nb, so the calibration search rounds). Each unit's nfet is as wide as its capacitance asks, so every
* unit lags its node alike (same R*C) and the weights keep their binary ratios; every pfet has one size.
* Weights: X is 2.00 um long and 0.05 * 2^k um wider than Y (2.00 x 2.00), so the bits keep their binary
* ratios at every cap corner (d = Ca * 0.05 um * (2.00 um + dw)). The half-step and fixed pairs are
* equal-perimeter pairs (area difference with no dw term), 0.49 d and 1.49 d.
* An enabled unit's nfet reaches vss through its side's foot, an nfet gated by the node itself (below).
* No trim node floats from one cycle to the next: in every precharge each far plate is on vss (through its
* nfet and its foot) or on its node (at vdd) through a conducting device. Sizes and their runs: the trim's design page.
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
XCXA0 fxa0 na sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.00 $ X0: Y0 plus 0.05 um of width at the common 2.00 um length, weight d (0.215 fF typical)
XNXA0 fxa0 code0 foota vss sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.30 ps=2.30 $ far plate to vss while enabled; Y's 0.84 um plus 0.02 um per d, so every unit has the same R*C (trim page)
XPXA0 fxa0 code0 na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the far plate to its node while disabled; least width, it carries only the plate's parasitic; L 0.25: off at some codes and in standby
XCYA0 fya0 na sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ Y0: least unit the kit's generator draws (9.2 fF typical)
XNYA0 fya0 c0b foota vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ far plate to vss while enabled: 1.1 kOhm at ss, -40 C, 1.62 V, R*C 10 ps against a decision of 0.5 ns and more there (block bench waveforms); 0.42 um: 2.7 kOhm
XPYA0 fya0 c0b na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCXB0 fxb0 nb sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.00 $ twin of XCXA0
XNXB0 fxb0 c0b footb vss sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.30 ps=2.30 $ as XNXA0: 0.84 + 0.02 um for X0's 1 d
XPXB0 fxb0 c0b nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYB0 fyb0 nb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ twin of XCYA0
XNYB0 fyb0 code0 footb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYB0 fyb0 code0 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
* bit 1
XCXA1 fxa1 na sky130_fd_pr__cap_mim_m3_1 w=2.10 l=2.00 $ X1: Y1 plus 0.10 um, weight 2 d
XNXA1 fxa1 code1 foota vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ as XNXA0: 0.84 + 0.04 um for X1's 2 d
XPXA1 fxa1 code1 na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYA1 fya1 na sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ Y1: as Y0
XNYA1 fya1 c1b foota vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYA1 fya1 c1b na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCXB1 fxb1 nb sky130_fd_pr__cap_mim_m3_1 w=2.10 l=2.00 $ twin of XCXA1
XNXB1 fxb1 c1b footb vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ as XNXA0: 0.84 + 0.04 um for X1's 2 d
XPXB1 fxb1 c1b nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYB1 fyb1 nb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ twin of XCYA1
XNYB1 fyb1 code1 footb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYB1 fyb1 code1 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
* bit 2
XCXA2 fxa2 na sky130_fd_pr__cap_mim_m3_1 w=2.20 l=2.00 $ X2: Y2 plus 0.20 um, weight 4 d
XNXA2 fxa2 code2 foota vss sky130_fd_pr__nfet_01v8 w=0.92 l=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 $ as XNXA0: 0.84 + 0.08 um for X2's 4 d
XPXA2 fxa2 code2 na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYA2 fya2 na sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ Y2: as Y0
XNYA2 fya2 c2b foota vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYA2 fya2 c2b na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCXB2 fxb2 nb sky130_fd_pr__cap_mim_m3_1 w=2.20 l=2.00 $ twin of XCXA2
XNXB2 fxb2 c2b footb vss sky130_fd_pr__nfet_01v8 w=0.92 l=0.15 ad=0.2668 as=0.2668 pd=2.42 ps=2.42 $ as XNXA0: 0.84 + 0.08 um for X2's 4 d
XPXB2 fxb2 c2b nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYB2 fyb2 nb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ twin of XCYA2
XNYB2 fyb2 code2 footb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYB2 fyb2 code2 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
* bit 3
XCXA3 fxa3 na sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.00 $ X3: Y3 plus 0.40 um, weight 8 d
XNXA3 fxa3 code3 foota vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ as XNXA0: 0.84 + 0.16 um for X3's 8 d
XPXA3 fxa3 code3 na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYA3 fya3 na sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ Y3: as Y0
XNYA3 fya3 c3b foota vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYA3 fya3 c3b na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCXB3 fxb3 nb sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.00 $ twin of XCXA3
XNXB3 fxb3 c3b footb vss sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ as XNXA0: 0.84 + 0.16 um for X3's 8 d
XPXB3 fxb3 c3b nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYB3 fyb3 nb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ twin of XCYA3
XNYB3 fyb3 code3 footb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYB3 fyb3 code3 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
* bit 4
XCXA4 fxa4 na sky130_fd_pr__cap_mim_m3_1 w=2.80 l=2.00 $ X4: Y4 plus 0.80 um, weight 16 d
XNXA4 fxa4 code4 foota vss sky130_fd_pr__nfet_01v8 w=1.16 l=0.15 ad=0.3364 as=0.3364 pd=2.90 ps=2.90 $ as XNXA0: 0.84 + 0.32 um for X4's 16 d
XPXA4 fxa4 code4 na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYA4 fya4 na sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ Y4: as Y0
XNYA4 fya4 c4b foota vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYA4 fya4 c4b na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCXB4 fxb4 nb sky130_fd_pr__cap_mim_m3_1 w=2.80 l=2.00 $ twin of XCXA4
XNXB4 fxb4 c4b footb vss sky130_fd_pr__nfet_01v8 w=1.16 l=0.15 ad=0.3364 as=0.3364 pd=2.90 ps=2.90 $ as XNXA0: 0.84 + 0.32 um for X4's 16 d
XPXB4 fxb4 c4b nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYB4 fyb4 nb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ twin of XCYA4
XNYB4 fyb4 code4 footb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNYA0
XPYB4 fyb4 code4 nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
* half step: XH loads na while cal = 0 (reads) and nb while cal = 1; equal perimeters (4.50 um), areas 0.0525 um2 apart
XCXHA fxha na sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.35 $ XH: 0.0525 um2 more than YH at any dw, 0.49 d (least such pair on the 0.05 um grid)
XNXHA fxha calb foota vss sky130_fd_pr__nfet_01v8 w=1.045 l=0.15 ad=0.3030 as=0.3030 pd=2.67 ps=2.67 $ 0.84 um x 11.50 / 9.245 fF (XH's capacitance over Y's)
XPXHA fxha calb na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYHA fyha na sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.50 $ YH: 11.4 fF typical
XNYHA fyha cal foota vss sky130_fd_pr__nfet_01v8 w=1.035 l=0.15 ad=0.3001 as=0.3001 pd=2.65 ps=2.65 $ 0.84 um x 11.40 / 9.245 fF
XPYHA fyha cal na vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCXHB fxhb nb sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.35 $ twin of XCXHA
XNXHB fxhb cal footb vss sky130_fd_pr__nfet_01v8 w=1.045 l=0.15 ad=0.3030 as=0.3030 pd=2.67 ps=2.67 $ 0.84 um x 11.50 / 9.245 fF (XH's capacitance over Y's)
XPXHB fxhb cal nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
XCYHB fyhb nb sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.50 $ twin of XCYHA
XNYHB fyhb calb footb vss sky130_fd_pr__nfet_01v8 w=1.035 l=0.15 ad=0.3001 as=0.3001 pd=2.65 ps=2.65 $ 0.84 um x 11.40 / 9.245 fF
XPYHB fyhb calb nb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XPXA0
* fixed pair: XF always loads nb and YF na, -1.49 d, so code 16 is balanced; equal perimeters (4.80 um), 0.16 um2 apart.
* Their far plates are on vss through always-on nfets sized as the steered units', so every loading unit sees the same R*C
XCXF fxf nb sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40 $ XF: 0.16 um2 more than YF at any dw (least such pair)
XNXF fxf vdd footb vss sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.3422 as=0.3422 pd=2.94 ps=2.94 $ always on; 0.84 um x 13.0 / 9.245 fF
XCYF fyf na sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.80 $ YF: 12.7 fF typical
XNYF fyf vdd foota vss sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ always on; 0.84 um x 12.7 / 9.245 fF
* feet: each side's far-plate nfets reach vss through one nfet whose gate is that side's own latch node. While
* the latch decides both nodes are near vdd and the feet conduct fully; a node that falls below the nfet
* threshold in a fire sheds its units and regenerates on the latch alone (at ss, -40 C, 1.62 V without feet
* the nodes stalled near 0.8 V with the whole trim on them and the fire did not resolve: design failures).
* In every precharge the node is at vdd and its foot on, so nothing is carried into the next cycle. One foot
* carries a side's units together, so its own mismatch scales them all alike and the weights keep their ratios
XFA foota na vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.23 kOhm at ss, -40 C, 1.62 V with na at vdd (the 0.84 um nfet's 1.1 kOhm scaled by width): 17 ps on the side's 75 fF of enabled units, in series with each unit's 10 ps; its gate adds an estimated 6 fF to na, alike on nb
XFB footb nb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of XFA
.ends pucram_trim
