Design review
=============

The plan of pucram was reviewed twice before and during the first transistor cut. Each
reviewer worked concrete cases through the plan and reported only faults they could show.
This page keeps the result. The project's own table of which bench or row shows each case,
and its state, is the review table in the docs folder.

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
