# Power by block

`make power` runs the power bench (benches/power.sp, typed out by benches/gen_benches.py) at tt
through `signoff sim`. It is the macro's netlist with each block's vdd pin fed through a 0 V source
of its own, in test mode at code 16 (the held codes, without the search), then the macro bench's
16 alternating read and write cycles on the stated cell pattern. No row reads it, so CI leaves it
out.

Figures from the schematic: one `make power` run at tt, 1.8 V, 27 C, on the tree of commit 9f6f846
(series-stack trim, 2.0/0.15 um pass gates with their dummies, 3.0 um tail, the sense-enable chain's
poly delay); averages over the alternating window:

| block | uW | share |
|---|---|---|
| slices (precharge, colmux, sense amplifier, trim, x4) | 274.3 | 40 % |
| ctrl (cycle timing; drives pre_b, wlen, wen, dlat, calb) | 161.2 | 24 % |
| input flops (x12) | 91.1 | 13 % |
| wdrv (x4) | 36.7 | 5 % |
| saedly (sense-enable chain) | 34.4 | 5 % |
| coldec | 33.7 | 5 % |
| rowdec | 31.1 | 5 % |
| dout (x4) | 18.8 | 3 % |
| array (cell supply only; the bitline charge comes through the precharge) | 1.7 | 0 % |
| controller (hd cells, clock gated) | 1.2 | 0 % |
| total (sum of the blocks) | 684.1 | |

The limit is 250 uW. The amplifiers with their trims take about 108 uW of the slices' 274 (541 fJ a
read at tt in the trim bench, four amplifiers every other cycle), the rest of the slices is the
bitlines and their precharge. The previous far-plate trim drew 305 uW in the slices (716 uW in all).
The next repairs are the cycle timing's: a word line ended early in reads and writes, precharge sized
for the bitline it has, fewer gates on pre_b, shared clock phases for the input flops.
