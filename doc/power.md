# Power by block

`make power` runs the power bench (benches/power.sp, typed out by benches/gen_benches.py) at tt
through `signoff sim`. It is the macro's netlist with each block's vdd pin fed through a 0 V source
of its own, in test mode at code 16 (the held codes, without the search), then the macro bench's
16 alternating read and write cycles on the stated cell pattern. No row reads it, so CI leaves it
out.

Figures from the schematic: one `make power` run at tt, 1.8 V, 27 C, on the tree of the commit
that adds this page; averages over the alternating window:

| block | uW | share |
|---|---|---|
| slices (precharge, colmux, sense amplifier, trim, x4) | 177.2 | 31 % |
| ctrl (cycle timing; drives pre_b, wlen, wen, dlat, calb) | 146.1 | 26 % |
| input flops (x12) | 91.2 | 16 % |
| saedly (sense-enable chain) | 38.7 | 7 % |
| coldec | 32.3 | 6 % |
| rowdec | 31.1 | 6 % |
| wdrv (x4) | 26.4 | 5 % |
| dout (x4) | 18.7 | 3 % |
| array (cell supply only; the bitline charge comes through the precharge) | 1.3 | 0 % |
| controller (hd cells, clock gated) | 1.2 | 0 % |
| total (sum of the blocks; the macro's own supply gives the same) | 564.0 | |

The macro bench's p_rw_uw at tt was 560 uW in the clean-clone CI run of commit e2ca3fa, on the
same ctrl as this table, so the test-mode start does not move the figure. The wen delay added to
ctrl afterwards (six inverters toggling every cycle) raised it to 581 uW in the CI run of commit
d8381d3; this table was not rerun. The limit is 250 uW and the plan's budget 160 uW; the
bitlines and pre_b (slices and ctrl, 57 % together) are where the repairs of the review's F5
start: precharge sized for the bitline it has, a word line ended early in reads and writes, and
fewer gates on pre_b.
