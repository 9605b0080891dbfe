pucram snm: read and hold butterflies of two half-cells, write trip of one bitcell
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 $ hand runs; signoff sets it per corner
.include ../cells/pucram_halfcell.spice
.include ../cells/pucram_bitcell.spice

* supply
vsupply vdd 0 {vdd}

* open loop: both inverters see the swept input
vinput in 0 0
vword wl 0 {vdd}
vbit bl 0 {vdd}
vbitb blb 0 {vdd}
xleft outl in bl wl vdd 0 pucram_halfcell
xright outr in blb wl vdd 0 pucram_halfcell

* write trip: a closed bitcell storing 1, bl swept down
vwriteword wwl 0 {vdd}
vwritebit wbl 0 {vdd}
vwritebitb wblb 0 {vdd}
xcell wbl wblb wwl vdd 0 pucram_bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.save v(outl) v(outr) v(xcell.q) v(xcell.qb) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let supply = v(vdd)
set top = "$&supply"
* read: word line and bitlines at vdd
dc vinput 0 $top 2m
wrdata snm_read.txt v(outl) v(outr)
* write trip from the stored 1; below 0 V shows a failed write
dc vwritebit $top -0.3 -2m
wrdata snm_write.txt v(xcell.q) v(xcell.qb)
* hold: word line low
alter vword dc=0
dc vinput 0 $top 2m
wrdata snm_hold.txt v(outl) v(outr)
.endc
.end
