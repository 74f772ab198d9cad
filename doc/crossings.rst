Crossings
=========

The three sign-off corners put process, supply, temperature and passives
together in the two usual ways. The crossings below pull them apart, at the
combinations that the specification's ranges allow, and were each run once
outside CI. ``make crossings`` runs them through crossings/crossings.toml
(the five crossings) and crossings/cm_edges.toml (the decision bench at the
edges of the input common-mode range, at slow and fast). Both use the same
benches and bounds as signoff/kotsar.toml, with the comparator simulated
from its extracted layout and the other blocks from their schematics.

The figures were made on 2026-12-25 by ``signoff sim`` of each bench at each
crossing, on the trees from commit ad45353 (the sampler with its 0.3 um
MEP) to 1837200 (the controller without clock gates), which differ from one
another only in the controller and in the trim search's stop time. The
transfer ran with the present controller, and the trim search with its
present stop time. The trim bench ran two mismatch samples at each crossing.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Passives
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - fast_cold_high
     - ff
     - 1.32 V
     - -20 C
     - bcs
   * - slow_mos_fast_passives
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - fast_mos_slow_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs

Results
-------

Missed figures are marked with an asterisk. Each of them belongs to a row
that already stands in signoff/pending for the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - slow_hot
     - fast_hot_low
     - fast_cold_high
     - slow_mos_fast_passives
     - fast_mos_slow_passives
   * - sampler_bend (0.25 LSB)
     - 0.107
     - 0.146
     - 0.179
     - 0.113
     - 0.134
   * - sampler_stress_ratio (1.05)
     - 1.037
     - 1.030
     - 1.031
     - 1.05004 *
     - 1.034
   * - sampler_ron (500 ohm)
     - 440
     - 359
     - 228
     - 440
     - 262
   * - sampler_ron_variation (30%)
     - 21.0
     - 28.9
     - 17.9
     - 34.9 *
     - 20.8
   * - sampler_droop_mid (0.25 LSB)
     - 0.0002
     - 0.0004
     - 0.0002
     - 0.0005
     - 0.0007
   * - sampler_droop_full (0.25 LSB)
     - 0.011
     - 0.749 *
     - 0.005
     - 0.002
     - 0.492 *
   * - sampler_droop_swing (0.25 LSB)
     - 0.045
     - 2.63 *
     - 0.008
     - 0.023
     - 1.86 *
   * - dac_settling (100 ns)
     - 11.8
     - 7.0
     - 4.3
     - 8.4
     - 6.2
   * - decision_time (50 ns), CM 0 to 0.5 V
     - 22.1 to 28.6
     - 12.4 to 15.4
     - 7.7 to 9.1
     - 21.6 to 32.1
     - 8.7 to 9.9
   * - decision_trip (0.98 mV), CM 0 to 0.5 V
     - 0.59 to 0.60
     - 0.77 to 0.79
     - 0.54 to 0.60
     - 0.40 to 0.45
     - 0.80 to 0.84
   * - offset_trimmed (1.2 mV), nearer word
     - 0.10 to 0.45
     - -0.38 to -0.12
     - -0.26 to 0.20
     - -0.05 to 0.36
     - -0.34 to 0.03
   * - trim_step_cm500 (0.7 to 1.1 mV)
     - 0.92 to 0.99
     - 1.03 to 1.14 *
     - 0.81 to 0.88
     - 0.69 to 0.73 *
     - 1.03 to 1.11 *
   * - trim_step_cm0 (0.7 to 1.1 mV)
     - 0.86 to 1.09
     - 1.13 to 1.28 *
     - 0.86 to 0.94
     - 0.68 to 0.79 *
     - 1.01 to 1.09
   * - dc_linearity (1.5 LSB)
     - 0.45
     - 0.61
     - 0.58
     - 0.46
     - 0.39
   * - transfer_gain (0.9 to 1.05)
     - 1.020
     - 1.023
     - 1.023
     - 1.022
     - 1.021

The hot crossings give the largest droop, because the off switch leaks most
at 85 C and the boost is weakest at 1.08 V, and they are the worst case of
the droop rows (0.75 and 2.63 LSB at fast_hot_low against 0.56 and 2.18 at
fast in the CI run of 150060f). The trim step follows temperature as the failure notes explain, so it
is high at the hot crossings and low at slow_mos_fast_passives, where the
trim units are also 10% smaller.

The sampler bench has since gained a sweep of the on-resistance over 0 to 1
V in 0.1 V steps. It was rerun at slow_mos_fast_passives alone on 074362a.
Its on-resistance and stress figures there replace the earlier ones, and its
bend and droop figures agree with them. The on-resistance spread rises from
29.3% at three inputs to 34.9%, and that row stands in signoff/pending. The
stress ratio reads 1.05004, the same peak of sample_e against vss that gave
1.0499 before, now reached once more by the sweep. It is no sign-off corner,
so it has no pending row. The on-resistance at the other crossings is still
that of the three inputs.

The first run at slow_mos_fast_passives failed its operating point in the
sampler bench, and then put a sampler node 5% above VDD. Both were mended
(the bench starts at mid-scale with the latch in one state, and MEP is
0.3 um), and the figures above are from the mended tree. Every other block
worked at every crossing.

Sampler with its hold drive
---------------------------

With the hold drive (the switch gate held at vlow in hold and kicked
below vss) the sampler bench was run again at every crossing, on the tree
of commit 87ac8cf (``signoff sim crossings/crossings.toml sampler`` at the
five crossings, schematic). Its figures there replace the sampler's figures above.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Stress ratio
     - Kick (mV)
     - vlow drift (mV)
     - Droop full (LSB)
     - Droop swing (LSB)
     - On-resistance spread
   * - slow_hot
     - 1.0486
     - 26.9
     - 0.5
     - 0.006
     - 0.028
     - 23.9%
   * - fast_hot_low
     - 1.0467
     - 26.5
     - 7.5
     - 0.53
     - 1.76
     - 47.6%
   * - fast_cold_high
     - 1.0478
     - 32.5
     - 1.0
     - 0.002
     - 0.003
     - 20.3%
   * - slow_mos_fast_passives
     - 1.0487
     - 17.5
     - 0.4
     - 0.002
     - 0.023
     - 39.0%
   * - fast_mos_slow_passives
     - 1.0472
     - 32.7
     - 7.5
     - 0.26
     - 0.99
     - 23.1%

Every sampler device stays within VDD + 5% in steady conversion and vlow
within 10 mV over a hold at every crossing. The droop is still worst at
fast_hot_low, where it was 0.75 and 2.63 LSB with the gate at vss. The
on-resistance spread of 47.6% at fast_hot_low comes from the droop case
that tracks first after the bench's long hold from its operating point
(395 ohm at 0.5 V, against 358 ohm in the sweep). After such a hold at ff,
85 C and 1.08 V the boot capacitor holds 0.99 V, as the failure notes
explain. Over the sweep alone the spread there is 35%.

Common-mode edges
-----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - CM -0.02 V
     - CM 0.52 V
   * - slow, decision time
     - 21.6 ns
     - 34.1 ns
   * - slow, trip point
     - 0.46 mV
     - 0.40 mV
   * - fast, decision time
     - 8.7 ns
     - 10.0 ns
   * - fast, trip point
     - 0.84 mV
     - 0.80 mV

Both edges meet the 50 ns of decision_time and keep the trip point inside
the 0.98 mV test input (``signoff run crossings/cm_edges.toml``, SIGNOFF
PASS).
