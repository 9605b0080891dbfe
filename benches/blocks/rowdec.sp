pucram rowdec bench: word-line rise after wlen on the array's real load, wlen gating, decoder leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/pucram_halfcell.spice
.include ../../cells/pucram_bitcell.spice
.include ../../cells/pucram_array.spice
.include ../../cells/pucram_rowdec.spice
.param vdd=1.8 $ hand runs; signoff sets it per corner

* Timeline: 0 to 10 ns all inputs static (decoder leakage, address 0, wlen low). Then 32 cycles of 4 ns
* counting rows 0..15 twice: the address moves at the cycle start, wlen is high from 1.0 to 2.5 ns.
* First pass writes 1 into every cell (blb low); second pass reads (bitlines high) and is timed.

* supplies: decoder alone on vddd so its current is its own
vsupply vdd 0 {vdd}
vdec vddd 0 {vdd}
vbuf vddb 0 {vdd}

* inputs, each from a buf_2 on vddb fed by a 100 ps edge source
va0 a0_in 0 pulse(0 {vdd} 14n 0.1n 0.1n 3.9n 8n)
va1 a1_in 0 pulse(0 {vdd} 18n 0.1n 0.1n 7.9n 16n)
va2 a2_in 0 pulse(0 {vdd} 26n 0.1n 0.1n 15.9n 32n)
va3 a3_in 0 pulse(0 {vdd} 42n 0.1n 0.1n 31.9n 64n)
vwlen wlen_in 0 pulse(0 {vdd} 11n 0.1n 0.1n 1.4n 4n)
vblb blb_in 0 pwl(0 0 74n 0 74.1n {vdd})
xba0 a0_in 0 0 vddb vddb a0 sky130_fd_sc_hd__buf_2
xba1 a1_in 0 0 vddb vddb a1 sky130_fd_sc_hd__buf_2
xba2 a2_in 0 0 vddb vddb a2 sky130_fd_sc_hd__buf_2
xba3 a3_in 0 0 vddb vddb a3 sky130_fd_sc_hd__buf_2
xbwlen wlen_in 0 0 vddb vddb wlen sky130_fd_sc_hd__buf_2
* estimated wire the top puts on these nets
cwa0 a0 0 20f
cwa1 a1 0 20f
cwa2 a2 0 20f
cwa3 a3 0 20f
cwwlen wlen 0 30f

* bitlines: every bl and every blb of the array tied to one node each, held by a buf_2
xbbl vddb 0 0 vddb vddb bl sky130_fd_sc_hd__buf_2
xbblb blb_in 0 0 vddb vddb blb sky130_fd_sc_hd__buf_2

xdut a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddd 0 pucram_rowdec
xarray bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl
+ blb blb blb blb blb blb blb blb blb blb blb blb blb blb blb blb
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 pucram_array

.save v(vdd) v(wlen) i(vdec)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
.save v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
* the diagonal cells (row r, column r): one a row and one a column
.save v(xarray.x_r0_c0.q) v(xarray.x_r0_c0.qb) v(xarray.x_r1_c1.q) v(xarray.x_r1_c1.qb)
.save v(xarray.x_r2_c2.q) v(xarray.x_r2_c2.qb) v(xarray.x_r3_c3.q) v(xarray.x_r3_c3.qb)
.save v(xarray.x_r4_c4.q) v(xarray.x_r4_c4.qb) v(xarray.x_r5_c5.q) v(xarray.x_r5_c5.qb)
.save v(xarray.x_r6_c6.q) v(xarray.x_r6_c6.qb) v(xarray.x_r7_c7.q) v(xarray.x_r7_c7.qb)
.save v(xarray.x_r8_c8.q) v(xarray.x_r8_c8.qb) v(xarray.x_r9_c9.q) v(xarray.x_r9_c9.qb)
.save v(xarray.x_r10_c10.q) v(xarray.x_r10_c10.qb) v(xarray.x_r11_c11.q) v(xarray.x_r11_c11.qb)
.save v(xarray.x_r12_c12.q) v(xarray.x_r12_c12.qb) v(xarray.x_r13_c13.q) v(xarray.x_r13_c13.qb)
.save v(xarray.x_r14_c14.q) v(xarray.x_r14_c14.qb) v(xarray.x_r15_c15.q) v(xarray.x_r15_c15.qb)

.control
set num_threads=1
tran 5p 138n
let supply = v(vdd)[0]
let v50 = 0.5*supply
let v90 = 0.9*supply
let v10 = 0.1*supply
* decoder leakage, inputs static before the first edge
meas tran ileak avg i(vdec) from=5n to=9.5n
let i_leak_na = -ileak*1e9
* word-line rise: wlen 50 % to the row's word line at 90 %, second pass (read), every row
let t_wl = 0
let t_wl_fall = 0
let wl_off = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let kr = $r + 17
  let kf = $r + 17
  meas tran trise trig v(wlen) val=$&v50 rise=$&kr targ v(wl$r) val=$&v90 rise=2
  meas tran tfall trig v(wlen) val=$&v50 fall=$&kf targ v(wl$r) val=$&v10 fall=2
  let t_wl = (trise > t_wl) ? trise : t_wl
  let t_wl_fall = (tfall > t_wl_fall) ? tfall : t_wl_fall
* any other time: the row must stay off (its own cycles are 10+4r and 74+4r ns)
  let ta = 10n + 4n*$r
  let tb = ta + 4n
  let tc = ta + 64n
  let td = tc + 4n
  meas tran off1 max v(wl$r) from=0 to=$&ta
  meas tran off2 max v(wl$r) from=$&tb to=$&tc
  let wl_off = (off1 > wl_off) ? off1 : wl_off
  let wl_off = (off2 > wl_off) ? off2 : wl_off
  if $r < 15
    meas tran off3 max v(wl$r) from=$&td to=138n
    let wl_off = (off3 > wl_off) ? off3 : wl_off
  end
end
* stored data after the write pass: every diagonal cell holds 1 at a full level
let cells_midrail = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran dq find v(xarray.x_r$r\_c$r.q) at=137n
  meas tran dqb find v(xarray.x_r$r\_c$r.qb) at=137n
  if (dq - dqb) < 0.8*supply
    let cells_midrail = cells_midrail + 1
  end
end
let t_wl_ns = t_wl*1e9
let t_wl_fall_ns = t_wl_fall*1e9
let wl_off_mv = wl_off*1e3
echo "t_wl_ns = $&t_wl_ns"
echo "t_wl_fall_ns = $&t_wl_fall_ns"
echo "wl_off_mv = $&wl_off_mv"
echo "cells_midrail = $&cells_midrail"
echo "i_leak_na = $&i_leak_na"
quit
.endc
.end
