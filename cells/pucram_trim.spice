* pucram_trim: signed 5-bit MIM trim of the sense-amplifier latch nodes
* Far plates switch to vdd, not vss: an open switch's plate floats at vdd with na (which rests there),
* follows na's dips capacitively and never reaches a level where its switch conducts again.
.subckt pucram_trim na nb code0 code1 code2 code3 code4 cal vdd vss
* switch gates: on while low
XMIN0 code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; one switch gate
XMIP0 code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 off in standby with the bit set
XMIN1 code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; one switch gate
XMIP1 code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 off in standby with the bit set
XMIN2 code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; one switch gate
XMIP2 code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 off in standby with the bit set
XMIN3 code3_b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; one switch gate
XMIP3 code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 off in standby with the bit set
XMIN4 code4_b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; one switch gate
XMIP4 code4_b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 off in standby with the bit set
XMINC cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; the half-step switch gate
XMIPC cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x n; L 0.25 off in standby
* gates of the dummies and the fixed bit through inverters of their own, as the code bits
XMIND0 open0_b vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the code inverters
XMIPD0 open0_b vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the code inverters; L 0.25
XMIND1 open1_b vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the code inverters
XMIPD1 open1_b vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the code inverters; L 0.25
XMIND2 open2_b vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the code inverters
XMIPD2 open2_b vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the code inverters; L 0.25
XMIND3 open3_b vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the code inverters
XMIPD3 open3_b vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the code inverters; L 0.25
XMIND4 fixed_b vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the code inverters
XMIPD4 fixed_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the code inverters; L 0.25
XMINDH openh_b vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the code inverters
XMIPDH openh_b vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the code inverters; L 0.25
* na side: code bits; an open bit still loads na with its units in series with the switch junction
XCA000 na na_bit0_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 0, least unit: 1 of 4 in series
XCA001 na_bit0_1 na_bit0_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 0, least unit: 2 of 4 in series
XCA002 na_bit0_2 na_bit0_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 0, least unit: 3 of 4 in series
XCA003 na_bit0_3 na_bit0_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 0, least unit: 4 of 4 in series
XMLA001 na_bit0_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLA002 na_bit0_2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLA003 na_bit0_3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSA0 na_bit0_switch code0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width: least off-state junction
XCA100 na na_bit1_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 1: 1 of 3 in series
XCA101 na_bit1_1 na_bit1_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 1: 2 of 3 in series
XCA102 na_bit1_2 na_bit1_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 1: 3 of 3 in series
XMLA101 na_bit1_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLA102 na_bit1_2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSA1 na_bit1_switch code1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; with its junction, twice bit 0
XCA200 na na_bit2_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 2: 1 of 2 in series
XCA201 na_bit2_1 na_bit2_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 2: 2 of 2 in series
XMLA201 na_bit2_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSA2 na_bit2_switch code2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ with its junction, four times bit 0; L 0.25 off in standby with the bit clear
XCA300 na na_bit3_01 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 3: string 1 of 2, 1 of 2 in series
XCA301 na_bit3_01 na_bit3_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 3: string 1 of 2, 2 of 2 in series
XCA310 na na_bit3_11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 3: string 2 of 2, 1 of 2 in series
XCA311 na_bit3_11 na_bit3_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 3: string 2 of 2, 2 of 2 in series
XMLA301 na_bit3_01 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLA311 na_bit3_11 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSA3 na_bit3_switch code3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 x bit 2
XCA400 na na_bit4_01 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 4: string 1 of 4, 1 of 2 in series
XCA401 na_bit4_01 na_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 4: string 1 of 4, 2 of 2 in series
XCA410 na na_bit4_11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 4: string 2 of 4, 1 of 2 in series
XCA411 na_bit4_11 na_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 4: string 2 of 4, 2 of 2 in series
XCA420 na na_bit4_21 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 4: string 3 of 4, 1 of 2 in series
XCA421 na_bit4_21 na_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 4: string 3 of 4, 2 of 2 in series
XCA430 na na_bit4_31 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 4: string 4 of 4, 1 of 2 in series
XCA431 na_bit4_31 na_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ bit 4: string 4 of 4, 2 of 2 in series
XMLA401 na_bit4_01 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLA411 na_bit4_11 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLA421 na_bit4_21 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLA431 na_bit4_31 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSA4 na_bit4_switch code4_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 4 x bit 2
* na side: dummy of the half-step bias, always open
XCAH00 na na_half_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy half step: 1 of 5 in series
XCAH01 na_half_1 na_half_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy half step: 2 of 5 in series
XCAH02 na_half_2 na_half_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy half step: 3 of 5 in series
XCAH03 na_half_3 na_half_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy half step: 4 of 5 in series
XCAH04 na_half_4 na_half_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy half step: 5 of 5 in series
XMLAH01 na_half_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLAH02 na_half_2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLAH03 na_half_3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLAH04 na_half_4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSAH na_half_switch openh_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always open: matches the open half-step switch on nb
* nb side: dummies of bits 0 to 3, always open; fixed bit 4, always on; the half-step bias, on while cal = 1
XCB000 nb nb_bit0_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 0: 1 of 4 in series
XCB001 nb_bit0_1 nb_bit0_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 0: 2 of 4 in series
XCB002 nb_bit0_2 nb_bit0_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 0: 3 of 4 in series
XCB003 nb_bit0_3 nb_bit0_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 0: 4 of 4 in series
XMLB001 nb_bit0_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLB002 nb_bit0_2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLB003 nb_bit0_3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSB0 nb_bit0_switch open0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always open: matches bit 0 open
XCB100 nb nb_bit1_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 1: 1 of 3 in series
XCB101 nb_bit1_1 nb_bit1_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 1: 2 of 3 in series
XCB102 nb_bit1_2 nb_bit1_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 1: 3 of 3 in series
XMLB101 nb_bit1_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLB102 nb_bit1_2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSB1 nb_bit1_switch open1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always open: matches bit 1 open
XCB200 nb nb_bit2_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 2: 1 of 2 in series
XCB201 nb_bit2_1 nb_bit2_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 2: 2 of 2 in series
XMLB201 nb_bit2_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSB2 nb_bit2_switch open2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always open: matches bit 2 open
XCB300 nb nb_bit3_01 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 3: string 1 of 2, 1 of 2 in series
XCB301 nb_bit3_01 nb_bit3_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 3: string 1 of 2, 2 of 2 in series
XCB310 nb nb_bit3_11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 3: string 2 of 2, 1 of 2 in series
XCB311 nb_bit3_11 nb_bit3_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ dummy bit 3: string 2 of 2, 2 of 2 in series
XMLB301 nb_bit3_01 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLB311 nb_bit3_11 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSB3 nb_bit3_switch open3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ always open: matches bit 3 open
XCB400 nb nb_bit4_01 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ fixed sixteen steps, code 16 balances: string 1 of 4, 1 of 2 in series
XCB401 nb_bit4_01 nb_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ fixed sixteen steps, code 16 balances: string 1 of 4, 2 of 2 in series
XCB410 nb nb_bit4_11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ fixed sixteen steps, code 16 balances: string 2 of 4, 1 of 2 in series
XCB411 nb_bit4_11 nb_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ fixed sixteen steps, code 16 balances: string 2 of 4, 2 of 2 in series
XCB420 nb nb_bit4_21 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ fixed sixteen steps, code 16 balances: string 3 of 4, 1 of 2 in series
XCB421 nb_bit4_21 nb_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ fixed sixteen steps, code 16 balances: string 3 of 4, 2 of 2 in series
XCB430 nb nb_bit4_31 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ fixed sixteen steps, code 16 balances: string 4 of 4, 1 of 2 in series
XCB431 nb_bit4_31 nb_bit4_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ fixed sixteen steps, code 16 balances: string 4 of 4, 2 of 2 in series
XMLB401 nb_bit4_01 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLB411 nb_bit4_11 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLB421 nb_bit4_21 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLB431 nb_bit4_31 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSB4 nb_bit4_switch fixed_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ always on, as bit 4: same on-state junction and resistance
XCBH00 nb nb_half_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ half-step bias: 1 of 5 in series
XCBH01 nb_half_1 nb_half_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ half-step bias: 2 of 5 in series
XCBH02 nb_half_2 nb_half_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ half-step bias: 3 of 5 in series
XCBH03 nb_half_3 nb_half_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ half-step bias: 4 of 5 in series
XCBH04 nb_half_4 nb_half_switch sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ half-step bias: 5 of 5 in series
XMLBH01 nb_half_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLBH02 nb_half_2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLBH03 nb_half_3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMLBH04 nb_half_4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the floating middle node at vdd (off pfet junction)
XMSBH nb_half_switch cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width; with its junction, half of bit 0
.ends pucram_trim
