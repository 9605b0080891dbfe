pucram sa bench: break-before-make margin, latch float, and a read against a calibration fire
* Hand-written. Four column groups as in the macro, each with the blocks and wire of pucram_slice
* (four precharges, the column mux with four bitlines' load, the amplifier, its trim at code 16), an
* idle write driver and a dout latch with its load; the column decoder; the sense-enable chain.
* Amplifier 0 is measured. Cycle 1 is a read of column 0 that leaves every node as a fire does, cycle 2
* the measured read, cycle 3 a calibration fire (cal = 1: every column select off, the inputs as the
* amplifier leaves them in calibration). The trim's own cal pin
* is held low in both fires, so the half-step bias is out and the two fires differ only in what the
* amplifier and the column decoder do with cal.
* Definitions, from the devices of amplifier 0 (no ammeter in the circuit):
* - tail on: the tail's drain current rises through 1 uA (as the break_before_make row);
* - pass gate off: its gate (the amplifier's saep) rises through the higher of its two terminals (dl or
*   na) less |Vth|, Vth read from the device at that moment; above it the gate is in subthreshold, and
*   each further 0.1 V cuts its conductance about tenfold; the later of the two gates;
* - float: tail on less pass gates off, the time na and nb float before the latch fires; the same
*   interval is the break-before-make margin. margin_ps is its smaller value over the two fires,
*   float_ps its larger;
* - latch split and common level: na - nb and (na + nb) / 2 at tail on; input split: dl - dlb as sae
*   crosses a tenth of the supply, just before the pass gates start to close;
* - resolve: from sae's mid-rail rise to q of group 1 (a read with dl high) rising through mid-rail.
* - history: what the low clock half leaves of the last decision on the latch nodes. Cycle 1's fires
*   leave group 1 with dl won and group 2 with dlb won; history_uv is na - nb of group 1 less that of
*   group 2 as pre_b starts to rise at the end of the next low half (a tenth of the supply);
*   restore_mv is group 1's na or nb, whichever lies farther from vdd then, less vdd (negative: not yet
*   restored; positive: the start of pre_b's edge coupled through the precharge devices, alike on both).
* - lcm_diff_mv: the latch nodes' common level at tail on in the read less that in the calibration fire.
* - ratings (measure/ratings.py, the bench's post script, over every saved time point of amplifiers 0 and 1
*   and their trims): terminal_span_mv, the widest span between two terminals of one MOSFET;
*   junction_fwd_mv, the most forward-biased source or drain junction; low_node_mv, the lowest terminal
*   of any trim MOSFET.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/pucram_sa.spice
.include ../../cells/pucram_trim.spice
.include ../../cells/pucram_dout.spice
.include ../../cells/pucram_saedly.spice
.include ../../cells/pucram_precharge.spice
.include ../../cells/pucram_colmux.spice
.include ../../cells/pucram_coldec.spice
.include ../../cells/pucram_wdrv.spice
.param vdd=1.8 $ hand runs; signoff sets it per corner
* tight tolerances: the decisions turn on fractions of a mV held as charge on floating nodes, where
* ngspice's default reltol (1e-3) allows 1.8 mV of error
.option reltol=1e-5 vntol=1e-7 chgtol=1e-16 method=gear

vdd vdd 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}

* Timeline, three 10 ns cycles: precharge (pre_b low) to 2 ns; the splits at 3.0 ns, once pre_b has
* risen at every corner (it takes about 1 ns at ss, -40 C); fire at 3.2 ns, fire ends at 6 ns,
* precharge again from 7 ns; cycle 2 repeats it; cycle 3 repeats it with cal high.
vpre pre_in 0 pulse(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)
vfire fire_in 0 pulse(0 {vdd} 3.2n 0.1n 0.1n 2.7n 10n)
vcal cal_in 0 pwl(0 0 20n 0 20.1n {vdd})
vlow low_in 0 0 $ we and the column address: reads of column 0
xbpre pre_in vss vss vddb vddb pre_b sky130_fd_sc_hd__buf_8 $ about ctrl's pre_b driver (8 um pfet)
xbfire fire_in vss vss vddb vddb fire sky130_fd_sc_hd__buf_2
xbcal cal_in vss vss vddb vddb cal sky130_fd_sc_hd__buf_2
xbcalb cal_in vss vss vddb vddb calb sky130_fd_sc_hd__inv_2
xbwe low_in vss vss vddb vddb we sky130_fd_sc_hd__buf_2
xba0 low_in vss vss vddb vddb a0 sky130_fd_sc_hd__buf_2
xba1 low_in vss vss vddb vddb a1 sky130_fd_sc_hd__buf_2
cw_pre pre_b vss 100f $ pre_b's wire in the macro
cw_cal cal vss 50f $ as the macro
cw_calb calb vss 40f $ as the macro
cw_a0 a0 vss 20f $ as the macro
cw_a1 a1 vss 20f $ as the macro

* column decoder, and the selects' wire across the four groups as in the macro
xcoldec a0 a1 we cal rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 vdd vss pucram_coldec
cw_rsel0 rsel0 vss 40f
cw_rsel1 rsel1 vss 40f
cw_rsel2 rsel2 vss 40f
cw_rsel3 rsel3 vss 40f
cw_wsel0 wsel0 vss 40f
cw_wsel1 wsel1 vss 40f
cw_wsel2 wsel2 vss 40f
cw_wsel3 wsel3 vss 40f

* sense-enable chain and the dout latch enable (ctrl's dlat follows sae through two inverters)
xsaedly fire sae vdd vss pucram_saedly
cw_sae sae vss 60f $ sae's wire in the macro
cw_fire fire vss 10f $ as the macro
xbdlat sae vss vss vdd vdd dlat sky130_fd_sc_hd__buf_2
cw_dlat dlat vss 40f $ as the macro

* splits: a cell's read removes charge from one line of the selected pair. Here a step of inj V,
* through about 2 kOhm of poly into a 1 x 1 um MIM unit on that bitline, removes it after the precharge
* is released and before fire, and leaves the line floating, as under a cell's current in the macro;
* the unit's far plate then rests at 0 V, so it stands in for 2.65 fF of the bitline's 9.2 fF; it is
* raised again while the precharge holds the line, for the next read.
* inj > 0 lowers blb (dl wins), inj < 0 lowers bl. Group 0 has none: it is the read the calibration
* fire is compared with. Groups 1 to 3 read both data (about 30 mV at the latch).
.param inj0=0 inj1=0.9 inj2=-0.9 inj3=0.9

* group 0
vibl0 ibl0_s 0 pwl(0 {max(-inj0, 0)} 3.0n {max(-inj0, 0)} 3.1n 0 7.0n 0 7.1n {max(-inj0, 0)} 13.0n {max(-inj0, 0)} 13.1n 0)
viblb0 iblb0_s 0 pwl(0 {max(inj0, 0)} 3.0n {max(inj0, 0)} 3.1n 0 7.0n 0 7.1n {max(inj0, 0)} 13.0n {max(inj0, 0)} 13.1n 0)
xr_ibl0 ibl0_s ibl0 sky130_fd_pr__res_generic_po w=1 l=40
xr_iblb0 iblb0_s iblb0 sky130_fd_pr__res_generic_po w=1 l=40
xc_ibl0 bl0_0 ibl0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc_iblb0 blb0_0 iblb0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xpre0_0 bl0_0 blb0_0 pre_b vdd pucram_precharge
xpre0_1 bl0_1 blb0_1 pre_b vdd pucram_precharge
xpre0_2 bl0_2 blb0_2 pre_b vdd pucram_precharge
xpre0_3 bl0_3 blb0_3 pre_b vdd pucram_precharge
xmux0 bl0_0 bl0_1 bl0_2 bl0_3 blb0_0 blb0_1 blb0_2 blb0_3 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 dl0 dlb0 wdl0 wdlb0 vdd vss pucram_colmux
xsa0 dl0 dlb0 sae pre_b cal calb q0 qb0 na0 nb0 vdd vss pucram_sa
xtrim0 na0 nb0 vss vss vss vss vdd vss vdd vss pucram_trim
xwdrv0 vss vss wdl0 wdlb0 vdd vss pucram_wdrv
xdout0 q0 qb0 dlat dout0 vdd vss pucram_dout
cbl0_0 bl0_0 vss 6.55f $ 9.2 fF less the injection unit
cblb0_0 blb0_0 vss 6.55f
cbl0_1 bl0_1 vss 9.2f $ 16 cells: access junctions 4.4 fF, wire 4.8 fF
cblb0_1 blb0_1 vss 9.2f
cbl0_2 bl0_2 vss 9.2f
cblb0_2 blb0_2 vss 9.2f
cbl0_3 bl0_3 vss 9.2f
cblb0_3 blb0_3 vss 9.2f
cw_dl0 dl0 vss 5f $ as pucram_slice
cw_dlb0 dlb0 vss 5f
cw_na0 na0 vss 6f $ as pucram_slice
cw_nb0 nb0 vss 6f
cw_wdl0 wdl0 vss 5f $ as the macro
cw_wdlb0 wdlb0 vss 5f
cw_q0 q0 vss 5f $ as the macro
cw_qb0 qb0 vss 5f

* group 1
vibl1 ibl1_s 0 pwl(0 {max(-inj1, 0)} 3.0n {max(-inj1, 0)} 3.1n 0 7.0n 0 7.1n {max(-inj1, 0)} 13.0n {max(-inj1, 0)} 13.1n 0)
viblb1 iblb1_s 0 pwl(0 {max(inj1, 0)} 3.0n {max(inj1, 0)} 3.1n 0 7.0n 0 7.1n {max(inj1, 0)} 13.0n {max(inj1, 0)} 13.1n 0)
xr_ibl1 ibl1_s ibl1 sky130_fd_pr__res_generic_po w=1 l=40
xr_iblb1 iblb1_s iblb1 sky130_fd_pr__res_generic_po w=1 l=40
xc_ibl1 bl1_0 ibl1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc_iblb1 blb1_0 iblb1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xpre1_0 bl1_0 blb1_0 pre_b vdd pucram_precharge
xpre1_1 bl1_1 blb1_1 pre_b vdd pucram_precharge
xpre1_2 bl1_2 blb1_2 pre_b vdd pucram_precharge
xpre1_3 bl1_3 blb1_3 pre_b vdd pucram_precharge
xmux1 bl1_0 bl1_1 bl1_2 bl1_3 blb1_0 blb1_1 blb1_2 blb1_3 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 dl1 dlb1 wdl1 wdlb1 vdd vss pucram_colmux
xsa1 dl1 dlb1 sae pre_b cal calb q1 qb1 na1 nb1 vdd vss pucram_sa
xtrim1 na1 nb1 vss vss vss vss vdd vss vdd vss pucram_trim
xwdrv1 vss vss wdl1 wdlb1 vdd vss pucram_wdrv
xdout1 q1 qb1 dlat dout1 vdd vss pucram_dout
cbl1_0 bl1_0 vss 6.55f $ 9.2 fF less the injection unit
cblb1_0 blb1_0 vss 6.55f
cbl1_1 bl1_1 vss 9.2f $ 16 cells: access junctions 4.4 fF, wire 4.8 fF
cblb1_1 blb1_1 vss 9.2f
cbl1_2 bl1_2 vss 9.2f
cblb1_2 blb1_2 vss 9.2f
cbl1_3 bl1_3 vss 9.2f
cblb1_3 blb1_3 vss 9.2f
cw_dl1 dl1 vss 5f $ as pucram_slice
cw_dlb1 dlb1 vss 5f
cw_na1 na1 vss 6f $ as pucram_slice
cw_nb1 nb1 vss 6f
cw_wdl1 wdl1 vss 5f $ as the macro
cw_wdlb1 wdlb1 vss 5f
cw_q1 q1 vss 5f $ as the macro
cw_qb1 qb1 vss 5f

* group 2
vibl2 ibl2_s 0 pwl(0 {max(-inj2, 0)} 3.0n {max(-inj2, 0)} 3.1n 0 7.0n 0 7.1n {max(-inj2, 0)} 13.0n {max(-inj2, 0)} 13.1n 0)
viblb2 iblb2_s 0 pwl(0 {max(inj2, 0)} 3.0n {max(inj2, 0)} 3.1n 0 7.0n 0 7.1n {max(inj2, 0)} 13.0n {max(inj2, 0)} 13.1n 0)
xr_ibl2 ibl2_s ibl2 sky130_fd_pr__res_generic_po w=1 l=40
xr_iblb2 iblb2_s iblb2 sky130_fd_pr__res_generic_po w=1 l=40
xc_ibl2 bl2_0 ibl2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc_iblb2 blb2_0 iblb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xpre2_0 bl2_0 blb2_0 pre_b vdd pucram_precharge
xpre2_1 bl2_1 blb2_1 pre_b vdd pucram_precharge
xpre2_2 bl2_2 blb2_2 pre_b vdd pucram_precharge
xpre2_3 bl2_3 blb2_3 pre_b vdd pucram_precharge
xmux2 bl2_0 bl2_1 bl2_2 bl2_3 blb2_0 blb2_1 blb2_2 blb2_3 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 dl2 dlb2 wdl2 wdlb2 vdd vss pucram_colmux
xsa2 dl2 dlb2 sae pre_b cal calb q2 qb2 na2 nb2 vdd vss pucram_sa
xtrim2 na2 nb2 vss vss vss vss vdd vss vdd vss pucram_trim
xwdrv2 vss vss wdl2 wdlb2 vdd vss pucram_wdrv
xdout2 q2 qb2 dlat dout2 vdd vss pucram_dout
cbl2_0 bl2_0 vss 6.55f $ 9.2 fF less the injection unit
cblb2_0 blb2_0 vss 6.55f
cbl2_1 bl2_1 vss 9.2f $ 16 cells: access junctions 4.4 fF, wire 4.8 fF
cblb2_1 blb2_1 vss 9.2f
cbl2_2 bl2_2 vss 9.2f
cblb2_2 blb2_2 vss 9.2f
cbl2_3 bl2_3 vss 9.2f
cblb2_3 blb2_3 vss 9.2f
cw_dl2 dl2 vss 5f $ as pucram_slice
cw_dlb2 dlb2 vss 5f
cw_na2 na2 vss 6f $ as pucram_slice
cw_nb2 nb2 vss 6f
cw_wdl2 wdl2 vss 5f $ as the macro
cw_wdlb2 wdlb2 vss 5f
cw_q2 q2 vss 5f $ as the macro
cw_qb2 qb2 vss 5f

* group 3
vibl3 ibl3_s 0 pwl(0 {max(-inj3, 0)} 3.0n {max(-inj3, 0)} 3.1n 0 7.0n 0 7.1n {max(-inj3, 0)} 13.0n {max(-inj3, 0)} 13.1n 0)
viblb3 iblb3_s 0 pwl(0 {max(inj3, 0)} 3.0n {max(inj3, 0)} 3.1n 0 7.0n 0 7.1n {max(inj3, 0)} 13.0n {max(inj3, 0)} 13.1n 0)
xr_ibl3 ibl3_s ibl3 sky130_fd_pr__res_generic_po w=1 l=40
xr_iblb3 iblb3_s iblb3 sky130_fd_pr__res_generic_po w=1 l=40
xc_ibl3 bl3_0 ibl3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc_iblb3 blb3_0 iblb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xpre3_0 bl3_0 blb3_0 pre_b vdd pucram_precharge
xpre3_1 bl3_1 blb3_1 pre_b vdd pucram_precharge
xpre3_2 bl3_2 blb3_2 pre_b vdd pucram_precharge
xpre3_3 bl3_3 blb3_3 pre_b vdd pucram_precharge
xmux3 bl3_0 bl3_1 bl3_2 bl3_3 blb3_0 blb3_1 blb3_2 blb3_3 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 dl3 dlb3 wdl3 wdlb3 vdd vss pucram_colmux
xsa3 dl3 dlb3 sae pre_b cal calb q3 qb3 na3 nb3 vdd vss pucram_sa
xtrim3 na3 nb3 vss vss vss vss vdd vss vdd vss pucram_trim
xwdrv3 vss vss wdl3 wdlb3 vdd vss pucram_wdrv
xdout3 q3 qb3 dlat dout3 vdd vss pucram_dout
cbl3_0 bl3_0 vss 6.55f $ 9.2 fF less the injection unit
cblb3_0 blb3_0 vss 6.55f
cbl3_1 bl3_1 vss 9.2f $ 16 cells: access junctions 4.4 fF, wire 4.8 fF
cblb3_1 blb3_1 vss 9.2f
cbl3_2 bl3_2 vss 9.2f
cblb3_2 blb3_2 vss 9.2f
cbl3_3 bl3_3 vss 9.2f
cblb3_3 blb3_3 vss 9.2f
cw_dl3 dl3 vss 5f $ as pucram_slice
cw_dlb3 dlb3 vss 5f
cw_na3 na3 vss 6f $ as pucram_slice
cw_nb3 nb3 vss 6f
cw_wdl3 wdl3 vss 5f $ as the macro
cw_wdlb3 wdlb3 vss 5f
cw_q3 q3 vss 5f $ as the macro
cw_qb3 qb3 vss 5f

* the trims' stack middles (MIM on both sides, no DC path in the kit's models) start at the mean of their
* plates at code 16, cal = 0: enabled stacks (far plate on vss) at vdd / 2, disabled ones (far plate on the
* node) at vdd; from there each middle follows its plates as in the circuit
.ic v(xtrim0.mya0)={vdd/2} v(xtrim0.mya1)={vdd/2} v(xtrim0.mya2)={vdd/2} v(xtrim0.mya3)={vdd/2} v(xtrim0.mxb0)={vdd/2} v(xtrim0.mxb1)={vdd/2} v(xtrim0.mxb2)={vdd/2} v(xtrim0.mxb3)={vdd/2} v(xtrim0.mxa4)={vdd/2} v(xtrim0.myb4)={vdd/2} v(xtrim0.mxha)={vdd/2} v(xtrim0.myhb)={vdd/2}
.ic v(xtrim0.mxa0)={vdd} v(xtrim0.mxa1)={vdd} v(xtrim0.mxa2)={vdd} v(xtrim0.mxa3)={vdd} v(xtrim0.myb0)={vdd} v(xtrim0.myb1)={vdd} v(xtrim0.myb2)={vdd} v(xtrim0.myb3)={vdd} v(xtrim0.mya4)={vdd} v(xtrim0.mxb4)={vdd} v(xtrim0.myha)={vdd} v(xtrim0.mzhb)={vdd}
.ic v(xtrim1.mya0)={vdd/2} v(xtrim1.mya1)={vdd/2} v(xtrim1.mya2)={vdd/2} v(xtrim1.mya3)={vdd/2} v(xtrim1.mxb0)={vdd/2} v(xtrim1.mxb1)={vdd/2} v(xtrim1.mxb2)={vdd/2} v(xtrim1.mxb3)={vdd/2} v(xtrim1.mxa4)={vdd/2} v(xtrim1.myb4)={vdd/2} v(xtrim1.mxha)={vdd/2} v(xtrim1.myhb)={vdd/2}
.ic v(xtrim1.mxa0)={vdd} v(xtrim1.mxa1)={vdd} v(xtrim1.mxa2)={vdd} v(xtrim1.mxa3)={vdd} v(xtrim1.myb0)={vdd} v(xtrim1.myb1)={vdd} v(xtrim1.myb2)={vdd} v(xtrim1.myb3)={vdd} v(xtrim1.mya4)={vdd} v(xtrim1.mxb4)={vdd} v(xtrim1.myha)={vdd} v(xtrim1.mzhb)={vdd}
.ic v(xtrim2.mya0)={vdd/2} v(xtrim2.mya1)={vdd/2} v(xtrim2.mya2)={vdd/2} v(xtrim2.mya3)={vdd/2} v(xtrim2.mxb0)={vdd/2} v(xtrim2.mxb1)={vdd/2} v(xtrim2.mxb2)={vdd/2} v(xtrim2.mxb3)={vdd/2} v(xtrim2.mxa4)={vdd/2} v(xtrim2.myb4)={vdd/2} v(xtrim2.mxha)={vdd/2} v(xtrim2.myhb)={vdd/2}
.ic v(xtrim2.mxa0)={vdd} v(xtrim2.mxa1)={vdd} v(xtrim2.mxa2)={vdd} v(xtrim2.mxa3)={vdd} v(xtrim2.myb0)={vdd} v(xtrim2.myb1)={vdd} v(xtrim2.myb2)={vdd} v(xtrim2.myb3)={vdd} v(xtrim2.mya4)={vdd} v(xtrim2.mxb4)={vdd} v(xtrim2.myha)={vdd} v(xtrim2.mzhb)={vdd}
.ic v(xtrim3.mya0)={vdd/2} v(xtrim3.mya1)={vdd/2} v(xtrim3.mya2)={vdd/2} v(xtrim3.mya3)={vdd/2} v(xtrim3.mxb0)={vdd/2} v(xtrim3.mxb1)={vdd/2} v(xtrim3.mxb2)={vdd/2} v(xtrim3.mxb3)={vdd/2} v(xtrim3.mxa4)={vdd/2} v(xtrim3.myb4)={vdd/2} v(xtrim3.mxha)={vdd/2} v(xtrim3.myhb)={vdd/2}
.ic v(xtrim3.mxa0)={vdd} v(xtrim3.mxa1)={vdd} v(xtrim3.mxa2)={vdd} v(xtrim3.mxa3)={vdd} v(xtrim3.myb0)={vdd} v(xtrim3.myb1)={vdd} v(xtrim3.myb2)={vdd} v(xtrim3.myb3)={vdd} v(xtrim3.mya4)={vdd} v(xtrim3.mxb4)={vdd} v(xtrim3.myha)={vdd} v(xtrim3.mzhb)={vdd}

* dout loads as in the macro: a flop's D pin and 20 fF
xload0 vss dout0 vss vss vddb vddb lq0 sky130_fd_sc_hd__dfxtp_1
cload0 dout0 vss 20f
xload1 vss dout1 vss vss vddb vddb lq1 sky130_fd_sc_hd__dfxtp_1
cload1 dout1 vss 20f
xload2 vss dout2 vss vss vddb vddb lq2 sky130_fd_sc_hd__dfxtp_1
cload2 dout2 vss 20f
xload3 vss dout3 vss vss vddb vddb lq3 sky130_fd_sc_hd__dfxtp_1
cload3 dout3 vss 20f

.save v(pre_b) v(na1) v(nb1) v(na2) v(nb2) v(vdd) v(sae) v(xsa0.saep) v(xsa0.saet) v(q1) v(na0) v(nb0) v(dl0) v(dlb0) v(q0) v(qb0) v(dout1) v(dout2) v(dout3)
.save @m.xsa0.xmt.msky130_fd_pr__nfet_01v8[id]
.save @m.xsa0.xmpa.msky130_fd_pr__pfet_01v8[id] @m.xsa0.xmpb.msky130_fd_pr__pfet_01v8[id]
.save @m.xsa0.xmpa.msky130_fd_pr__pfet_01v8[vth] @m.xsa0.xmpb.msky130_fd_pr__pfet_01v8[vth]
* every node of amplifiers 0 and 1 and their trims, for the device ratings (measure/ratings.py reads them
* from ratings.raw with the devices' terminal lists)
.save v(xsa0.saex) v(xsa0.saep) v(xsa0.saeb) v(xsa0.saet) v(xsa0.tail) v(xsa0.pre) v(xsa0.saepb) v(dl0) v(dlb0) v(na0) v(nb0) v(q0) v(qb0) v(cal) v(calb) v(vss) v(vdd)
.save v(xtrim0.c0b) v(xtrim0.c1b) v(xtrim0.c2b) v(xtrim0.c3b) v(xtrim0.c4b) v(xtrim0.calb) v(xtrim0.fxa0) v(xtrim0.fya0) v(xtrim0.fxb0) v(xtrim0.fyb0) v(xtrim0.fxa1) v(xtrim0.fya1) v(xtrim0.fxb1) v(xtrim0.fyb1) v(xtrim0.fxa2) v(xtrim0.fya2)
.save v(xtrim0.fxb2) v(xtrim0.fyb2) v(xtrim0.fxa3) v(xtrim0.fya3) v(xtrim0.fxb3) v(xtrim0.fyb3) v(xtrim0.fxa4) v(xtrim0.fya4) v(xtrim0.fxb4) v(xtrim0.fyb4) v(xtrim0.fxha) v(xtrim0.fyha) v(xtrim0.fyhb) v(xtrim0.fzhb) v(xtrim0.mxa0) v(xtrim0.mya0)
.save v(xtrim0.mxb0) v(xtrim0.myb0) v(xtrim0.mxa1) v(xtrim0.mya1) v(xtrim0.mxb1) v(xtrim0.myb1) v(xtrim0.mxa2) v(xtrim0.mya2) v(xtrim0.mxb2) v(xtrim0.myb2) v(xtrim0.mxa3) v(xtrim0.mya3) v(xtrim0.mxb3) v(xtrim0.myb3) v(xtrim0.mxa4) v(xtrim0.mya4)
.save v(xtrim0.mxb4) v(xtrim0.myb4) v(xtrim0.mxha) v(xtrim0.myha) v(xtrim0.myhb) v(xtrim0.mzhb)
.save v(xsa1.saex) v(xsa1.saep) v(xsa1.saeb) v(xsa1.saet) v(xsa1.tail) v(xsa1.pre) v(xsa1.saepb) v(dl1) v(dlb1) v(na1) v(nb1) v(q1) v(qb1) v(cal) v(calb)
.save v(xtrim1.c0b) v(xtrim1.c1b) v(xtrim1.c2b) v(xtrim1.c3b) v(xtrim1.c4b) v(xtrim1.calb) v(xtrim1.fxa0) v(xtrim1.fya0) v(xtrim1.fxb0) v(xtrim1.fyb0) v(xtrim1.fxa1) v(xtrim1.fya1) v(xtrim1.fxb1) v(xtrim1.fyb1) v(xtrim1.fxa2) v(xtrim1.fya2)
.save v(xtrim1.fxb2) v(xtrim1.fyb2) v(xtrim1.fxa3) v(xtrim1.fya3) v(xtrim1.fxb3) v(xtrim1.fyb3) v(xtrim1.fxa4) v(xtrim1.fya4) v(xtrim1.fxb4) v(xtrim1.fyb4) v(xtrim1.fxha) v(xtrim1.fyha) v(xtrim1.fyhb) v(xtrim1.fzhb) v(xtrim1.mxa0) v(xtrim1.mya0)
.save v(xtrim1.mxb0) v(xtrim1.myb0) v(xtrim1.mxa1) v(xtrim1.mya1) v(xtrim1.mxb1) v(xtrim1.myb1) v(xtrim1.mxa2) v(xtrim1.mya2) v(xtrim1.mxb2) v(xtrim1.myb2) v(xtrim1.mxa3) v(xtrim1.mya3) v(xtrim1.mxb3) v(xtrim1.myb3) v(xtrim1.mxa4) v(xtrim1.mya4)
.save v(xtrim1.mxb4) v(xtrim1.myb4) v(xtrim1.mxha) v(xtrim1.myha) v(xtrim1.myhb) v(xtrim1.mzhb)
.tran 50p 30n

.control
set num_threads=1
run
let vsup = v(vdd)[0]
let half = vsup / 2
let tenth = vsup / 10
let it = @m.xsa0.xmt.msky130_fd_pr__nfet_01v8[id]
let ipass = abs(@m.xsa0.xmpa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xsa0.xmpb.msky130_fd_pr__pfet_01v8[id])
* each pass gate's source is the higher of its terminals; gap > 0 once sae is past that less |Vth|
let hia = v(dl0) + (v(na0) - v(dl0)) * (v(na0) gt v(dl0))
let hib = v(dlb0) + (v(nb0) - v(dlb0)) * (v(nb0) gt v(dlb0))
let gapa = v(xsa0.saep) - hia + abs(@m.xsa0.xmpa.msky130_fd_pr__pfet_01v8[vth])
let gapb = v(xsa0.saep) - hib + abs(@m.xsa0.xmpb.msky130_fd_pr__pfet_01v8[vth])
let lsplit = v(na0) - v(nb0)
let lcm = (v(na0) + v(nb0)) / 2
let isplit = v(dl0) - v(dlb0)
* read fire (cycle 2)
meas tran t_on_read when it=1u rise=1 td=10n
meas tran t_offa_read when gapa=0 rise=1 td=10n
meas tran t_offb_read when gapb=0 rise=1 td=10n
meas tran t_sae_read when v(sae)=$&half rise=1 td=10n
meas tran t_sae0_read when v(sae)=$&tenth rise=1 td=10n
meas tran ipa_read find ipass at=$&t_on_read
meas tran lsplit_read find lsplit at=$&t_on_read
meas tran lcm_read find lcm at=$&t_on_read
meas tran isplit_read find isplit at=$&t_sae0_read
* calibration fire (cycle 3)
meas tran t_on_cal when it=1u rise=1 td=20n
meas tran t_offa_cal when gapa=0 rise=1 td=20n
meas tran t_offb_cal when gapb=0 rise=1 td=20n
meas tran t_sae0_cal when v(sae)=$&tenth rise=1 td=20n
meas tran ipa_cal find ipass at=$&t_on_cal
meas tran lsplit_cal find lsplit at=$&t_on_cal
meas tran lcm_cal find lcm at=$&t_on_cal
meas tran isplit_cal find isplit at=$&t_sae0_cal
meas tran t_q1 when v(q1)=$&half rise=1 td=10n
* read history (cycle 1's fires, at the end of the low half that follows)
meas tran t_pre_end when v(pre_b)=$&tenth rise=1 td=10n
let lsplit1 = v(na1) - v(nb1)
let lsplit2 = v(na2) - v(nb2)
meas tran hist1 find lsplit1 at=$&t_pre_end
meas tran hist2 find lsplit2 at=$&t_pre_end
meas tran na1_end find v(na1) at=$&t_pre_end
meas tran nb1_end find v(nb1) at=$&t_pre_end
* reads of both data on groups 1 to 3 (dout after the measured read)
meas tran d1 find v(dout1) at=16.5n
meas tran d2 find v(dout2) at=16.5n
meas tran d3 find v(dout3) at=16.5n
let off_read = t_offa_read + (t_offb_read - t_offa_read) * (t_offb_read gt t_offa_read)
let off_cal = t_offa_cal + (t_offb_cal - t_offa_cal) * (t_offb_cal gt t_offa_cal)
let float_read_ps = (t_on_read - off_read) * 1e12
let float_cal_ps = (t_on_cal - off_cal) * 1e12
let margin_ps = float_read_ps + (float_cal_ps - float_read_ps) * (float_cal_ps lt float_read_ps)
let float_ps = float_read_ps + (float_cal_ps - float_read_ps) * (float_cal_ps gt float_read_ps)
let pass_at_tail_ua = ipa_read * 1e6
let pass_at_tail_ua = pass_at_tail_ua + (ipa_cal * 1e6 - pass_at_tail_ua) * (ipa_cal gt ipa_read)
let break_ps = (t_on_read - t_sae_read) * 1e12
let resolve_ps = (t_q1 - t_sae_read) * 1e12
let read_right = (d1 gt half) + (d2 lt half) + (d3 gt half)
let lsplit_read_mv = lsplit_read * 1e3
let lsplit_cal_mv = lsplit_cal * 1e3
let lcm_read_mv = (lcm_read - vsup) * 1e3
let lcm_cal_mv = (lcm_cal - vsup) * 1e3
let isplit_read_mv = isplit_read * 1e3
let isplit_cal_mv = isplit_cal * 1e3
let history_uv = (hist1 - hist2) * 1e6
let restore_mv = (na1_end - vsup) * 1e3
let restore_mv = restore_mv + ((nb1_end - vsup) * 1e3 - restore_mv) * (abs(nb1_end - vsup) gt abs(na1_end - vsup))
print pass_at_tail_ua margin_ps float_ps float_read_ps float_cal_ps break_ps resolve_ps read_right
print lsplit_read_mv lsplit_cal_mv lcm_read_mv lcm_cal_mv isplit_read_mv isplit_cal_mv
let lcm_diff_mv = abs(lcm_read_mv - lcm_cal_mv)
print history_uv restore_mv lcm_diff_mv
set filetype=ascii
write ratings.raw
.endc
.end
