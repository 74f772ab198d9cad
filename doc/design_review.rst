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
     - Offset sigma at most 2.5 mV and step 0.7 to 1.1 mV everywhere. The
       production task keeps the lower of the two words that bracket zero,
       and offset_trimmed reports the nearer one.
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

Review of the first landing
---------------------------

The first landing (signed OPEN by its CI run on 2026-12-25) was read again as
a design review, netlists, benches, controller and CI figures, with three
short runs beside the reading. D1 to D8 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - At tt the sampled differential 60 ns after the switch opened was off
       the input by +1.2, +2.8, +2.4 and -0.9 mV at 0.125, 0.375, 0.625 and
       0.875 V, which bent the transfer by about 4 codes at full scale
       (third harmonic near -50 dBc). MB pulled boot_n down 43 ps after
       sample fell, while the switch gate was still up, and took charge from
       the input and the held plate through MI and MS.
     - high
     - boot_n now reaches vin through MI (gated by sample_e) and MJ (gated
       by sample_d), which are both off before MB pulls it, so MB no longer
       draws on the input. MT, MB, MIP2, CS and MEP were resized and CQ
       added on sample to keep every device within VDD + 5% in steady
       conversion.
     - Row sampler_bend at every corner (tt, slow and fast) and in the
       crossings, row sampler_stress_ratio at every corner, and the printed
       transfer.hd3_dbc.
   * - D2
     - The full-scale droop case held the plate at its input, 0.115 LSB at
       fast, while a real full-scale conversion walks the held plate to a
       few tens of millivolts with the input still near 1 V.
     - high
     - The case now steps the bottom plates through the real drivers as the
       conversion of code 1016 does. Three switch changes were tried. The
       row is missed at fast (0.56 LSB in the CI run of 150060f) and
       stands in the pending list.
     - Row sampler_droop_full at every corner and in the crossings, and
       the failure notes of the sampler.
   * - D3
     - Eight codes all at 1023, or a converter at half gain, passed
       dc_linearity and conversion, because the line and sine fits leave
       gain and amplitude free.
     - high
     - codes.py prints the fitted gain of the transfer and the signed
       amplitude of the sine against the nominal 512 codes/V.
     - Rows transfer_gain and sine_gain (0.9 to 1.05) at every corner, and
       tests in which constant, half-gain and swapped cases fail them.
   * - D4
     - The trim step moves with absolute temperature (0.756 mV at -20 C to
       1.027 mV at 85 C) and unit mismatch spreads it by 15 to 19% within a
       corner, against a 0.7 to 1.1 mV window.
     - medium
     - None to the limit. The analysis is in the failure notes, the rows
       stay pending with their best figures, and the trim range against the
       largest untrimmed offset is printed.
     - Trim bench at every corner (trim.range_mv and trim.range_margin_mv),
       and the trim crossings.
   * - D5
     - comp_p was registered into a plus flop and its complement into a
       minus flop, so a mid-rail comp_p at the capture edge could set both
       or neither.
     - low
     - One flop a decision drives dp, and dn is its complement once the
       bit's taken flag is set.
     - The whole-converter benches (transfer and sine through d_cosim, system
       as kit cells). The controller's own bench with a late decision is
       not built yet and stands in the pending list.
   * - D6
     - The decision bench's trip search went on after a hang, and its
       2 kOhm inputs let the kickback settle in 6 ns.
     - low
     - An undecided run ends the search without a figure, and the inputs are
       fed through 100 kOhm as in the trim fixture.
     - Decision bench in both configurations.
   * - D7
     - The CI run took 35 minutes, 31.5 of them the system bench at a 0.5 ns
       step ceiling.
     - medium
     - The stops at a 1 ns step come from a NaN in ngspice's solution at clock
       edges of the kit-cell controller, which no deck option removed. The
       controller now has no clock gate, and the system deck runs it with
       the sparse solver at a 0.8 ns ceiling. The CI run of 150060f took
       29.1 minutes, 23.1 of them the system bench. The cause of the NaN is
       not found, and the setting holds for this netlist only.
     - The CI log and the run table of the README.
   * - D8
     - The transfer and sine decks reached their operating point only
       through ngspice's transient fallback, with the SR latch at its
       metastable midpoint.
     - medium
     - Every converter deck and the sampler bench start the latch in one
       state and the floating top plates at the common mode.
     - signoff's notes on those benches, which no longer report the
       fallback.

Review of the second landing
----------------------------

The tree with the repaired sampler and the drawn comparator was read again
as a design review, with short runs beside the reading: the transfer at
eight other inputs, the on-resistance in 0.1 V steps at slow, one input-pair
finger's mismatch draw in three decks, the trip point after decisions of
either sign, and the sampler and decision benches at the skewed corners.
E1 to E6 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - A fresh clone's CI took 40.6 minutes with an empty HOME. The system
       bench alone ran 32 minutes and started 5.3 minutes in, behind the
       trim and decision samples.
     - high
     - The two configurations run side by side in .ci/run, the
       comparator's on two cores, and the system bench runs at a 1 ns step
       ceiling, the fastest of eight settings of which four ran to the end.
       The system bench still takes 27 minutes and the locked rows' runs
       go ahead of it, so CI took 36.2 minutes (commit 0b55dac) and
       ci_time stands in the pending list with the times and attempts.
     - `time .ci/run` on a fresh clone with an empty HOME; the README's
       run table gives each bench's time.
   * - E2
     - The trimmed bench as planned would apply the trim word to a
       comparator with another mismatch draw than the one it was found on,
       because ngspice draws instance by instance in netlist order.
     - high
     - The comparator is the first instance of the trim fixture, of
       kotsar_core and of every converter deck, and the block runs of the
       model put kotsar_core or the comparator first as well. The block
       runs check that one input-pair finger shows the same delvto in each
       of their decks.
     - The trimmed bench prints that finger's delvto from the block run and
       from the converter deck for every sample (trimmed.finger_delvto_deck_mv
       and trimmed.finger_delvto_block_mv) and fails when they differ.
   * - E3
     - sampler_ron_variation was measured at three inputs and missed the
       worst one (31.6% at slow, peaking at 0.6 V, against 30%).
     - medium
     - The bench now sweeps 0 to 1 V in 0.1 V steps on both sides and reads
       33.1% at slow (318 ohm at 0 V to 423 ohm at 0.6 V) and 34.9% at the
       slow MOS, fast passives crossing. A boot capacitor of twice the size
       met the spread in three designs, but each put one bootstrap device
       over VDD + 5%, so the switch is unchanged and the row stands in the
       pending list with its attempts in the failure notes.
     - Sampler bench at every corner, 11 inputs from 0 to 1 V on both
       sides.
   * - E4
     - The comparator's tail-length fault edited only the schematic and was
       caught by LVS alone.
     - low
     - The slip (1.9 um entered for 0.9 um) is made in the schematic and in
       the layout script together, so LVS matches, and the slower first
       stage takes 54 ns at slow and 0.5 V common mode.
     - Fault comparator_tail_length in signoff/comparator.toml, fails =
       spec:decision_time.
   * - E5
     - The arithmetic in the decks' control sections had no tests.
     - low
     - The decision bench's slower sign and trip bisection, the sampler's
       bend fit, droop, on-resistance and stress extremes, and the DAC's
       settling time are computed by tb/decision.py, tb/sampler.py and
       tb/dac_settle.py from what the decks write.
     - make test (tests/test_decision.py, test_sampler.py,
       test_dac_settle.py).
   * - E6
     - The fn-side trim units were driven straight from the trim pins.
     - low
     - Each trim bit is buffered twice inside the comparator from its own
       vdd, the first inverter driving the fp units and the second the fn
       units, so the pins drive gates only. The drivers are twice the
       minimum width, which keeps the trim step at its former 0.88 mV
       (extracted comparator, tt, no mismatch). fp and fn carry 29.179 and
       29.198 fF in the extraction.
     - signoff/comparator.toml (DRC, LVS, decision time) and the trim bench.

Review of the third landing
---------------------------

The tree with the model, the trim task, the controller's benches and flow
and the datasheet was read again as a design review, together with the plan
for the sampler's hold drive, the clock-gated controller judged as routed,
the first conversion after reset and the drawn analog core. Beside the
reading, the model was run at fast with its leakage table scaled, the held
switch's leakage was swept in 10 mV steps, and the routed controller's SPEF
was summed by net. F1, F2 and G1 to G5 are its findings. G1, G3 and G4
belong to the controller and G5 to the drawn DAC, which is not built yet, so
its row names the pending item that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The routed controller's SPEF holds 86.3 fF of clock-net wire, 0.50 uW
       at 4 MHz and 1.2 V on top of the 9.65 uW estimate for the macro with
       the routed controller, so the macro as drawn is at least 10.15 uW
       against 10 uW. The datasheet said it was held under 10 uW.
     - high
     - The datasheet now says what is known: the power row passes on the
       mapped controller, and the drawn macro is over the limit until the
       controller is clock-gated and the row judged on what is routed.
     - The power row, judged on the routed controller with its wire since
       the controller was clock-gated: 6.70 uW at tt, of which the
       routed controller takes 4.42 uW (G1).
   * - F2
     - The model read its leakage table linearly on a 0.1 V grid of plate
       voltage, where the off current falls by e every 40 mV or so. At fast
       and 0.5 V input it gave 2.61, 2.31, 1.72 and 1.13 nA at plate
       voltages of 20, 30, 50 and 70 mV against 1.86, 1.41, 0.84 and
       0.49 nA simulated.
     - medium
     - The table is taken every 10 mV up to 0.2 V and every 0.1 V above,
       and the model interpolates log current along the plate axis where
       both points carry the same sign.
     - tests/test_model.py compares the model's leakage with a 10 mV sweep
       at fast from 0 to 0.2 V (tests/cases/model_leakage_sweep_fast.txt,
       made by make leakage-sweep), within 10%, and checks the log read on
       an exponential table. The sndr row at fast.
   * - G1
     - The routed controller cannot run inside the whole-macro deck within
       CI (it stopped at 11.6 and 13.6 us after 40 and 50 minutes).
     - high
     - The system bench is a command bench (tb/system.py) that runs a
       macro deck beside tb/controller_power.sp, the routed controller as
       kit cells with one capacitor a net from 6_final.spef, and sums the
       two. The macro deck with the mapped controller as kit cells stopped
       ngspice at every setting tried, so it runs the controller through
       d_cosim with the routed controller's input buffers as loads. make
       signoff builds the routed netlist and its SPEF first.
     - The power row, 6.70 uW. conversion_typical, which asks for the
       logic as transistors in the same run, stands unmeasured in the
       pending list (failure notes, System bench with the clock-gated
       controller). tests/test_system.py checks the sum, a missing or
       garbled figure, a deck that stops, the rerun of the macro deck at a
       tighter ceiling and the name of its code error.
   * - G2
     - In hold the switch gate's charge (32 to 57 fC) would land on the hold
       level vlow and undo its kick, leaving it between -19 and +12 mV.
     - high
     - vlow stays tied to vss through MTIE until a delayed copy of sample
       (late_b, 10 to 40 ns) lets go, and only then is kicked. The gate and
       boot charge of the opening go to vss through MTIE. The hold
       capacitor is sized for the leakage of MT, MM and MTIE, and every
       device of the hold drive is in the stress check.
     - The sampler bench prints vlow at the start and end of every bend
       and droop hold at every corner (rows sampler_kick_depth and
       sampler_kick_drift), and the stress ratio at every corner and at the
       crossings.
   * - G3
     - The plan's 3 uW for the clock-gated controller is out of reach.
     - low
     - Targets of 4 uW for the routed controller and 6.5 uW for the macro.
       The controller has a gate a bit, one for the output register, one
       for the counter's high bits, one for the synchronizer, sample,
       compare and valid, and one on the inverted clock for comp_clk, and
       two flops on the free-running clock. Gates with eight loads or
       fewer drive their flops without a tree.
     - The rows power_logic and power_gated. The routed controller draws
       4.42 uW at tt with its wire (179 cells, 3.75 uW from OpenSTA at
       the typical Liberty), and the macro 6.70 uW. The row
       logic_drv_violations holds the gates' direct drive within the
       Liberty's limits.
   * - G4
     - Without the reset conversion the first conversion tracks for five
       cycles and no bench checks it.
     - low
     - The reset conversion is gone. Reset and the two synchronizer cycles
       after it hold the samplers off and the plates at vref, and the first
       conversion tracks cycles 1 to 5 and counts. The transfer, sine,
       trimmed and system decks count it and are one conversion shorter.
     - The logic bench checks the first code after every reset against its
       reference, its five tracking cycles and dp and dn low from reset to
       the first capture, after pulses of 1 ns, one cycle and ten cycles
       asserted while tracking, in bit 9 and in bit 0, and fails a pulse
       that did not land in its phase. tests/test_logic.py plants a
       controller whose decision flops lose their reset and one whose
       counter comes out of reset at 15.
   * - G5
     - A ring of unconnected MIM units around the drawn DAC would fail LVS
       and leave floating nodes.
     - low
     - To be drawn with both plates on vss and as dummy instances in the
       schematic, when the DAC is drawn.
     - cdac_layout in the pending list.
   * - H1
     - The first tracking after vdd and vref ramp up from 0 V puts over
       VDD + 5% across the main switch (found after the third landing).
     - low
     - VDD + 5% stated for steady conversion only.
     - No bench ramps the supply.
