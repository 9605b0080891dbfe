pucram sa bench: break before make, pass-gate current as the tail turns on, in a read and in a calibration fire
* Hand-written. Four amplifiers with their trims and dout latches, as in the macro, fired by the
* sense-enable chain; amplifier 0 is measured. The tail "turns on" when its drain current rises
* through 1 uA; the figure is the larger pass-gate current (either side) at that moment, in uA.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/pucram_sa.spice
.include ../../cells/pucram_trim.spice
.include ../../cells/pucram_dout.spice
.include ../../cells/pucram_saedly.spice
.param vdd=1.8 $ hand runs; signoff sets it per corner

vdd vdd 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}

* Timeline, two 10 ns cycles: precharge (pre_b low) to 2 ns, fire at 2.2 ns, fire ends at 6 ns,
* precharge again from 7 ns; cycle 2 repeats it with cal high (inputs shorted), as a calibration fire.
vpre pre_in 0 pulse(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)
vfire fire_in 0 pulse(0 {vdd} 2.2n 0.1n 0.1n 3.7n 10n)
vcal cal_in 0 pwl(0 0 10n 0 10.1n {vdd})
xbpre pre_in vss vss vddb vddb pre_b sky130_fd_sc_hd__buf_4
xbfire fire_in vss vss vddb vddb fire sky130_fd_sc_hd__buf_2
xbcal cal_in vss vss vddb vddb cal sky130_fd_sc_hd__buf_2
xbcalb cal_in vss vss vddb vddb calb sky130_fd_sc_hd__inv_2
cw_pre pre_b vss 100f $ pre_b's wire in the macro; the 16 precharges it also drives there are left out, so pre_b moves faster here than in the macro
cw_cal cal vss 40f $ as the macro
cw_calb calb vss 40f $ as the macro

* sense-enable chain and the dout latch enable (ctrl's dlat follows sae through two inverters)
xsaedly fire sae vdd vss pucram_saedly
cw_sae sae vss 60f $ sae's wire in the macro
xbdlat sae vss vss vdd vdd dlat sky130_fd_sc_hd__buf_2
cw_dlat dlat vss 40f $ as the macro

* data lines: dl at vdd, dlb 30 mV lower, each through about 2 kOhm of poly (the column mux and
* bitline's impedance) and the macro's 5 fF of wire plus a bitline's 9.2 fF; the pass-gate and tail
* currents are read from the devices themselves (@m...[id]), with no ammeter in the circuit
vsdl sdl 0 {vdd}
vsdlb sdlb 0 {vdd-0.03}
xr_dl0 sdl dl0 sky130_fd_pr__res_generic_po w=1 l=40
xr_dlb0 sdlb dlb0 sky130_fd_pr__res_generic_po w=1 l=40
c_dl0 dl0 vss 14.2f
c_dlb0 dlb0 vss 14.2f
xr_dl1 sdl dl1 sky130_fd_pr__res_generic_po w=1 l=40
xr_dlb1 sdlb dlb1 sky130_fd_pr__res_generic_po w=1 l=40
c_dl1 dl1 vss 14.2f
c_dlb1 dlb1 vss 14.2f
xr_dl2 sdl dl2 sky130_fd_pr__res_generic_po w=1 l=40
xr_dlb2 sdlb dlb2 sky130_fd_pr__res_generic_po w=1 l=40
c_dl2 dl2 vss 14.2f
c_dlb2 dlb2 vss 14.2f
xr_dl3 sdl dl3 sky130_fd_pr__res_generic_po w=1 l=40
xr_dlb3 sdlb dlb3 sky130_fd_pr__res_generic_po w=1 l=40
c_dl3 dl3 vss 14.2f
c_dlb3 dlb3 vss 14.2f

* the four amplifiers with their trims at code 16 and latch wire, and their dout latches
xsa0 dl0 dlb0 sae pre_b cal calb q0 qb0 na0 nb0 vdd vss pucram_sa
xtrim0 na0 nb0 vss vss vss vss vdd cal vdd vss pucram_trim
cw_na0 na0 vss 6f
cw_nb0 nb0 vss 6f
xdout0 q0 qb0 dlat dout0 vdd vss pucram_dout
xsa1 dl1 dlb1 sae pre_b cal calb q1 qb1 na1 nb1 vdd vss pucram_sa
xtrim1 na1 nb1 vss vss vss vss vdd cal vdd vss pucram_trim
cw_na1 na1 vss 6f
cw_nb1 nb1 vss 6f
xdout1 q1 qb1 dlat dout1 vdd vss pucram_dout
xsa2 dl2 dlb2 sae pre_b cal calb q2 qb2 na2 nb2 vdd vss pucram_sa
xtrim2 na2 nb2 vss vss vss vss vdd cal vdd vss pucram_trim
cw_na2 na2 vss 6f
cw_nb2 nb2 vss 6f
xdout2 q2 qb2 dlat dout2 vdd vss pucram_dout
xsa3 dl3 dlb3 sae pre_b cal calb q3 qb3 na3 nb3 vdd vss pucram_sa
xtrim3 na3 nb3 vss vss vss vss vdd cal vdd vss pucram_trim
cw_na3 na3 vss 6f
cw_nb3 nb3 vss 6f
xdout3 q3 qb3 dlat dout3 vdd vss pucram_dout
* dout loads as in the macro: a flop's D pin and 20 fF
xload0 vss dout0 vss vss vddb vddb lq0 sky130_fd_sc_hd__dfxtp_1
cload0 dout0 vss 20f
xload1 vss dout1 vss vss vddb vddb lq1 sky130_fd_sc_hd__dfxtp_1
cload1 dout1 vss 20f
xload2 vss dout2 vss vss vddb vddb lq2 sky130_fd_sc_hd__dfxtp_1
cload2 dout2 vss 20f
xload3 vss dout3 vss vss vddb vddb lq3 sky130_fd_sc_hd__dfxtp_1
cload3 dout3 vss 20f

.save v(vdd) v(sae) v(xsa0.saet) v(na0) v(nb0) v(dl0) v(dlb0) v(q0) v(qb0)
.save @m.xsa0.xmt.msky130_fd_pr__nfet_01v8[id] @m.xsa0.xmpa.msky130_fd_pr__pfet_01v8[id] @m.xsa0.xmpb.msky130_fd_pr__pfet_01v8[id]
.tran 10p 20n

.control
set num_threads=1
run
let it = @m.xsa0.xmt.msky130_fd_pr__nfet_01v8[id]
let ipass = abs(@m.xsa0.xmpa.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xsa0.xmpb.msky130_fd_pr__pfet_01v8[id])
let half = v(vdd)[0] / 2
* read fire (cycle 1) and calibration fire (cycle 2)
meas tran t_on_read when it=1u rise=1
meas tran t_on_cal when it=1u rise=1 td=10n
meas tran t_sae_read when v(sae)=$&half rise=1
meas tran ipa_read find ipass at=$&t_on_read
meas tran ipa_cal find ipass at=$&t_on_cal
meas tran ipass_peak max ipass from=1n to=2.1n
meas tran q_read find v(q0) at=5.5n
let pass_at_tail_ua = ipa_read * 1e6
let pass_at_tail_ua = pass_at_tail_ua + (ipa_cal * 1e6 - pass_at_tail_ua) * (ipa_cal gt ipa_read)
let break_ps = (t_on_read - t_sae_read) * 1e12
let pass_peak_ua = ipass_peak * 1e6
let read_right = q_read gt half
print pass_at_tail_ua break_ps pass_peak_ua read_right
.endc
.end
