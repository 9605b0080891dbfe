# The 64-word test at the other temperature end

The rows run the whole-macro bench (calibration from reset, 64 writes, 64 checked reads, the
timing-order cases, the alternating window) once a corner, at the corner's own temperature. `make
other-end` runs it at the other end: ff and sf at -40 C, ss and fs at 125 C, and tt at both ends,
no mismatch, each corner's own supply.

Figures from the schematic, `signoff sim signoff/pucram.toml macro ... --samples 0` runs (the
commands of the make target) on the tree of the commit that adds this page: the break-before-make
amplifier and the first cut's sense-enable chain (its faster second inverter came later). The macro bench's cal_cycles measure then
still took rst_n's first rising crossing as the release; see the note under the table.

| corner | supply | temperature | words_ok | order_reads_ok | cal_cycles | cells mid-rail | wl_unselected_mv | p_rw_uw |
|---|---|---|---|---|---|---|---|---|
| ff | 1.98 V | -40 C | 64 | 4 | 23 | 0 | 2044 | 717 |
| sf | 1.62 V | -40 C | 64 | 4 | 22 | 0 | 1652 | 463 |
| ss | 1.62 V | 125 C | 64 | 4 | 23 | 0 | 1664 | 500 |
| fs | 1.62 V | 125 C | 64 | 4 | 25 (see below) | 0 | 1.8 | 503 |

The two tt runs of the target (-40 and 125 C) were not made on this tree. Every word is read right
at every end that was run. Two counts differ from the 23 of the corner runs:

- fs, 125 C: rst_n's buffer output crossed mid-rail 5 ps into the run (every node starts at 0 V
  under uic) before settling low, and the count started there, adding the edges at 5 and 15 ns.
  The measure now looks for the release after half the reset time (tests/test_cal_cycles.py holds
  the case); cal_done came at 251.5 ns, as at the other corners.
- sf, -40 C: cal_done rose at 241.8 ns, one clock earlier than at every other corner (250.9 to
  252.0 ns), so the controller (hd cells on transistors) ended its search a cycle early there. The
  cause is not found; the reads after it were all right, and the row's limit is 48 cycles. It stays
  on the pending list (other_end_64_words).

wl_unselected_mv repeats the deselected-cycle word line of the failures page (timing_order) at every
end but fs, 125 C, where no word line rose in a deselected cycle (cause not looked into).
