Design review
=============

The plan of pucram was reviewed twice before and during the first transistor cut. Each
reviewer worked concrete cases through the plan and reported only faults they could show.
This page keeps the result, and the table at its end says which bench, row or run of the
project shows each case and its state.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The controller sampled sa_q after the amplifier had equalized, so every decision read the
       reset level and every code ran to an end
     - serious
     - The dout latch captures every fire, calibration fires too, and sa_q is its output
     - offset bench at tt; logic bench (later)
   * - R2
     - No block drove the column selects, and sae never reached the timing block
     - serious
     - Column decoder added; ctrl takes sae to end the word line and open the dout latch
     - macro bench at tt (function_tt)
   * - R3
     - A write ended on the clock edge that reopened level-sensitive input latches, so a new
       address could reach the decoder while the word line fell
     - serious
     - Edge-triggered master-slave input flops
     - macro bench, pattern changes row and data every cycle
   * - R4
     - The SNM bench could not open the signed-off bitcell's loop
     - serious
     - The half-cell is the leaf cell, the bitcell is two half-cells, the bench uses two
       half-cells
     - snm bench
   * - R5
     - Benches read and leaked on cells nobody wrote
     - serious
     - Every whole-macro bench starts the array from a stated pattern, writes what it reads, and
       counts cells left mid-rail
     - cells_defined rows; access reads checked
   * - L1
     - Calibrate cold and operate hot was never simulated
     - serious
     - Test mode lets a bench hold a code found at one end and read at the other
     - drift run (not built yet, on the pending list)
   * - L2
     - Standby leakage was judged in one clock state only
     - serious
     - Every pfet off in any standby state has L of 0.25 um or more
     - leak bench, four standby states
   * - L3
     - The trim step leaves its window at cap and MOS corner pairs the corner set does not cross
     - serious
     - Half-step bias during calibration; cap corners crossed against MOS corners outside CI
     - crossings make target (not built yet)
   * - L4
     - No write margin under mismatch
     - serious
     - Write trip in the snm bench, 30 samples at both temperature ends
     - project row write_margin
   * - L5
     - Rows with samples ran at the typical corner only
     - serious
     - Every row with samples lists its five corners
     - signoff run
   * - B1
     - A 2 fF least trim unit forces a latch node of hundreds of fF
     - serious
     - Least unit from four series 1 x 1 um MIM units
     - offset bench trim_step_mv; macro p_rw_uw
   * - B2
     - The trim step window contradicted the range
     - serious
     - Half-step bias during calibration, residual within half a step
     - offset bench cal_offset_mv
   * - B3
     - The controller's free-running clock cost about 165 uW
     - serious
     - One clock gate stops it once calibration is done
     - macro bench p_rw_uw
   * - B4
     - The runs the rows imply overran the CI time aim
     - moderate
     - CPU-minute budget per bench; long sweeps are make targets
     - CI log times, bench minutes in the docs

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The macro and access benches run without mismatch, so a sense-enable chain that fires on
       a few mV of split passes every row while a real part, with residual offset, drift and a
       weak cell, misreads
     - serious
     - The access bench reports the smallest correct-polarity split on the latch nodes as sae
       starts, over its checked reads
     - project row sae_split, at least 25 mV at both temperature ends of every corner
   * - 2
     - Codes are found once and held while the supply may move across its whole range; the trim
       is a capacitance imbalance whose value in mV moves with supply, so drift must span both
       supply ends together with both temperature ends
     - serious
     - Drift defined over calibration at one supply and temperature end and reading at the
       other ends; the drift run uses samples with large codes
     - drift run (not built yet, on the pending list)

Review of the first cut
-----------------------

A reviewer read the netlists, benches and RTL of the first whole-macro cut and ran its benches
with ``signoff sim`` at the corners named. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - With no mismatch at tt the calibrated offset (2.27 mV) exceeds half the step (1.6 mV), so
       the amplifier that is calibrated is not the one that reads
     - serious
     - Find and remove the systematic error (pass-gate kick, trim node state, bench source)
     - offset bench at tt with no mismatch: cal_offset_mv at most half the step
   * - F2
     - The tail and the pass gates switch on the same sae edge
     - serious
     - Break before make: the tail turns on only after the pass gates are off
     - block bench of the pass-gate current at tail turn-on, ff 1.98 V and ss 1.62 V
   * - F3
     - The delayed clock can open wlen on the old address at ss, cold; the low predecode and the
       write selects are not gated
     - serious
     - Replica flop or a proved margin; gate the low predecode and wsel; ordered cycle end
     - macro bench with a same-column write then read and an all-address flip, word-line
       excursion row
   * - F4
     - Trim ratios are set by junctions and floating series nodes
     - serious
     - Every trim node defined, ratios set by MIM units; step at most 3 mV
     - 32-code curve at five corners; op and uic runs agree
   * - F5
     - Power 560 uW at tt against 250
     - serious
     - Per-block supplies, precharge sized to its bitline, self-timed write word line
     - power-by-block make target; p_rw_uw at most 200 uW at tt
   * - F6
     - Offset searches bracket in applied millivolts, and some never see both answers
     - serious
     - Widen each search in the figure's units until both answers are seen, then bisect; cut
       the split source off before sae
     - offset bench at all corners with no 999 figure
   * - F7
     - CI at 99 of the 120 minutes a landing allows
     - serious
     - Controller as its RTL in the offset bench (d_cosim); cal_cycles from the macro bench;
       benches cut to what their figures need
     - CI wall time from a clean clone, bench minutes recorded
   * - F8
     - 63 of 64 words at sf, 125 C, 1.62 V with the cause unknown
     - serious
     - Save the failing cell's nodes and fix the cause
     - macro bench at sf, 125 C with the word printed
   * - F9
     - sae fires on 170 mV at ss, -40 C, far later than a calibrated amplifier needs
     - moderate
     - Time sae for the split a calibrated amplifier needs at the weakest corner
     - access at most 3.0 ns at every corner; row sae_split

Review of the trim and timing work
----------------------------------

A reviewer read the amplifier, trim and timing netlists, the offset and curve benches and the
waveforms of a calibration on the tree after three more landings, and reran the offset bench
with one option changed at a time, the curve bench in both orders, and a short bench of
deselected cycles. Some runs used other mismatch draws than CI's. The cases on calibration are
below. G5 and G6 (the deselected word line, the late sense enable and the power) belong to the
cycle-timing work and are not built here.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The offset bench is not converged at ss: one sample at ss, -40 C gave untrimmed offsets
       of 1.47, 4.80, 11.46 and 24.64 mV at reltol 1e-3 against 11.34, 4.82, 4.77 and 1.64 mV
       at 1e-4 and 1e-5
     - serious
     - The bench runs at the loosest tolerance whose figures lie within 0.25 mV of the tightest,
       shown at ss and tt; fewer judged reads pay for it
     - convergence table; offset bench in CI at the chosen setting
   * - G2
     - The trim remembers earlier codes: at tt with no mismatch code 17 read -5.95 mV after
       code 0 and -3.22 mV after code 16
     - serious
     - No trim node floats from one cycle to the next
     - curve in both orders within 0.25 mV at every code, tt and ss
   * - G3
     - Calibration fires a different amplifier from the one that reads: with no mismatch at tt
       the search ends on code 15 (2.12 mV on a 2.04 mV step); the latch nodes sit 47 mV higher
       at tail turn-on in a calibration fire than in the bench's read
     - serious
     - The bench's split source is cut off before sae, so a bench read is a real read; the
       calibration fire takes a read's conditions; the bias's sign and size shown in a read
     - offset bench at tt, no mismatch: search path printed, code 16, cal_offset_mv at most
       half the step
   * - G4
     - Converged, ss still has steps of 3.7 to 14.3 mV; the latch nodes float 0.26 ns at ss,
       -40 C before the tail turns on
     - serious
     - Measure the ss curve again after G1 to G3; shorten the float within a 30 ps
       break-before-make margin if steps still exceed 3 mV
     - amplifier block bench with the margin and float rows; trim_step at every corner
   * - G7
     - The trim cannot be drawn as simulated: the kit's MIM generator turns a 1 x 1 um unit
       into 2 x 2 um without a message
     - serious
     - Units the generator makes (2 x 2 um and up), weights from width differences
     - every MIM unit of the trim at least 2 x 2 um; the drawn slice's LVS (later)
   * - H2
     - A trim reset in every cycle is a second pre_b (about 78 uW), and new reset devices shift
       the weights
     - serious
     - Reset only where a code can change, or no floating node at all
     - curve in both orders; held-code offset over 100 reads at 125 C
   * - H3
     - A 0.1 mV convergence rule cannot be met on a 0.25 mV search grid
     - moderate
     - Convergence runs bisect to 0.05 mV; a bench may run at the loosest setting within 0.25 mV
       of the tightest
     - convergence table
   * - H5
     - A tail within 0.1 ns of pass-gate cut-off leaves no break-before-make margin at ff
     - serious
     - A margin of at least 30 ps at ff and fs, 125 C, 1.98 V, and the float counted in the
       resolve budget (at most 0.3 ns at ss, -40 C)
     - amplifier block bench, project rows on the margin and the float

Review of the steered-pair trim
-------------------------------

The trim was changed from switched series stacks to pairs of units steered between na and nb
(trim page). One reviewer who had only the specification, the plan and the trim page worked
cases by hand before the design work. Its checks of the sign chain, the half-step bias and the
weights' ratio at both cap corners found no fault. Its five findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - With one switch size for every unit, a large unit lags its node more than a small one
       while the latch decides. With 4 kOhm switches and a 0.3 ns decision at ss, -40 C the
       15/16 step reverses and the search ends on code 17
     - serious
     - Switch widths scale with their unit's capacitance, so every unit has the same RC, and
       that RC stays under a tenth of the decision time at ss, -40 C
     - curve with no mismatch at ss and ff, carry steps within 25 % of the mean, final code 16
   * - T2
     - The losing node's trim units swing in every read: at least 0.26 pJ an amplifier against
       the plan's 0.06 pJ, at least 52 uW against 25 uW under alternating read and write
     - serious
     - Energy from the real node capacitance in the power table; switches opened after the
       decision as a later saving
     - power by block at tt
   * - T3
     - The latch node is over the 90 fF budget (about 116 fF typical, 147 fF at the heavy node
       with high caps), which slows the resolve by about 0.15 ns
     - minor
     - A node budget that includes the trim; access checked at codes 0 and 31
     - access bench at ss, -40 C
   * - T4
     - The window for the step (at least 2.13 mV for the range, at most 3.0 mV, less the carry
       mismatch of about 8 % of a step) is narrower than the 0.10 um grid of w0 allows
     - serious
     - A common unit length in 0.05 um steps as a fine adjustment; size the step at the worst
       corner and check the range at the corner with the least offset per fF
     - offset per fF at the five corners; trim_step and range_margin over the samples
   * - T5
     - Half the switches are off at every code, so the standby rule (pfet L of 0.25 um or more)
       applies; at 0.15 um they leak 5.3 uA at ff, 125 C. Once a switch cuts off in a fire its
       plate floats within that cycle
     - minor
     - L of 0.25 um or more for every switch; the rule is that no trim node floats from one
       cycle to the next
     - leak bench

Review of the far-plate trim
----------------------------

The steered pairs' carries followed their switches' threshold mismatch (failures page), and the trim
was changed to units wired to the latch nodes with switched far plates and a foot nfet a side gated by
its node (trim page). One reviewer who had only the specification and a page describing the changed
trim worked cases by hand, after the design work and before the CI run of this round. It found the
sign chain, the weights, the code-16 balance, the half-step and fixed pairs, drawability, equal R*C
per unit, the range at ss and the absence of state carried between cycles sound. Its findings follow;
the figures marked as estimates are the reviewer's, from hand models, not runs.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - Once a losing node falls below the foot nfet's threshold the foot and the enabled far plates
       float and the node drags them below vss: estimated -0.3 V at ff, 125 C to -0.6 V at ss,
       -40 C, so the enabled far-plate nfets see about 2.2 to 2.3 V gate to source (model range
       1.95 V), body bias beyond +0.3 V, and forward-biased junctions in every read
     - serious
     - Far-plate nfet sources on vss (no feet), or shed by tying the far plate to the node, never
       by floating it
     - transients at tt, ss, ff and sf reading the least foot and far-plate voltage
   * - V2
     - The step in mV is not sized against the 4 mV limit at ff, 125 C: an estimated 3.4 mV least
       step there, and the major carry's MIM mismatch (about 0.22 of a step, one sigma) could take
       a step to 5 mV
     - serious
     - Take mV per fF from a code sweep at five corners; at ff keep the least step at about 2.1 mV
       (equal-perimeter pairs for the low bits), then check the range at ss
     - offset against code at ff and ss with mismatch; trim_step over the samples
   * - V3
     - The latch node is 114 fF against 90 fF, and the trim's 89 fF is charged in every fire:
       about 0.36 pJ an amplifier a fire (estimate), 72 to 144 uW for four
     - serious
     - Fire sae only in reads; drop the fixed pair (about 13 fF a node) and set the balance with
       the cal-switched units; power and access budgets from the real node
     - power by block at tt; access at ss and fs, -40 C
   * - V4
     - A disabled unit's far-plate net loads its node and an enabled one's does not, so any
       difference between the X and Y far-plate nets of a bit adds to its weight: about 7 um of
       metal4 more on X0 would make bit 0 reverse
     - serious
     - The same far-plate net for every unit (its switch beside it, X and Y of a bit mirrored),
       equalized from the extraction
     - extracted far-plate capacitance per unit; code sweep on the extracted slice
   * - V5
     - Calibration fires from inputs at vdd and a read from vdd less half its split, so the trim's
       strength differs slightly: about 0.55 mV at ss, -40 C for a 14 mV correction (estimate)
     - minor
     - Judge the calibrated offset at a read's common level, or lower the shorted inputs by half a
       split in calibration
     - offset at the held code with both common levels at ss and ff
   * - V6
     - The trim's strength follows temperature while the mismatch it cancels does not: a 14 mV
       correction made at -40 C is about 4 mV off at 125 C (estimate)
     - minor
     - Say so in the datasheet, or recalibrate on request
     - drift run: calibrate at one temperature end, read at the other
   * - V7
     - Any pfet of the output inverters or the dout latch at L 0.15 that holds off vdd in standby
       leaks about 94 nA at ff, 125 C, 1.98 V
     - minor
     - L of 0.25 um or more for every such pfet
     - leak bench at ff, 125 C

Review of the far-plate trim and the calibrated rows
----------------------------------------------------

One reviewer read the tree of commit 78f450e (the amplifier, trim, slice and timing netlists, the
pending list, the review and failure pages) and the waveforms of six reads of the access bench at
ss, -40 C, 1.62 V, and ran the offset bench on other mismatch draws than CI's (calibrated offset at
most 1.31 mV at every corner, range at least 7.3 mV over every untrimmed offset). A second reviewer
worked the plan changed for J1 to J5 by hand (K1 to K5). Figures marked estimates are hand figures.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - J1
     - The feet and enabled far plates reach -0.61 V at ss, -40 C in every read their node loses
       (the project's V1, still open); 2.20 to 2.42 V from gate to source on the enabled nfets
     - serious
     - No trim node released to follow a falling node's coupling: no feet, with a latch that
       regenerates at the cold 1.62 V corners on a lighter node
     - trim block bench: least trim-node voltage and largest terminal difference at ss, -40 C and
       ff, 125 C, 1.98 V (project rows)
   * - J2
     - The latch node is about 126 fF; the amplifier with its trim uses 0.62 pJ a read at tt,
       124 uW of the 250 uW limit before any other block
     - serious
     - Node at most 90 fF with at most 35 fF of enabled trim units; at most 0.45 pJ a read
     - trim block bench: node capacitance and energy at tt (project rows); power by block
   * - J3
     - Transfer from the bitline split to na - nb at sae 0.17 to 0.2 at ss, -40 C; access 3.78 ns
     - serious
     - Transfer at least 0.35 at ss, -40 C with the kick held by the ratings; access at most 3.3 ns
       on the schematic at every corner
     - access bench: transfer and the five stage times (project row transfer_min)
   * - J4
     - CI 82 to 90 minutes, paid twice a round; offset runs about 300 of 540 CPU-minutes
     - serious
     - Offset bench at its floor, access bench's controller as RTL, eight runs at a time
     - bench minutes from the clean-clone CI run
   * - J5
     - trim_step 3.76 mV at ff, 125 C on other draws (3.25 on CI's), over the plan's 3.0 mV
     - serious
     - Weights centred where the step is largest (ff with cap high), range kept at ss and fs
     - trim_step on CI's draws; trim bench at ff with cap high (crossings)
   * - J6
     - doc/ held about 2,900 lines; today's trim and the open failures could not be found
     - minor
     - A failure a short note; a page today's state with its run; history in git
     - read by the next review
   * - K1
     - 0.40 pJ an amplifier cannot be met on a 100 fF node: about 0.15 pJ of fixed nets plus
       C_node x vdd^2 (estimate)
     - serious
     - Node at most 90 fF for at most 0.45 pJ
     - trim bench energy at tt
   * - K2
     - The power table by net summed to about 280 uW
     - serious
     - Table rebuilt by net, cuts named; power_rw marked at risk
     - power by block at tt
   * - K3
     - The latch nodes start 74 mV over vdd in reads and 66 mV in calibration at ff, 125 C, 1.98 V,
       so devices between them and vss see more than 1.98 V; wider switches kick more
     - serious
     - Latch nodes at most vdd + 0.1 V at pass-gate turn-off, within 20 mV between calibration
       and reads; a dummy switch cancels the kick
     - amplifier block bench: lift in reads and calibration, terminal differences, forward bias
   * - K4
     - Binary widths on a series stack make the 15/16 carry run backwards (weights
       1 : 1.98 : 3.87 : 7.40 : 13.65, estimate)
     - serious
     - Each stack sized from the exact series formula, weights monotonic within MIM mismatch
     - curve at every corner, carries printed
   * - K5
     - A 3-minute offset run is below the bench's own floor of about 55 cycles (6 minutes)
     - serious
     - The offset run budgeted at its floor; time bought back by memory (eight runs at a time)
     - bench minutes and runs at a time from the CI run

Review of the series-stack trim plan
------------------------------------

Before the trim was changed to series stacks, one reviewer who read only the specification and the
changed plan of the trim (series stacks of two equal MIM units widened together at a 2.00 um length,
far plates switched, no fixed pair and no feet, bit 4 split 14 d on na and 18 d on nb with a
calibration part of 1 d, a dummy pfet on each latch node) worked its cases by hand, with area and
fringe capacitances of 2 fF/um2 and 0.2 fF/um, MIM corners of 15 and 20 %, and an offset of
k D / C_node with k from 0.5 V (slow) to 1.2 V (fast). Every figure below is that hand estimate.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - Range against the step's spread: 1.07 to 1.19 mV a step at the slow corner when the fast corner
       is held to 3.0 mV, so 15 steps cover 16 to 18 mV against 4 sigma + 5 = 33 mV at sigma 7 mV; a
       5-bit trim allows a spread of 1.36 (3.0 mV cap) to 1.82 (4.0 mV), the plan's is 2.4 to 3.1
     - serious
     - A trim whose gain moves less across corners, or a latch pair with sigma at most 2.5 mV
     - range_margin on CI's draws at every corner; trim bench codes 0 and 31 at ss, -40 C with low
       caps
   * - M2
     - Step cap against the node ceiling: at ff with high caps the step is 3.05 to 3.14 mV on a
       93 to 95 fF node; 3.0 mV needs 95 to 99 fF, whose energy is 0.458 to 0.471 pJ
     - minor
     - Size d from the cap at ff with high caps, then check the energy
     - trim bench at ff_cap_high (crossings) and at tt
   * - M3
     - A far-plate switch of about 1 kOhm bends the weights when its R C is unequal across stacks:
       the 15/16 step 0.5 to 0.83 of a step for a decision of 30 to 100 ps
     - serious
     - The same R C for every stack (switch widths scaled with the stack), or R at most 300 Ohm
     - trim bench carry rows at ss and ff; the curve
   * - M4
     - Ratings at 1.98 V: a node at vdd + 0.1 V puts 2.08 V across an enabled stack's off pfet and
       the latch nfets; an enabled far plate pushed 0.13 to 0.20 V below vss through its switch as
       its node falls gives 2.11 to 2.18 V gate to far plate
     - serious
     - No lift over vdd at 1.98 V (dummy sized for full cancellation), a stiff far-plate switch
     - pairwise terminal check of every amplifier and trim MOSFET at ff, 125 C, 1.98 V and ss,
       -40 C, 1.62 V
   * - M5
     - A calibration at one temperature end read at the other: a 20 % change in the trim's gain
       leaves 5.6 mV on a 4 sigma sample
     - serious
     - Recalibration on a temperature or supply change (a system matter for the datasheet), or a
       trim whose gain tracks the offset
     - the drift run (calibrate cold, read hot), at more corners and on the largest codes
   * - M6
     - Calibration and reads see different circuits if a code changes after precharge ends (a stack
       switching moves a node by up to 136 mV) or if the calibration part switches a stack on and off
       (5.4 % of the node)
     - minor
     - Codes change only while the nodes are precharged; the calibration part an exchange of two
       stacks on one node
     - trim bench half_ratio and cal_code; offset bench cal_offset_mv
   * - M7
     - Standby: 88 off switches with vdd across them, 0.9 to 4.4 uA at ff, 125 C (estimate at 10 to
       50 nA a device)
     - minor
     - Switch lengths for leakage
     - leak bench at ff, 125 C, 1.98 V
   * - M8
     - Average power: 1.77 pJ a read for four amplifiers, twice that if sae also fires in writes
     - minor
     - No sense enable in writes
     - macro bench p_rw_uw; power by block
   * - M9
     - Stack middles have no DC path: the operating point may be singular
     - minor
     - State the start (initial condition or rshunt) and show it moves nothing over a long run
     - trim bench order and held-drift rows
   * - M10
     - MIM mismatch at the 15/16 carry, 20 stacks switching: 0.18 to 0.35 of a step at 0.5 to 1 %um
     - minor
     - Quote the kit's MIM matching; larger units if it is over 0.5 %um
     - Monte Carlo with MIM mismatch, or a statement that the kit's model has none

Where each case stands
----------------------

"Shown" means the named run was made and passed. "Pending" means the case is on
signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Case
     - Test or run
     - State
   * - R1 sampled after equalize
     - offset bench: dout latches capture every calibration fire and feed sa_q; held codes and cal_offset_mv per amplifier
     - shown at tt without mismatch (cal_cycles 23, cal_offset_mv 2.27 for each amplifier, run while the bench was written); corners and samples in the results table
   * - R2 column selects, sae to ctrl
     - macro bench at tt: reads go through pucram_coldec's rsel; row function_tt
     - shown: 64 of 64 words at tt (`signoff sim ... macro --corner tt`)
   * - R3 write end against input latches
     - input flops are pucram_dff (edge-triggered); macro bench pattern changes row and data every cycle (asserted by benches/gen_benches.py)
     - shown at ff and fs: 64 of 64 words (`signoff sim ... macro --corner ss,ff,sf,fs`); the next row's word line was not probed
   * - R4 open-loop SNM
     - snm bench opens the loop with two pucram_halfcell instances; a pull-down resize run
     - shown: `make review-runs` with the pull-down halved moved read_snm_mv at tt from 424 to 304 mV
       (review runs page)
   * - R5 cells in a defined state
     - every whole-macro bench starts the array from a stated checkerboard (.ic), writes what it reads and prints cells_mid_rail (rows cells_defined, cells_defined_access, cells_defined_leak); access checks each read (row access_reads)
     - shown: `make review-runs` with one expected word flipped gave access_words_ok 5 of 6 (the
       row fails) against 6 of 6 (review runs page)
   * - L1 calibrate cold, read hot
     - drift run with test mode
     - not built yet (pending)
   * - L2 standby in every clock state
     - leak bench prints i_standby_ua for clk low and high with dout 0000 and 1111
     - built; see standby_leakage
   * - L3 cap corner against MOS corner
     - crossings make target
     - not built yet (pending)
   * - L4 write margin under mismatch
     - snm bench write_margin_mv, project row write_margin (30 samples, both temperature ends, every corner)
     - built; see write_margin
   * - L5 samples at every corner
     - every row with samples lists five corners (the lock)
     - signoff run reports them
   * - B1 latch node size
     - trim least unit of four series 1 x 1 um MIM units; offset bench trim_step_mv; macro p_rw_uw
     - see trim_step and power_rw
   * - B2 step window against range
     - half-step bias while cal = 1; offset bench cal_offset_mv
     - see offset_calibrated
   * - B3 controller clock
     - dlclkp_1 gate in rtl/pucram_cal.sv; macro p_rw_uw
     - see power_rw
   * - B4 CI time
     - bench minutes in the bench minutes (doc folder)
     - over budget: whole-macro runs take about twice their minutes and the offset bench about four times
   * - second review 1: split at sae
     - access bench sae_split_mv, project row sae_split (>= 25 mV, both temperature ends, every corner)
     - shown: 61 mV at the least (ff, -40 C), every corner and both ends (`signoff sim ... access`)
   * - second review 2: supply drift
     - drift run over both supply ends with both temperature ends
     - not built yet (pending)
   * - F1 calibrated offset over half a step
     - offset bench at tt with no mismatch
     - cause read from the trim curve: with unequal steps at the 15/16 and 16/17 carries the
       half-step bias rounds to code 15 (failures page); follows F4; pending (offset_calibrated)
   * - F2 break before make
     - sense amplifier block bench (benches/blocks/sa.sp), project row break_before_make
     - repaired: the tail's gate follows sae through two inverters in pucram_sa; pass-gate current
       at tail turn-on at most 0.128 uA (ff, 125 C) against 3.75 uA on the first cut
       (`signoff sim ... sa`, every corner and both ends; failures page); see break_before_make
   * - F3 timing order
     - macro bench cases and the word-line excursion row
     - cases built (order_reads_ok, 4 of 4 at tt); wl_unselected_mv printed, 1863 mV at tt (a full
       word line in the deselected cycle after an access: acc falls two gates after ce_q, wlen
       starts two gates after ckd; reads that change every address bit open no other row, failures
       page); repair and row not built yet (pending timing_order)
   * - F4 trim node state
     - 32-code curve make target
     - curve made at five corners (trim curve page): steps 0.22 to 2.96 of the mean; two reset
       attempts not kept (failures page); pending (trim_nodes)
   * - F5 power
     - power-by-block make target; row power_rw
     - target built and run at tt (power page: 564 uW, slices 31 %, ctrl 26 %); pending (power_rw)
   * - F6 search brackets
     - offset bench at every corner
     - searches widen until both answers are seen, then bisect to 0.25 mV at sae; the split source
       is not cut off before sae (that made offsets follow the integration method, failures
       page); pending (search_brackets)
   * - F7 CI time
     - CI from a clean clone; the bench minutes
     - see the bench minutes
   * - F8 word lost at sf, 125 C
     - macro bench at sf
     - found: the write of the next column in the same row also wrote the old column, because wen
       rose before the column decoder had deselected it (failures page); wen now starts six
       inverters later
   * - F9 late sae
     - access bench, row sae_split
     - chain's second inverter made faster after runs at a 0.1 ns largest step (93 mV at ff,
       125 C; 3.55 ns at ss, -40 C); without split-time inverters 18.3 mV at ff, 125 C, not kept
       (failures page); pending (late_sae)
   * - G1 offset bench not converged
     - convergence run (make convergence, convergence page); offset bench at reltol 1e-4
     - on the 6.0/0.5 um latch pair (convergence page, searches to 0.05 mV, signoff's samples 1 and 2):
       reltol 1e-4 lies within 0.06 mV of 1e-5 at tt and within 0.12 mV at ss on every figure both
       give, with the same held codes; 1e-3 voids searches; the bench runs at 1e-4. At ss the step
       searches of the convergence decks did not end at any tolerance, so the step at ss is not shown
       converged (pending offset_convergence); on the 3.0/0.5 um pair a held code at ss had moved a step
   * - G2 trim memory
     - trim block bench, row trim_order; make curve in both orders
     - series-stack trim: code 16 re-searched after codes 31 and 0 within 0.032 mV at tt and ss (CI run of
       9f6f846); make curve in both orders within 0.154 mV at tt but 0.926 mV apart at ss, -40 C, where
       the read history pairs adjacent steps (trim curve page; pending trim_nodes, read_history_ss)
   * - G3 calibration and read fire different amplifiers
     - offset bench at tt with no mismatch, search path of amplifier 0
     - shown on the far-plate trim (offset bench, no mismatch, `signoff sim ... offset --corner tt` and
       `--corner ss`): the search runs 16, 24, 20, 18, 17 and ends on 16 at both; calibrated 0.127 mV
       on a 1.93 mV step at tt and 0.383 mV on a 1.17 mV step at ss. At ss the earlier disagreement
       (-10.2 mV at code 16) was the bench reading dout before it settled (failures page)
   * - G4 steps at ss over 3 mV
     - trim block bench (carry rows); trim_step on the offset bench at every corner
     - far-plate trim, 6.0/0.5 um latch pair: trim_step at ss at most 1.75 mV over signoff's eight
       samples (CI run of 4602a0a); carries within 0.11 of the mean at ss with no mismatch (trim bench)
   * - G7 trim not drawable
     - every MIM unit of the trim
     - shown: every unit is 2.00 um or more on each side, widths and lengths on the 0.05 um grid
       (trim page); the drawn slice's LVS is later work
   * - H2 trim reset power
     - trim design
     - no reset: nothing in the trim floats from one cycle to the next; held-code drift over 100
       reads at 125 C within 0.04 mV (trim bench, row trim_held_drift)
   * - H3 convergence rule
     - convergence run
     - searches bisect to 0.05 mV in the convergence decks; the 0.25 mV rule is the bench's
   * - H5 break-before-make margin
     - amplifier block bench, rows sa_break_margin and sa_float
     - rows built; the pass gates now close from a local buffer on sae, and the tail follows that
       buffer through two inverters: margin 50.8 ps at ff, 125 C, 1.98 V and float 152 ps at ss,
       -40 C (`signoff sim signoff/pucram.toml sa`, this round); the first cut's amplifier gave
       6.6 ps at ff, 125 C
   * - T1 switch RC against the decision
     - trim bench, rows trim_carry_ratio and trim_cal_code
     - superseded by the far-plate trim, which has no switch in the signal path; its far-plate nfets scale
       with each unit's capacitance, so every unit has the same R*C (trim page); carries within 0.06 to
       0.11 of the mean at tt, ss, ff and sf, -40 C (trim bench, no mismatch)
   * - T2 amplifier energy
     - power by block
     - p_rw_uw 656 uW at tt with the steered trim (594 before); the table by block is not rerun
       (pending power_rw)
   * - T3 latch node over 90 fF
     - access bench at every corner and both ends
     - read access 3.78 ns at ss, -40 C with the 6.0/0.5 um latch pair (3.97 ns on the 3.0 um pair),
       sae_split at least 29.1 mV (ff, 125 C), every corner and both ends (clean-clone CI run of 4602a0a);
       the trim's part of na is 82 fF (ff) to 108 fF (ss) at code 16; codes 0 and 31 in the access
       bench are not run
   * - T4 step window
     - trim bench at every corner; trim_step and trim_range on the offset bench
     - 6.0/0.5 um latch pair: mean step 1.14 mV (fs, -40 C) to 2.37 mV (ff, 125 C) with no mismatch
       (trim bench); in the CI run of 4602a0a trim_step at most 3.25 mV (ff, sample 2) and the least
       range margin 4.4 mV (fs, sample 6), the range least at the cold 1.62 V corners
   * - T5 switch length and the word "floats"
     - trim netlist; leak bench
     - every trim switch has L = 0.25 um; the plan's rule reads "no trim node floats from one
       cycle to the next"; the leak bench on the steered trim is left to CI
   * - V1 feet drag the far plates below vss
     - amplifier block bench, ratings script
     - repaired with J1: the series-stack trim has no feet; least trim node -32 mV (ff, 125 C, 1.98 V)
   * - V2 step at ff against the limit
     - trim_step at every corner and sample
     - see J5: at most 2.80 mV on CI's draws
   * - V3 node over 90 fF, energy
     - trim bench; power by block
     - see J2 and K2: node 85.1 fF, 542 fJ a read, 678 uW (pending trim_energy, power_rw)
   * - V4 far-plate net matching
     - extraction of the drawn slice
     - not built (the drawn slice is later work)
   * - V5 common level of calibration and read
     - offset at the held code at two common levels
     - not run
   * - V6 temperature after calibration
     - drift run on the far-plate trim
     - make drift at sf on the 6.0/0.5 um latch pair (calibrated at -40 C, 1.98 V, read at 1.62 V at
       125 C and -40 C, samples 1 and 2): every drift within 1.42 mV of the plan's 8 mV (trim page);
       other corners and the samples with the largest codes not run
   * - V7 output pfets in standby
     - the amplifier and dout netlists; leak bench
     - every pfet of the amplifier and of the dout latch has L 0.25 um (netlists read); standby_leakage from this
       round's CI run (results table)
   * - J1 feet and far plates below vss
     - amplifier block bench, rows trim_node_low and sa_junction_forward (ratings script)
     - repaired: no feet, far-plate nfets straight to vss; least trim node -32 mV at ff, 125 C, 1.98 V
       and -25 mV at ss, -40 C, 1.62 V; most forward junction 114 to 141 mV (`signoff sim ... sa`,
       trim page)
   * - J2 node 126 fF, 0.62 pJ a read
     - trim block bench at tt, rows trim_node, trim_enabled, trim_energy
     - node 85.3 fF and enabled units 34.1 fF at tt (met); 541 fJ a read (limit 450) after three
       recorded attempts (failures page): pending trim_energy
   * - J3 transfer 0.17 to 0.2
     - access bench, rows sa_transfer and read_access_3p3
     - transfer 0.58 to 0.67 over the ten access runs, 0.65 at ss, -40 C (met); access 3.58 ns at ss,
       -40 C after three recorded attempts: pending read_access_3p3
   * - J4 CI time
     - bench minutes from the clean-clone CI run
     - offset bench at 50 to 58 cycles (1.0 GB), access bench with the controller as RTL (2.5 GB);
       whole-macro runs stay 3.6 GB (ngspice keeps every binned model card per MOSFET), so six runs at
       a time; CI took 75 minutes (clean-clone run of 9f6f846): pending ci_time (bench minutes page)
   * - J5 step at ff
     - trim bench at ff with high passives; trim_step on CI's draws
     - largest step 2.61 mV at ff_cap_high (trim bench, no mismatch); trim_step at most 2.80 mV on
       CI's draws (ff, sample 5; clean-clone CI run of 9f6f846)
   * - J6 documents
     - the doc folder
     - failures a short note each, superseded ones a line; convergence page the rule and today's table
   * - K1 energy against the node
     - trim bench energy at tt
     - see J2: the loser's swing and the winner's dip are about 370 fJ of the 541
   * - K2 power table by net
     - make power at tt
     - 684 uW by block at tt (power page); pending power_rw
   * - K3 latch nodes over vdd
     - amplifier block bench, rows sa_lift_read, sa_lift_cal, sa_start_match, sa_terminal_span
     - lift 32 mV in reads and 14 mV in calibration at ff, 125 C, 1.98 V, start match 18.1 mV (met);
       terminal span 2094 mV there (local inverter outputs over vdd): pending sa_terminal_span
   * - K4 binary widths on a stack
     - trim bench carry rows; every stack two equal units
     - equal units widened together: the 15/16 carry within 0.05 to 0.07 of the mean step at every
       corner run (trim page)
   * - K5 offset floor
     - offset bench cycles
     - 50 to 58 cycles a run (offset.cycles), the plan's floor of about 55
   * - M1 range against the step's spread
     - trim bench codes 0 and 31; range_margin on CI's draws
     - d doubled: range 23.3 / 22.2 mV at ss, -40 C with no mismatch, largest step 2.61 mV at
       ff_cap_high (trim bench); on CI's draws the least range margin is 15.5 mV (fs, sample 6) over
       untrimmed offsets of at most 6.86 mV (clean-clone CI run of 9f6f846)
   * - M2 step cap against the node
     - trim bench at ff_cap_high and tt
     - 2.61 mV at ff_cap_high on a 91.7 fF node; node 85.3 fF at tt
   * - M3 switch R C
     - far-plate nfets scaled with each stack; carry rows
     - every stack has the same R C (trim page); carries within 0.07 of the mean
   * - M4 ratings at 1.98 V
     - ratings script on the amplifier bench
     - see J1 and K3: pending sa_terminal_span
   * - M5 calibrate at one end, read at the other
     - make drift
     - not run on this round's trim (pending drift_run)
   * - M6 calibration and reads alike
     - trim bench half_ratio and cal_code; offset bench
     - the calibration set exchanges two stacks on na; codes change while the nodes are precharged;
       search ends on 16 with no mismatch at tt, ss and ff (trim bench) and held codes 16 at tt and ff
       (offset bench, no mismatch)
   * - M7 standby through the switches
     - leak bench at ff, 125 C, 1.98 V
     - 0.47 uA at the most (clean-clone CI run of 9f6f846)
   * - M8 sae in writes
     - macro bench p_rw_uw
     - the cycle-timing work (pending power_rw, timing_order)
   * - M9 stack middles in simulation
     - trim bench order and held-drift rows
     - middles started by `.ic` at the mean of their plates (block, offset and curve decks; the
       whole-macro decks start from zero with uic); order and held drift within 0.04 mV
   * - M10 MIM mismatch
     - the kit's MIM model
     - the kit's cap_mim_m3_1 has mismatch of 2.8 % um over the square root of the area (model file
       read), about 1 % of a stack of two 2 x 2 um units; signoff's mismatch samples set
       MC_MM_SWITCH = 1 (run decks read), which that term reads, so trim_step and offset_calibrated
       on CI's draws include it
