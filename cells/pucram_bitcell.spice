* pucram 6T bitcell: two cross-coupled half-cells
.subckt pucram_bitcell bl blb wl vdd vss
* bl side: q, true data
x1 q qb bl wl vdd vss pucram_halfcell
* blb side: qb
x2 qb q blb wl vdd vss pucram_halfcell
.ends pucram_bitcell
