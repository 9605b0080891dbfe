* pucram_trim: signed 5-bit MIM trim of the sense-amplifier latch nodes
.subckt pucram_trim na nb code0 code1 code2 code3 code4 cal vdd vss
* na side: code bits
XCA00 na na_bit0_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 0, one least unit: 1 of 4 in series
XCA01 na_bit0_1 na_bit0_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 0, one least unit: 1 of 4 in series
XCA02 na_bit0_2 na_bit0_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 0, one least unit: 1 of 4 in series
XCA03 na_bit0_3 na_bit0_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 0, one least unit: 1 of 4 in series
XMLA01 na_bit0_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLA02 na_bit0_2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLA03 na_bit0_3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSA0 na_bit0_switch code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; junction per unit as in the other bits
XCA10 na na_bit1_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 1, two units: 1 of 2 in series
XCA11 na_bit1_1 na_bit1_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 1, two units: 1 of 2 in series
XMLA11 na_bit1_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSA1 na_bit1_switch code1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x bit 0 keeps the off-state load binary
XCA20 na na_bit2_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 2, four units
XMSA2 na_bit2_switch code2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 x bit 0
XCA30 na na_bit3_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 3, eight units: 1 of 2 in parallel
XCA31 na na_bit3_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 3, eight units: 1 of 2 in parallel
XMSA3 na_bit3_switch code3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 x bit 0
XCA40 na na_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 4, sixteen units: 1 of 4 in parallel
XCA41 na na_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 4, sixteen units: 1 of 4 in parallel
XCA42 na na_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 4, sixteen units: 1 of 4 in parallel
XCA43 na na_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 4, sixteen units: 1 of 4 in parallel
XMSA4 na_bit4_switch code4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 16 x bit 0
* na side: dummy of the half-step bias
XCAH0 na na_half_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy half unit: 1 of 8 in series
XCAH1 na_half_1 na_half_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy half unit: 1 of 8 in series
XCAH2 na_half_2 na_half_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy half unit: 1 of 8 in series
XCAH3 na_half_3 na_half_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy half unit: 1 of 8 in series
XCAH4 na_half_4 na_half_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy half unit: 1 of 8 in series
XCAH5 na_half_5 na_half_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy half unit: 1 of 8 in series
XCAH6 na_half_6 na_half_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy half unit: 1 of 8 in series
XCAH7 na_half_7 na_half_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy half unit: 1 of 8 in series
XMLAH1 na_half_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLAH2 na_half_2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLAH3 na_half_3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLAH4 na_half_4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLAH5 na_half_5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLAH6 na_half_6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLAH7 na_half_7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSAH na_half_switch vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off: matches the bias switch off-state on nb
* nb side: dummies of bits 0 to 3, fixed sixteen units, half-step bias
XCB00 nb nb_bit0_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 0: 1 of 4 in series
XCB01 nb_bit0_1 nb_bit0_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 0: 1 of 4 in series
XCB02 nb_bit0_2 nb_bit0_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 0: 1 of 4 in series
XCB03 nb_bit0_3 nb_bit0_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 0: 1 of 4 in series
XMLB01 nb_bit0_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLB02 nb_bit0_2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLB03 nb_bit0_3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSB0 nb_bit0_switch vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always off: matches bit 0 off
XCB10 nb nb_bit1_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 1: 1 of 2 in series
XCB11 nb_bit1_1 nb_bit1_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 1: 1 of 2 in series
XMLB11 nb_bit1_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSB1 nb_bit1_switch vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always off: matches bit 1 off
XCB20 nb nb_bit2_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 2
XMSB2 nb_bit2_switch vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ always off: matches bit 2 off
XCB30 nb nb_bit3_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 3: 1 of 2 in parallel
XCB31 nb nb_bit3_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 3: 1 of 2 in parallel
XMSB3 nb_bit3_switch vss vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ always off: matches bit 3 off
XCB40 nb nb_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ fixed sixteen units, code 16 balances: 1 of 4 in parallel
XCB41 nb nb_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ fixed sixteen units, code 16 balances: 1 of 4 in parallel
XCB42 nb nb_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ fixed sixteen units, code 16 balances: 1 of 4 in parallel
XCB43 nb nb_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ fixed sixteen units, code 16 balances: 1 of 4 in parallel
XMSB4 nb_bit4_switch vdd vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ always on, as bit 4: same on-state junction and resistance
XCBH0 nb nb_half_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ half-step bias: 1 of 8 in series
XCBH1 nb_half_1 nb_half_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ half-step bias: 1 of 8 in series
XCBH2 nb_half_2 nb_half_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ half-step bias: 1 of 8 in series
XCBH3 nb_half_3 nb_half_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ half-step bias: 1 of 8 in series
XCBH4 nb_half_4 nb_half_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ half-step bias: 1 of 8 in series
XCBH5 nb_half_5 nb_half_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ half-step bias: 1 of 8 in series
XCBH6 nb_half_6 nb_half_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ half-step bias: 1 of 8 in series
XCBH7 nb_half_7 nb_half_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ half-step bias: 1 of 8 in series
XMLBH1 nb_half_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLBH2 nb_half_2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLBH3 nb_half_3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLBH4 nb_half_4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLBH5 nb_half_5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLBH6 nb_half_6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLBH7 nb_half_7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSBH nb_half_switch cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; on only in calibration
.ends pucram_trim
