pucram trim bench: offset at the carry and end codes, half-step bias, calibration search and held-code drift
* Hand-written. One sense amplifier with its trim, latch-node wire and dout latch, fired by the
* sense-enable chain as in the amplifier's bench, with the macro's three other amplifiers on sae.
* Offsets os = v(dl) - v(dlb) at sae (its 10 % rise) at which dout flips, found by a search in one
* transient that halts in each precharge half, where the control below sets the split and the code.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/pucram_sa.spice
.include ../../cells/pucram_trim.spice
.include ../../cells/pucram_dout.spice
.include ../../cells/pucram_saedly.spice
.param vdd=1.8 $ signoff sets it per corner
* reltol 1e-4, the offset bench's setting: on the far-plate trim and the 6.0/0.5 um latch pair every offset
* it prints lies within 0.053 mV of a run at 1e-5 at tt and 0.008 mV at ss, -40 C, and 1e-3 moves them by up
* to 1.6 mV (trim page, the bench's tolerance); ff and sf were not run at three tolerances
.option reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}
* amplifier 0 and its trim on a supply of their own, for the energy of a fire
vdda vdda 0 {vdd}

* Timeline, 10 ns cycles as in the macro: precharge low to 2.0 ns, fire at 2.2 ns, sae ends with the
* fire at 6.0 ns, precharge again from 7.0 ns. The control halts at 9.0 ns of each cycle, with na and
* nb held by the precharge, to change splits and codes for the next read.
vpre pre_in 0 pulse(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)
vfire fire_in 0 pulse(0 {vdd} 2.2n 0.1n 0.1n 3.7n 10n)
xbpre pre_in vss vss vddb vddb pre_b sky130_fd_sc_hd__buf_4
xbfire fire_in vss vss vddb vddb fire sky130_fd_sc_hd__buf_2
cw_pre pre_b vss 100f $ pre_b's wire in the macro

* amplifier short (cal, calb) and the trims' cal pin (tcal) from their own sources, so that a read can
* run with the half-step bias on; in the macro both are the controller's cal
vacal acal_src 0 dc 0
vtcal tcal_src 0 dc 0
xr_acal acal_src acal_in sky130_fd_pr__res_generic_po w=1 l=40
xc_acal acal_in vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xr_tcal tcal_src tcal_in sky130_fd_pr__res_generic_po w=1 l=40
xc_tcal tcal_in vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbcal acal_in vss vss vddb vddb cal sky130_fd_sc_hd__buf_2
xbcalb acal_in vss vss vddb vddb calb sky130_fd_sc_hd__inv_2
xbtcal tcal_in vss vss vddb vddb tcal sky130_fd_sc_hd__buf_2
cw_cal cal vss 40f $ as the macro
cw_calb calb vss 40f $ as the macro
cw_tcal tcal vss 40f $ as the macro's cal

* sense-enable chain and the dout latch enable (ctrl's dlat follows sae through two inverters)
xsaedly fire sae vdd vss pucram_saedly
cw_sae sae vss 60f $ sae's wire in the macro
xbdlat sae vss vss vdd vdd dlat sky130_fd_sc_hd__buf_2
cw_dlat dlat vss 40f $ as the macro

* code pins: a source, 2 kOhm of poly and 50 fF (a 0.1 ns edge) into an hd buffer, as the controller's
* outputs reach the trim
vc00 c00_src 0 dc 0
vc01 c01_src 0 dc 0
vc02 c02_src 0 dc 0
vc03 c03_src 0 dc 0
vc04 c04_src 0 dc {vdd}
xr_c00 c00_src c00_in sky130_fd_pr__res_generic_po w=1 l=40
xr_c01 c01_src c01_in sky130_fd_pr__res_generic_po w=1 l=40
xr_c02 c02_src c02_in sky130_fd_pr__res_generic_po w=1 l=40
xr_c03 c03_src c03_in sky130_fd_pr__res_generic_po w=1 l=40
xr_c04 c04_src c04_in sky130_fd_pr__res_generic_po w=1 l=40
xc_c00 c00_in vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc_c01 c01_in vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc_c02 c02_in vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc_c03 c03_in vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc_c04 c04_in vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xb_c00 c00_in vss vss vddb vddb code0_0 sky130_fd_sc_hd__buf_1
xb_c01 c01_in vss vss vddb vddb code0_1 sky130_fd_sc_hd__buf_1
xb_c02 c02_in vss vss vddb vddb code0_2 sky130_fd_sc_hd__buf_1
xb_c03 c03_in vss vss vddb vddb code0_3 sky130_fd_sc_hd__buf_1
xb_c04 c04_in vss vss vddb vddb code0_4 sky130_fd_sc_hd__buf_1

* data lines: one at vdd, the other lowered by the split, each through about 2 kOhm of poly (the column
* mux and bitline) with the macro's 5 fF of wire and a bitline's 9.2 fF
vsdl0 sdl0 0 dc {vdd}
vsdlb0 sdlb0 0 dc {vdd}
xr_dl0 sdl0 dl0 sky130_fd_pr__res_generic_po w=1 l=40
xr_dlb0 sdlb0 dlb0 sky130_fd_pr__res_generic_po w=1 l=40
c_dl0 dl0 vss 14.2f
c_dlb0 dlb0 vss 14.2f
* the other three amplifiers load sae and pre_b as in the macro; they read a fixed 100 mV split
vsdlx sdlx 0 dc {vdd-0.1}
xr_dl1 vdd dl1 sky130_fd_pr__res_generic_po w=1 l=40
xr_dlb1 sdlx dlb1 sky130_fd_pr__res_generic_po w=1 l=40
xr_dl2 vdd dl2 sky130_fd_pr__res_generic_po w=1 l=40
xr_dlb2 sdlx dlb2 sky130_fd_pr__res_generic_po w=1 l=40
xr_dl3 vdd dl3 sky130_fd_pr__res_generic_po w=1 l=40
xr_dlb3 sdlx dlb3 sky130_fd_pr__res_generic_po w=1 l=40
c_dl1 dl1 vss 14.2f
c_dlb1 dlb1 vss 14.2f
c_dl2 dl2 vss 14.2f
c_dlb2 dlb2 vss 14.2f
c_dl3 dl3 vss 14.2f
c_dlb3 dlb3 vss 14.2f

* the amplifier under test with its trim and latch wire (as the slice), its dout latch and the dout load
* of the macro (a flop's D pin and 20 fF); the other three amplifiers without trims
xsa0 dl0 dlb0 sae pre_b cal calb q0 qb0 na0 nb0 vdda vss pucram_sa
xtrim0 na0 nb0 code0_0 code0_1 code0_2 code0_3 code0_4 tcal vdda vss pucram_trim
cw_na0 na0 vss 9f $ as the slice
cw_nb0 nb0 vss 9f $ as the slice
xdout0 q0 qb0 dlat dout0 vdd vss pucram_dout
xload0 vss dout0 vss vss vddb vddb lq0 sky130_fd_sc_hd__dfxtp_1
cload0 dout0 vss 20f
xsa1 dl1 dlb1 sae pre_b cal calb q1 qb1 na1 nb1 vdd vss pucram_sa
xsa2 dl2 dlb2 sae pre_b cal calb q2 qb2 na2 nb2 vdd vss pucram_sa
xsa3 dl3 dlb3 sae pre_b cal calb q3 qb3 na3 nb3 vdd vss pucram_sa

* node capacitance: a second amplifier, trim and latch wire on the same code and cal pins, on a supply of
* their own, na lowered by 0.1 V through 2 kOhm of poly from 7.5 ns of every cycle (codes settled) and nb at
* vdd through the same. The copy amplifier's precharge is held off (pre_b high) and its sae low, with its data
* lines tied to its latch nodes: its pass gates are on and shorted, so na carries their channel and the data
* lines' junctions too, a little more than the floating node of a fire (node_ff errs high). The charge from
* vnac over the dip, over 0.1 V, is na's capacitance; the charge through the near units of na's twelve
* stacks (a disabled stack's plates move together and carry none) is that of the trim's enabled units on na
vddc vddc 0 {vdd}
vnac nac_src 0 pulse({vdd} {vdd-0.1} 7.5n 0.1n 0.1n 1.0n 10n)
vnbc nbc_src 0 dc {vdd}
xr_nac nac_src nac sky130_fd_pr__res_generic_po w=1 l=40
xr_nbc nbc_src nbc sky130_fd_pr__res_generic_po w=1 l=40
xsac nac nbc vss vddc vss vddc qc qbc nac nbc vddc vss pucram_sa
xtrimc nac nbc code0_0 code0_1 code0_2 code0_3 code0_4 tcal vddc vss pucram_trim
cw_nac nac vss 9f $ as the slice
cw_nbc nbc vss 9f $ as the slice

* the trims' stack middles (MIM on both sides, no DC path in the kit's models) start at the mean of their
* plates at code 16, cal = 0: enabled stacks (far plate on vss) at vdd / 2, disabled ones (far plate on the
* node) at vdd; from there each middle follows its plates as in the circuit
.ic v(xtrim0.mya0)={vdd/2} v(xtrim0.mya1)={vdd/2} v(xtrim0.mya2)={vdd/2} v(xtrim0.mya3)={vdd/2} v(xtrim0.mxb0)={vdd/2} v(xtrim0.mxb1)={vdd/2} v(xtrim0.mxb2)={vdd/2} v(xtrim0.mxb3)={vdd/2} v(xtrim0.mxa4)={vdd/2} v(xtrim0.myb4)={vdd/2} v(xtrim0.mxha)={vdd/2} v(xtrim0.myhb)={vdd/2}
.ic v(xtrim0.mxa0)={vdd} v(xtrim0.mxa1)={vdd} v(xtrim0.mxa2)={vdd} v(xtrim0.mxa3)={vdd} v(xtrim0.myb0)={vdd} v(xtrim0.myb1)={vdd} v(xtrim0.myb2)={vdd} v(xtrim0.myb3)={vdd} v(xtrim0.mya4)={vdd} v(xtrim0.mxb4)={vdd} v(xtrim0.myha)={vdd} v(xtrim0.mzhb)={vdd}
.ic v(xtrimc.mya0)={vdd/2} v(xtrimc.mya1)={vdd/2} v(xtrimc.mya2)={vdd/2} v(xtrimc.mya3)={vdd/2} v(xtrimc.mxb0)={vdd/2} v(xtrimc.mxb1)={vdd/2} v(xtrimc.mxb2)={vdd/2} v(xtrimc.mxb3)={vdd/2} v(xtrimc.mxa4)={vdd/2} v(xtrimc.myb4)={vdd/2} v(xtrimc.mxha)={vdd/2} v(xtrimc.myhb)={vdd/2}
.ic v(xtrimc.mxa0)={vdd} v(xtrimc.mxa1)={vdd} v(xtrimc.mxa2)={vdd} v(xtrimc.mxa3)={vdd} v(xtrimc.myb0)={vdd} v(xtrimc.myb1)={vdd} v(xtrimc.myb2)={vdd} v(xtrimc.myb3)={vdd} v(xtrimc.mya4)={vdd} v(xtrimc.mxb4)={vdd} v(xtrimc.myha)={vdd} v(xtrimc.mzhb)={vdd}

.save v(vdd) v(sae) v(dl0) v(dlb0) v(dout0) i(vdda) i(vnac)
.save @c.xtrimc.xcxa0n.c1[i] @c.xtrimc.xcya0n.c1[i] @c.xtrimc.xcxa1n.c1[i] @c.xtrimc.xcya1n.c1[i] @c.xtrimc.xcxa2n.c1[i] @c.xtrimc.xcya2n.c1[i] @c.xtrimc.xcxa3n.c1[i] @c.xtrimc.xcya3n.c1[i] @c.xtrimc.xcxa4n.c1[i] @c.xtrimc.xcya4n.c1[i] @c.xtrimc.xcxhan.c1[i] @c.xtrimc.xcyhan.c1[i]

.control
set num_threads=1
* one transient; it halts at 9 ns of each cycle (cycle k starts at 10k ns), with na and nb precharged
let cyc = 0
stop when time > 9n
tran 0.1n 4000n 0 0.2n
let vsup = v(vdd)[0]
let half = vsup / 2
let lvl_sae = 0.1 * vsup
* Slots, in order: code, trim cal, guess (applied split) = centre of slot base + k st, where st is the
* applied 16/17 step once known (3 mV before), the search's first step, and the data of the read before
* each judged read (1: dl wins by 150 mV, -1: dlb wins). The last decision is still on na and nb when
* the next read starts (precharge residue), so every judged read follows a read of known data. Slot 10
* repeats slot 0 after the far codes (order); slot 11 repeats it after reads that dlb won (history);
* slots 12 and 13 search the code the calibration search ends on, before and after 100 reads of
* alternating data.
let sl_code = 0 * vector(14)
let sl_tcal = 0 * vector(14)
let sl_base = 0 * vector(14)
let sl_k = 0 * vector(14)
let sl_w = 0 * vector(14) + 0.5e-3
let sl_pol = 0 * vector(14) + 1
let sl_code[0] = 16
let sl_base[0] = -1
let sl_w[0] = 1e-3
let sl_code[1] = 17
let sl_k[1] = -1
let sl_w[1] = 1e-3
let sl_code[2] = 15
let sl_k[2] = 1
let sl_code[3] = 8
let sl_k[3] = 8
let sl_w[3] = 2e-3
let sl_code[4] = 7
let sl_base[4] = 3
let sl_k[4] = 1
let sl_code[5] = 24
let sl_k[5] = -8
let sl_w[5] = 2e-3
let sl_code[6] = 23
let sl_base[6] = 5
let sl_k[6] = 1
let sl_code[7] = 0
let sl_k[7] = 16
let sl_w[7] = 2e-3
let sl_code[8] = 31
let sl_k[8] = -15
let sl_w[8] = 2e-3
let sl_code[9] = 16
let sl_tcal[9] = 1
let sl_k[9] = 0.5
let sl_code[10] = 16
let sl_w[10] = 0.3e-3
let sl_code[11] = 16
let sl_w[11] = 0.3e-3
let sl_pol[11] = -1
let sl_base[12] = -1
let sl_base[13] = 12
let sl_w[13] = 0.3e-3
let nslot = 14
let centre = 0 * vector(14)
let os = 0 * vector(14)
let valid = 0 * vector(14)
let cna = 0 * vector(14)
let cen = 0 * vector(14)
let st = 3e-3
let code = 16
let res_end = 0.1e-3
let max_reads = 16
let nbad = 0
let qa = 0
let si = 0
while si lt nslot
  if si eq 12
    * the calibration search, as pucram_cal: from code 16, each trial bit kept while sa_q = 0, with
    * the amplifier's inputs shorted and the half-step bias on; one fire a trial (no noise in these runs)
    alter vsdl0 dc = $&vsup
    alter vsdlb0 dc = $&vsup
    alter vacal dc = $&vsup
    alter vtcal dc = $&vsup
    let code = 16
    let bit = 16
    while bit ge 1
      let b = 0
      while b lt 5
        let lv = vsup * (floor(code / 2^b) - 2 * floor(code / 2^(b + 1)))
        alter vc0$&b dc = $&lv
        let b = b + 1
      end
      let cyc = cyc + 1
      let t_stop = cyc * 10n + 9n
      delete all
      stop when time > $&t_stop
      resume
      let t_q = cyc * 10n + 6.8n
      meas tran q find v(dout0) at=$&t_q
      let code = code - bit * (q gt half) + (bit / 2) * (bit gt 1)
      let bit = (bit gt 1) * bit / 2
    end
    alter vacal dc = 0
    let cal_code = code
    echo "calibration search ends on code $&cal_code"
  end
  if si eq 13
    * 100 reads of alternating data, 150 mV applied either way
    let r = 0
    while r lt 100
      let lv = vsup - 0.15
      if r - 2 * floor(r / 2) gt 0
        alter vsdl0 dc = $&lv
        alter vsdlb0 dc = $&vsup
      else
        alter vsdl0 dc = $&vsup
        alter vsdlb0 dc = $&lv
      end
      let cyc = cyc + 1
      let t_stop = cyc * 10n + 9n
      delete all
      stop when time > $&t_stop
      resume
      if r eq 50
        * supply charge of the amplifier and its trim over one whole cycle, from the halt in the last
        * precharge to this one: a read (dlb low) and the precharges around it. The run stands at 9 ns of
        * this cycle, so a window that ran on to 11 ns missed the last 2 ns of the precharge (91 fJ at tt)
        let t_a = cyc * 10n - 1n
        let t_b = cyc * 10n + 9n
        meas tran qa integ i(vdda) from=$&t_a to=$&t_b
      end
      let r = r + 1
    end
  end
  if si lt 12
    let code = sl_code[si]
  end
  let tc = sl_tcal[si] * vsup
  alter vtcal dc = $&tc
  let b = 0
  while b lt 5
    let lv = vsup * (floor(code / 2^b) - 2 * floor(code / 2^(b + 1)))
    alter vc0$&b dc = $&lv
    let b = b + 1
  end
  let kb = sl_base[si]
  let guess = (kb ge 0) * (centre[kb * (kb ge 0)] + sl_k[si] * st)
  * the search: from the guess, steps doubling until both answers are seen, then halving until the
  * splits at sae either side of the flip are within res_end (or the applied ones are)
  let lo = guess
  let hi = guess
  let slo = 0
  let shi = 0
  let cl = 0
  let ch = 0
  let dn = 0
  let bad = 0
  let w = sl_w[si]
  let lcond = vsup - 0.15
  let r = 0
  while (dn lt 1) * (r lt max_reads) gt 0
    if sl_pol[si] gt 0
      alter vsdl0 dc = $&vsup
      alter vsdlb0 dc = $&lcond
    else
      alter vsdl0 dc = $&lcond
      alter vsdlb0 dc = $&vsup
    end
    let cyc = cyc + 1
    let t_stop = cyc * 10n + 9n
    delete all
    stop when time > $&t_stop
    resume
    let both = cl * ch
    let d = both * (lo + hi) / 2 + (1 - both) * ((1 - cl) * (1 - ch) * guess + cl * (1 - ch) * (lo + w) + (1 - cl) * ch * (hi - w))
    let w = w * (1 + (1 - both) * ((cl + ch) gt 0))
    let lv = vsup - (d lt 0) * (-d)
    alter vsdl0 dc = $&lv
    let lv = vsup - (d gt 0) * d
    alter vsdlb0 dc = $&lv
    let cyc = cyc + 1
    let t_stop = cyc * 10n + 9n
    delete all
    stop when time > $&t_stop
    resume
    let t_from = cyc * 10n + 1n
    let t_q = cyc * 10n + 6.8n
    meas tran t_sae when v(sae)=$&lvl_sae rise=1 td=$&t_from
    let fired = (t_sae gt t_from) * (t_sae lt t_q)
    let pair = v(dl0) - v(dlb0)
    meas tran sp find pair at=$&t_sae
    meas tran q find v(dout0) at=$&t_q
    let won = q gt half
    let hi = hi + (d - hi) * won
    let shi = shi + (sp - shi) * won
    let ch = ch + (1 - ch) * won
    let lo = lo + (d - lo) * (1 - won)
    let slo = slo + (sp - slo) * (1 - won)
    let cl = cl + (1 - cl) * (1 - won)
    let bad = bad + 1 - fired
    let dn = cl * ch * (((shi - slo) le res_end) + ((hi - lo) le res_end) gt 0)
    let r = r + 1
  end
  * na's capacitance and the trim's enabled part of it at this slot's code, over the last cycle's dip
  let t_ca = cyc * 10n + 7.4n
  let t_cb = cyc * 10n + 8.6n
  meas tran qc integ i(vnac) from=$&t_ca to=$&t_cb
  let cna[si] = qc / 0.1 * 1e15
  let ien = @c.xtrimc.xcxa0n.c1[i] + @c.xtrimc.xcya0n.c1[i] + @c.xtrimc.xcxa1n.c1[i] + @c.xtrimc.xcya1n.c1[i] + @c.xtrimc.xcxa2n.c1[i] + @c.xtrimc.xcya2n.c1[i]
  let ien = ien + @c.xtrimc.xcxa3n.c1[i] + @c.xtrimc.xcya3n.c1[i] + @c.xtrimc.xcxa4n.c1[i] + @c.xtrimc.xcya4n.c1[i] + @c.xtrimc.xcxhan.c1[i] + @c.xtrimc.xcyhan.c1[i]
  meas tran qe integ ien from=$&t_ca to=$&t_cb
  let cen[si] = qe / 0.1 * 1e15
  let centre[si] = (lo + hi) / 2
  let os[si] = (slo + shi) / 2 * 1000
  let valid[si] = dn * (bad eq 0)
  let nbad = nbad + 1 - valid[si]
  if si eq 1
    let st = centre[0] - centre[1]
  end
  let e1 = os[si]
  echo "slot $&si code $&code: $&e1 mV after $&r reads"
  let si = si + 1
end

* figures; a search that did not end, or a read without a fire, counts in search_failures
let search_failures = nbad
let os0_mv = os[7]
let os7_mv = os[4]
let os8_mv = os[3]
let os15_mv = os[2]
let os16_mv = os[0]
let os17_mv = os[1]
let os23_mv = os[6]
let os24_mv = os[5]
let os31_mv = os[8]
let mean_step_mv = (os0_mv - os31_mv) / 31
let step_7_8_mv = os7_mv - os8_mv
let step_15_16_mv = os15_mv - os16_mv
let step_16_17_mv = os16_mv - os17_mv
let step_23_24_mv = os23_mv - os24_mv
let ratio_7_8 = step_7_8_mv / mean_step_mv
let ratio_15_16 = step_15_16_mv / mean_step_mv
let ratio_23_24 = step_23_24_mv / mean_step_mv
let trim_step_mv = abs(step_7_8_mv)
let trim_step_mv = trim_step_mv + (abs(step_15_16_mv) - trim_step_mv) * (abs(step_15_16_mv) gt trim_step_mv)
let trim_step_mv = trim_step_mv + (abs(step_16_17_mv) - trim_step_mv) * (abs(step_16_17_mv) gt trim_step_mv)
let trim_step_mv = trim_step_mv + (abs(step_23_24_mv) - trim_step_mv) * (abs(step_23_24_mv) gt trim_step_mv)
let range_down_mv = os0_mv - os16_mv
let range_up_mv = os16_mv - os31_mv
let half_step_mv = os[9] - os16_mv
let half_ratio = half_step_mv / mean_step_mv
let carry_dev = abs(ratio_7_8 - 1)
let carry_dev = carry_dev + (abs(ratio_15_16 - 1) - carry_dev) * (abs(ratio_15_16 - 1) gt carry_dev)
let carry_dev = carry_dev + (abs(ratio_23_24 - 1) - carry_dev) * (abs(ratio_23_24 - 1) gt carry_dev)
* signed: code 16 again after the far codes, after reads that dlb won, and at the held code after 100 reads
let order_signed_mv = os[10] - os16_mv
let history_mv = os[11] - os16_mv
let held_signed_mv = os[13] - os[12]
let order_mv = abs(order_signed_mv)
let held_drift_mv = abs(held_signed_mv)
let cal_offset_mv = abs(os[12])
let fire_energy_fj = -qa * vsup * 1e15
* na's capacitance (amplifier, trim and wire) and the trim's enabled units on na at codes 16, 0 (na
* light) and 31 (na heavy), fF; node_ff and enabled_ff the largest of the three
let node16_ff = cna[0]
let node0_ff = cna[7]
let node31_ff = cna[8]
let en16_ff = cen[0]
let en0_ff = cen[7]
let en31_ff = cen[8]
let node_ff = node16_ff
let node_ff = node_ff + (node0_ff - node_ff) * (node0_ff gt node_ff)
let node_ff = node_ff + (node31_ff - node_ff) * (node31_ff gt node_ff)
let enabled_ff = en16_ff
let enabled_ff = enabled_ff + (en0_ff - enabled_ff) * (en0_ff gt enabled_ff)
let enabled_ff = enabled_ff + (en31_ff - enabled_ff) * (en31_ff gt enabled_ff)
print search_failures
print os0_mv os7_mv os8_mv os15_mv os16_mv os17_mv os23_mv os24_mv os31_mv
print mean_step_mv step_7_8_mv step_15_16_mv step_16_17_mv step_23_24_mv
print ratio_7_8 ratio_15_16 ratio_23_24 carry_dev trim_step_mv range_down_mv range_up_mv
print half_step_mv half_ratio order_signed_mv order_mv history_mv cal_code cal_offset_mv
print held_signed_mv held_drift_mv fire_energy_fj
print node16_ff node0_ff node31_ff node_ff en16_ff en0_ff en31_ff enabled_ff
.endc
.end
