* pucram_slice: one column group: 4 precharges, the 4:1 column mux, the sense amplifier and its trim
* Hand-written. Estimated wire of the nets inside the slice sits here, the level above its blocks;
* the drawn slice loses these capacitors to its extraction.
.subckt pucram_slice bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3
+ wdl wdlb pre_b sae cal calb code0 code1 code2 code3 code4 q qb vdd vss
* one precharge per bitline pair
xpre0 bl0 blb0 pre_b vdd pucram_precharge
xpre1 bl1 blb1 pre_b vdd pucram_precharge
xpre2 bl2 blb2 pre_b vdd pucram_precharge
xpre3 bl3 blb3 pre_b vdd pucram_precharge
* column mux: bitlines to the data lines (read) and the write lines to the bitlines (write)
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 rsel0 rsel1 rsel2 rsel3 wsel0 wsel1 wsel2 wsel3 dl dlb wdl wdlb vdd vss pucram_colmux
* sense amplifier and its trim on the latch nodes
xsa dl dlb sae pre_b cal calb q qb na nb vdd vss pucram_sa
xtrim na nb code0 code1 code2 code3 code4 cal vdd vss pucram_trim
* estimated wire
cw_dl dl vss 5f $ mux to amplifier, about 30 um of metal 2
cw_dlb dlb vss 5f $ twin of cw_dl
cw_na na vss 9f $ latch to the trim's 28 switches: about 70 um of metal 2 along two rows of seven units, and the stub to the amplifier
cw_nb nb vss 9f $ twin of cw_na
.ends pucram_slice
