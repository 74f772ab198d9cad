Design review
=============

The plan was reviewed before design work by readers who had no part in it and
were given only the requirements and the plan. They worked concrete cases
through it by hand and reported the faults below, each with the case that
fails. No simulation was run for the review. A later reading of the plan added
S1 and S2. The table keeps each fault, how it was fixed and which run shows the
fix now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The trim acts through the pair's I/gm, which grows two to six times as
       the common mode falls from 0.5 V to the 16 to 30 mV of the last
       decisions. At tt with +3.5 mV of untrimmed offset, the word that cancels
       it at 0.5 V over-corrects bits 8 to 0 by 5 to 9 mV.
     - high
     - Current-limiting PMOS tail and a wide input pair kept in weak inversion
       at every corner and common mode. The trim step stays within 10% of its
       0.5 V value, and the untrimmed offset moves by at most 1 mV over 0 to
       0.5 V.
     - The trim bench prints offset and trim step at 0, 0.25 and 0.5 V at every
       corner (rows trim_step_spread and offset_cm_shift of our own), and the
       rows trim_code and dc_linearity.
   * - R2
     - A trim step window of 0.6 to 1.5 mV cannot give both range and
       residual. At slow a 0.6 mV step covers 9.3 mV against a 12.25 mV
       3.5-sigma sample, and at fast a sign-only search leaves up to a whole
       1.5 mV step.
     - high
     - Offset sigma at most 2.5 mV, step 0.7 to 1.1 mV everywhere, and the
       search ends on the nearer of the two words that bracket zero.
     - Row offset_trimmed over 20 samples at each corner, with
       offset_untrimmed printed beside it.
   * - R3
     - At words 15 and 16 the half step of offset can exceed the 0.98 mV test
       input at 0 V common mode, so one input sign resolves the wrong way or
       hangs.
     - high
     - R1 and R2 keep the half step at or below 0.55 mV. The decision bench
       runs both signs and prints its trip point beside the time.
     - Row decision_time and the decision bench's trip figures.
   * - R4
     - A switch sized for 500 ohm cannot hold the 50 pA leakage first planned.
       At fast and 85 C a 3 um switch leaks 0.5 to 15 nA/um and moves a held
       plate near 15 mV by 0.15 to 4.7 mV over 2.25 us.
     - medium
     - The target is now a differential droop of at most 0.25 LSB at fast over
       the hold, met with a longer channel or two switches in series. The
       model carries droop where it exceeds its budget.
     - Sampler bench at every corner, droop at mid-scale, near full scale and
       with the input swung during hold (rows sampler_droop_mid,
       sampler_droop_full and sampler_droop_swing of our own), and
       dc_linearity at fast. The swung case misses at fast and is pending.
   * - R5
     - The first conversion after reset tracks with an uncharged boot
       capacitor, so its code can be off by up to about 500 LSB.
     - medium
     - The controller holds the samplers off for one whole conversion after
       reset, and valid rises only after a conversion that followed real
       tracking.
     - The transfer, sine and system benches start from reset, and the first
       valid code counts.
   * - R6
     - An input common mode of 0.45 to 0.55 V takes the comparator outside
       every bench (last decisions at -35 to -42 mV at 0.45 V, six times less
       first-stage current at 0.55 V at slow).
     - medium
     - The input common mode is narrowed to 0.48 to 0.52 V.
     - Crossing run of the decision bench at -0.02 and 0.52 V common mode,
       not yet made (listed as pending).
   * - R7
     - The CI time has the thinnest margin: the system run alone is 15 to
       18 CPU minutes and the whole run about 150 with faults.
     - low
     - Three conversions after the reset conversion in the system bench,
       faults aimed at short benches, and each bench's CPU time recorded.
     - The CI log and the run table of the README. The fresh-clone run of
       2026-12-25 took 35 minutes on eight cores, 31.5 of them the system
       bench at a 0.5 ns step ceiling.
   * - S1
     - No configuration checks the comparator layout. A later edit that opens
       a trim wire or loads one first-stage node more than the other would
       land, because CI still simulates the schematic.
     - high
     - A configuration of kind analog for the comparator, with DRC, LVS, the
       two rule measurements, the extracted decision and trim rows and a
       planted layout fault, comes with the layout.
     - Not built yet. The layout and its configuration stand in the pending
       list.
   * - S2
     - The system bench scores three codes against a line with free slope and
       offset, so stuck codes (slope zero) or inverted codes pass, and a
       5 LSB error at one end of three equally spaced inputs leaves only
       1.7 LSB of residual.
     - high
     - The system bench also prints the fitted gain against the nominal
       1024 codes per 2 V, held by a row of our own between 0.9 and 1.05,
       which fails stuck and inverted codes. Each code is compared with the
       model's code for the same input once the model exists.
     - Row system_gain of our own. The comparison with the model is pending.
