* pucram_trim: signed 5-bit offset trim of a sense amplifier's latch nodes, by steered pairs of MIM units
* Hand-written. Each weight is a pair of units whose capacitances differ, steered oppositely between na and
* nb through pfet switches, so both nodes carry the same units at every code and only the difference moves:
* D = C(na) - C(nb) = d (2 code - 32) in reads (16: none), d (2 code - 33) while cal = 1 (half a step
* towards nb, so the calibration search rounds). Every unit's top plate (capm) is always on na or nb
* through one closed switch; every bottom plate (metal3) is on vss: no trim node floats.
* Bits: unit X is 2.00 um long and 0.05 * 2^k um wider than its partner Y (2.00 x 2.00), so the weights
* keep their binary ratios at every cap corner (d = Ca * 0.05 um * (2.00 um + dw)). The half-step and
* fixed pairs are equal-perimeter pairs (area difference with no dw term), 0.49 d and 1.49 d.
* Switches: L 0.25 (every switch is off at some code and in standby); each unit's two switches are as wide
* as its capacitance asks (1.075 um per 9.245 fF, plus 0.025 um per d of excess), so every unit has the same
* R*C and the switch parasitics scale every weight alike. Sizes and their runs: the trim's design page.
.subckt pucram_trim na nb code0 code1 code2 code3 code4 cal vdd vss
* code and cal complements for the switch gates
XMI0N c0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size: holds two switch gates (about 5 fF), static in reads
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
* bit 0: X on na while code0 = 1, on nb while code0 = 0; Y the other way
XCX0 ux0 vss sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.00 $ X0: Y + 0.05 um of width, weight d (0.215 fF typical)
XMX0A na c0b ux0 vdd sky130_fd_pr__pfet_01v8 w=1.100 l=0.25 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ 1.075 + 0.025 um for the unit's d
XMX0B nb code0 ux0 vdd sky130_fd_pr__pfet_01v8 w=1.100 l=0.25 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ twin of XMX0A
XCY0 uy0 vss sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ Y0: least unit the kit's generator draws (9.2 fF typical)
XMY0A na code0 uy0 vdd sky130_fd_pr__pfet_01v8 w=1.075 l=0.25 ad=0.3118 as=0.3118 pd=2.73 ps=2.73 $ the least unit's switch: R*C about 0.07 ns at ss, -40 C, 1.62 V with the node at vdd; carries within 3 % of the mean there
XMY0B nb c0b uy0 vdd sky130_fd_pr__pfet_01v8 w=1.075 l=0.25 ad=0.3118 as=0.3118 pd=2.73 ps=2.73 $ twin of XMY0A
* bit 1
XCX1 ux1 vss sky130_fd_pr__cap_mim_m3_1 w=2.10 l=2.00 $ X1: Y + 0.10 um, weight 2 d
XMX1A na c1b ux1 vdd sky130_fd_pr__pfet_01v8 w=1.125 l=0.25 ad=0.3263 as=0.3263 pd=2.83 ps=2.83 $ 1.075 + 2 x 0.025 um
XMX1B nb code1 ux1 vdd sky130_fd_pr__pfet_01v8 w=1.125 l=0.25 ad=0.3263 as=0.3263 pd=2.83 ps=2.83 $ twin of XMX1A
XCY1 uy1 vss sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ Y1: as Y0
XMY1A na code1 uy1 vdd sky130_fd_pr__pfet_01v8 w=1.075 l=0.25 ad=0.3118 as=0.3118 pd=2.73 ps=2.73 $ as XMY0A
XMY1B nb c1b uy1 vdd sky130_fd_pr__pfet_01v8 w=1.075 l=0.25 ad=0.3118 as=0.3118 pd=2.73 ps=2.73 $ as XMY0A
* bit 2
XCX2 ux2 vss sky130_fd_pr__cap_mim_m3_1 w=2.20 l=2.00 $ X2: Y + 0.20 um, weight 4 d
XMX2A na c2b ux2 vdd sky130_fd_pr__pfet_01v8 w=1.175 l=0.25 ad=0.3408 as=0.3408 pd=2.93 ps=2.93 $ 1.075 + 4 x 0.025 um
XMX2B nb code2 ux2 vdd sky130_fd_pr__pfet_01v8 w=1.175 l=0.25 ad=0.3408 as=0.3408 pd=2.93 ps=2.93 $ twin of XMX2A
XCY2 uy2 vss sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ Y2: as Y0
XMY2A na code2 uy2 vdd sky130_fd_pr__pfet_01v8 w=1.075 l=0.25 ad=0.3118 as=0.3118 pd=2.73 ps=2.73 $ as XMY0A
XMY2B nb c2b uy2 vdd sky130_fd_pr__pfet_01v8 w=1.075 l=0.25 ad=0.3118 as=0.3118 pd=2.73 ps=2.73 $ as XMY0A
* bit 3
XCX3 ux3 vss sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.00 $ X3: Y + 0.40 um, weight 8 d
XMX3A na c3b ux3 vdd sky130_fd_pr__pfet_01v8 w=1.275 l=0.25 ad=0.3698 as=0.3698 pd=3.13 ps=3.13 $ 1.075 + 8 x 0.025 um
XMX3B nb code3 ux3 vdd sky130_fd_pr__pfet_01v8 w=1.275 l=0.25 ad=0.3698 as=0.3698 pd=3.13 ps=3.13 $ twin of XMX3A
XCY3 uy3 vss sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ Y3: as Y0
XMY3A na code3 uy3 vdd sky130_fd_pr__pfet_01v8 w=1.075 l=0.25 ad=0.3118 as=0.3118 pd=2.73 ps=2.73 $ as XMY0A
XMY3B nb c3b uy3 vdd sky130_fd_pr__pfet_01v8 w=1.075 l=0.25 ad=0.3118 as=0.3118 pd=2.73 ps=2.73 $ as XMY0A
* bit 4
XCX4 ux4 vss sky130_fd_pr__cap_mim_m3_1 w=2.80 l=2.00 $ X4: Y + 0.80 um, weight 16 d
XMX4A na c4b ux4 vdd sky130_fd_pr__pfet_01v8 w=1.475 l=0.25 ad=0.4278 as=0.4278 pd=3.53 ps=3.53 $ 1.075 + 16 x 0.025 um
XMX4B nb code4 ux4 vdd sky130_fd_pr__pfet_01v8 w=1.475 l=0.25 ad=0.4278 as=0.4278 pd=3.53 ps=3.53 $ twin of XMX4A
XCY4 uy4 vss sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ Y4: as Y0
XMY4A na code4 uy4 vdd sky130_fd_pr__pfet_01v8 w=1.075 l=0.25 ad=0.3118 as=0.3118 pd=2.73 ps=2.73 $ as XMY0A
XMY4B nb c4b uy4 vdd sky130_fd_pr__pfet_01v8 w=1.075 l=0.25 ad=0.3118 as=0.3118 pd=2.73 ps=2.73 $ as XMY0A
* half step: XH on na while cal = 0 (reads), on nb while cal = 1; equal perimeters (4.50 um), areas differ by 0.0525 um2
XCXH uxh vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.35 $ XH: 0.0525 um2 more than YH at any dw, 0.49 d (least such pair on the 0.05 um grid)
XMXHA na cal uxh vdd sky130_fd_pr__pfet_01v8 w=1.340 l=0.25 ad=0.3886 as=0.3886 pd=3.26 ps=3.26 $ width for the unit's capacitance, 0.015 um over YH's for its 0.49 d
XMXHB nb calb uxh vdd sky130_fd_pr__pfet_01v8 w=1.340 l=0.25 ad=0.3886 as=0.3886 pd=3.26 ps=3.26 $ twin of XMXHA
XCYH uyh vss sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.50 $ YH: 11.4 fF typical
XMYHA na calb uyh vdd sky130_fd_pr__pfet_01v8 w=1.325 l=0.25 ad=0.3843 as=0.3843 pd=3.23 ps=3.23 $ 1.075 um x 11.4 / 9.245 fF
XMYHB nb cal uyh vdd sky130_fd_pr__pfet_01v8 w=1.325 l=0.25 ad=0.3843 as=0.3843 pd=3.23 ps=3.23 $ twin of XMYHA
* fixed pair: XF always on nb, YF always on na, -1.49 d, so code 16 is balanced; equal perimeters (4.80 um), 0.16 um2 apart
XCXF uxf vss sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40 $ XF: 0.16 um2 more than YF at any dw (least such pair)
XMXFA na vdd uxf vdd sky130_fd_pr__pfet_01v8 w=1.515 l=0.25 ad=0.4394 as=0.4394 pd=3.61 ps=3.61 $ always off: as the steered pairs' open switch, so both nodes see the same junctions
XMXFB nb vss uxf vdd sky130_fd_pr__pfet_01v8 w=1.515 l=0.25 ad=0.4394 as=0.4394 pd=3.61 ps=3.61 $ always on; 1.075 um x 13.0 / 9.245 fF, 0.04 um over YF's for its 1.49 d
XCYF uyf vss sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.80 $ YF: 12.7 fF typical
XMYFA na vss uyf vdd sky130_fd_pr__pfet_01v8 w=1.475 l=0.25 ad=0.4278 as=0.4278 pd=3.53 ps=3.53 $ always on; 1.075 um x 12.7 / 9.245 fF
XMYFB nb vdd uyf vdd sky130_fd_pr__pfet_01v8 w=1.475 l=0.25 ad=0.4278 as=0.4278 pd=3.53 ps=3.53 $ always off, as XMXFA
.ends pucram_trim
