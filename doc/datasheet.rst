kotsar datasheet
================

kotsar is a 10-bit, 250 kS/s, fully differential successive-approximation
ADC, delivered as a hard macro for IHP SG13G2. It runs from one 1.2 V supply
and a 1.0 V reference and is meant to stay on in the sensor hub of a
battery-powered device, where its power limit is 10 uW at typical. With
the controller clock-gated and taken as routed, with its wire, the macro
draws 6.70 uW at tt (see Power).

The inputs are sampled on the top plates of two binary capacitor arrays
through bootstrapped switches. The first comparison is made with no
switching, and every later bit discharges one capacitor on the side that
compared higher, which is the monotonic switching of "A 10-bit 50-MS/s SAR
ADC With a Monotonic Capacitor Switching Procedure" (Section II). The
comparator's common mode therefore walks from 0.5 V down toward ground
during a conversion, so the comparator is a double-tail stage with a PMOS
input pair kept in weak inversion. A 5-bit capacitive trim on its first
stage takes out its offset, and the trim word is a pin, set once at test.

Block diagram
-------------

::

   vinp -[sampler]-+- topp -- 512 Cu (cdac) -- bp[8:0] -[driver x9]-+
                   |                                                 | dp[8:0]
                   +--------------+                                  |
                     [comparator, trim, SR latch] -- comp_p --> [controller] --> code[9:0], valid
                   +--------------+   ^ comp_clk    ^ trim[4:0]      | sample, comp_clk
   vinn -[sampler]-+- topn -- 512 Cu (cdac) -- bn[8:0] -[driver x9]-+ dn[8:0]

A conversion takes 16 cycles of the 4 MHz clock. The samplers track for six
cycles while every bottom plate sits at vref. In each of the next ten cycles
the DAC settles in the high half of the clock and the comparator decides in
the low half. The code is loaded and valid pulses for one cycle on the edge
that starts the next conversion, so a code is ready 4 us after its sampling
instant and is held for a whole conversion.

Reset holds the samplers off and every bottom plate at vref, and the boot
capacitors charge in nanoseconds while it does, so the first conversion
after reset gives a valid code. It tracks for five cycles instead of six,
because sample is loaded from the next count. Its valid rises on the 18th
rising clock edge after rst_n is released, 4.25 to 4.5 us at 4 MHz, and its
sampling instant is the 8th. No code is lost afterwards.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - analog in
     - 0 to 1 V each about a 0.5 V common mode
   * - vref
     - reference in
     - 1.0 V, drawn as charge by the DAC
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, shared by the analog blocks and the controller
   * - clk
     - in
     - 4 MHz, 16 cycles a conversion
   * - rst_n
     - in
     - asynchronous reset, active low
   * - trim[4:0]
     - in
     - comparator offset trim, offset binary, 16 at mid
   * - code[9:0]
     - out
     - result, offset binary, 512 at zero differential input
   * - valid
     - out
     - high for one clock cycle when code is loaded

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typical
     - Max
     - Unit
   * - Supply (vdd)
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Reference (vref)
     -
     - 1.0
     -
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Input common mode
     - 0.48
     - 0.5
     - 0.52
     - V
   * - Clock
     -
     - 4
     -
     - MHz

The top-plate parasitic scales every DAC step by G = Ctot/(Ctot + Cp), so
the full scale is plus or minus G times vref, about 0.98 V differential
(G = 0.980 at tt in the model bench). Test tones in this sheet are
set at -0.5 dBFS of that range.

Performance
-----------

Every figure below comes from the CI run of commit 6d0b3ca on a fresh clone
(`signoff run signoff/kotsar.toml` and `signoff/comparator.toml`), except
where a model run is named. The corners are tt (1.2 V, 27 C), slow (ss,
1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs).
A range over several values is given where the row has mismatch samples or
common modes. The source column says what was simulated:

- extracted: the comparator from its drawn layout, the sampler, DACs and
  drivers from their schematics with estimated wire loads, and the
  controller through d_cosim, with every signal through kit cells;
- whole macro: as extracted, with the controller as kit cells simulated as
  transistors;
- schematic: the block alone from its schematic;
- model: the real-number model with parameters from block runs at the same
  corner and sample;
- RTL, routed: the controller in Icarus, or its routed netlist.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 20 14 14 14 14 24

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - dc_linearity
     - at most 1.5 LSB
     - 0.41
     - 0.45
     - 0.46
     - extracted, 8 inputs
   * - conversion
     - at most 2 LSB
     - 0.33
     - 0.45
     - 0.45
     - extracted, near-Nyquist sine
   * - conversion_typical
     - at most 2 LSB
     - not measured
     -
     -
     - whole macro with the logic as kit cells, which stops in ngspice
   * - power
     - at most 10 uW
     - 6.70
     -
     -
     - macro deck and routed controller, see Power
   * - decision_time (ns)
     - at most 50
     - 12.5 to 15.5
     - 21.5 to 32.0
     - 8.5 to 9.7
     - extracted, 0 to 0.5 V common mode
   * - offset_trimmed (mV)
     - within 1.2
     - -0.37 to 0.39
     - -0.36 to 0.36
     - -0.52 to 0.55
     - extracted, 20 samples, nearer of the two words either side of zero
   * - offset_untrimmed (mV)
     - printed
     - -4.19 to 3.24
     - -3.75 to 3.32
     - -5.06 to 3.39
     - extracted, 20 samples
   * - trim_code (codes)
     - at most 1
     - 0 to 1
     -
     -
     - model task, then extracted, 5 samples
   * - sndr (dB)
     - at least 58
     - 60.2 to 60.8
     - 60.7 to 61.2
     - 59.5 to 60.0
     - model, 8 samples
   * - sndr_stretch (dB)
     - at least 60
     - as sndr
     - as sndr
     - 59.5 to 60.0, missed
     - model, 8 samples
   * - model_agreement
     - at most 2 LSB
     - 1
     - 1
     - 1
     - extracted and model
   * - logic_bench
     - 0 failures
     - 0
     -
     -
     - RTL in the model
   * - logic_reset
     - 0 unknown outputs
     - 0
     -
     -
     - RTL
   * - logic_routed
     - 0 violations
     - 0
     -
     -
     - routed
   * - logic_setup_slack (ns)
     - at least 0
     - 3.668 (at slow)
     -
     -
     - routed, 5% derate
   * - logic_hold_slack (ns)
     - at least 0
     - 0.13 (at fast)
     -
     -
     - routed, 5% derate

.. list-table:: Block figures
   :header-rows: 1
   :widths: 22 16 14 14 14 20

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - sampler_bend (LSB)
     - at most 0.25
     - 0.16
     - 0.09
     - 0.17
     - schematic
   * - sampler_droop_full (LSB)
     - at most 0.25
     - 0.002
     - 0.0007
     - 0.31, missed
     - schematic
   * - sampler_droop_swing (LSB)
     - at most 0.25
     - 0.018
     - 0.008
     - 1.17, missed
     - schematic
   * - sampler_ron (ohm)
     - at most 500
     - 301
     - 433
     - 269
     - schematic
   * - sampler_ron_variation (%)
     - at most 30
     - 19.1
     - 36.7, missed
     - 23.3
     - schematic
   * - sampler_stress_ratio
     - at most 1.05 of vdd
     - 1.047
     - 1.047
     - 1.046
     - schematic
   * - sampler_kick_depth (of vdd)
     - at least 0.02 at fast
     - 0.025 (printed)
     - 0.019 (printed)
     - 0.025
     - schematic
   * - sampler_kick_drift (mV)
     - at most 10
     - 0.5
     - 0.4
     - 9.1
     - schematic
   * - dac_settling (ns)
     - at most 100
     - 5.3
     - 10.1
     - 6.0
     - schematic
   * - trim_step_cm500 (mV)
     - 0.7 to 1.1
     - 0.69 to 1.07, missed
     - 0.54 to 0.81, missed
     - 0.81 to 1.26, missed
     - extracted, 20 samples
   * - trim_step_cm0 (mV)
     - 0.7 to 1.1
     - 0.68 to 1.05, missed
     - 0.56 to 0.86, missed
     - 0.79 to 1.24, missed
     - extracted, 20 samples
   * - trim_step_spread (%)
     - at most 10
     - 1.8 to 6.7
     - 2.3 to 8.1
     - 1.5 to 6.4
     - extracted, 20 samples
   * - offset_cm_shift (mV)
     - at most 1
     - up to 0.14
     - up to 0.14
     - up to 0.10
     - extracted, 20 samples
   * - comparator_noise (uV rms)
     - at most 300
     - 184
     - 148
     - 243
     - estimate from .noise
   * - sine_model_agreement (LSB)
     - at most 2
     - 0
     - 1
     - 1
     - extracted and model
   * - transfer_hd3 (dBc)
     - printed
     - -77.4
     - -71.6
     - -77.6
     - extracted

The comparator noise is an estimate, because ngspice has no periodic noise
analysis. The block run takes .noise with the clock high, fp and fn held at
their level halfway through the integration and the latch held precharged,
weights the input-referred density by sinc^2(pi f T_int) of the measured
integration time, and integrates it from 100 Hz to 10 GHz.

The transistor codes of the transfer against the model's at the same
inputs, and the decision time over common mode, from the same CI run:

.. image:: plots/transfer_codes.png

.. image:: plots/decision_time.png

Offset before and after trim (nearer word), 20 mismatch samples at each corner:

.. image:: plots/trim_offset.png

The model's spectrum at fast, the corner with the lowest SNDR, with the
nominal parameter set (`tb/model.py --params model/params_fast.txt`, SNDR
59.8 dB, SFDR 68.8 dB):

.. image:: plots/model_spectrum.png

Linearity from a long record
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The code density test of the model runs outside CI (`make
model-linearity`), with a coherent sine of 7 periods over 262144
conversions at 1.015 times the converter's range, after the trim task.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak INL
     - Peak DNL
     - Missing codes
     - Run
   * - tt
     - +0.30 LSB (code 253)
     - +0.08 LSB (code 538)
     - 0
     - model, nominal parameters, commit e8b58c8
   * - fast
     - +0.46 LSB (code 255)
     - -0.43 LSB (code 127)
     - 0
     - model, nominal parameters, commit e8b58c8

.. image:: plots/model_linearity_tt.png

.. image:: plots/model_linearity_fast.png

At fast the narrowest codes sit at 127, 960, 896, 255, 31 and 63, within
-0.38 to -0.43 LSB. They come from the off switch's leakage at 85 C while
the plates are held near the rails, the same effect as the sampler's droop
rows, and were -0.87 LSB at code 63 with the switch gate at vss in hold
(commit cee6471).

Power
-----

The power at tt is the sum of two transistor runs. The macro deck simulates
the samplers, DACs, drivers, the extracted comparator and the macro's input
cells with the controller through d_cosim, and its clock, reset and comp_p
pins drive the routed controller's input buffers. The controller deck
simulates the routed controller alone as kit cells with one capacitor a net
from its extraction, driven with the decisions of a busy input.

.. list-table:: Power at tt, 250 kS/s
   :header-rows: 1

   * - Part
     - Power
   * - routed controller with its wire, one conversion
     - 4.42 uW
   * - vdd without the controller: samplers, drivers, comparator, input cells
     - 1.82 uW
   * - vref: DAC charge
     - 0.46 uW
   * - total
     - 6.70 uW

The controller has 179 cells as routed, and OpenSTA with the typical
Liberty puts it at 3.75 uW. Only two of its flops see every clock edge,
and its clock tree, its thirteen clock gates and those two flops take
about half of it. The extracted
comparator takes 320 to 520 fJ a decision, about 1 uW of the vdd share.
The whole macro with the controller as kit cells stops in ngspice at every
setting tried, so the conversion row that asks for it is not measured. Its
first conversion drew 0.53 uW more from vdd than the macro deck, because
there the macro's clock input buffer charges the mapped controller's twenty
clock pins directly, where the routed controller has its own clock tree.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Part
     - Area
     - Basis
   * - comparator with trim bank and latch
     - 4308 um^2
     - drawn layout (comparator.area_um2)
   * - controller
     - 3304 um^2 of cells, 17869 um^2 of die
     - routed by the stock flow at 30% utilisation
   * - two DACs, 512 units a side
     - about 6920 um^2
     - estimate: 2 x 2 um MIM units at a 2.6 um pitch (MIM.b), 4096 um^2 of MIM alone, no routing
   * - two samplers with their hold drives
     - about 5000 um^2
     - estimate: MIM area of the boot, gate, delay, kick and hold capacitors, 4965 um^2, plus small devices
   * - drivers and interface buffers
     - about 200 um^2
     - estimate: 22 kit buffers (163 um^2) and 18 driver inverters

Only the comparator and the controller are drawn. The other figures are
estimates from device areas and leave out wiring and spacing between
blocks.

Sampler
-------

Each input is sampled by a bootstrapped NMOS switch with a PMOS beside it.
While sample is high the boot capacitor holds the switch gate about 0.9
VDD above the input, so the on-resistance over 0 to 1 V runs from 218 ohm
(fast) to 433 ohm (slow). The held value matches the input about 0.4 to
0.5 ns before the sample pin falls through mid-rail, because the switch
opens on the pin's own edge (model/params_*.txt, aperture_ns, which the
model carries).

In hold the switch gate is pulled to a local level vlow instead of vss,
because at 85 C an off switch with its gate at vss leaks a few nanoamperes
whenever its plate is near 0 V, which is where a conversion walks the
plates. vlow sits on a 3.2 pF capacitor. It stays tied to vss until a
delayed copy of sample lets go, 10 to 40 ns after the switch opens, so the
gate's charge goes to vss, and is then kicked below vss through a 76 fF
capacitor, by 0.025 VDD, so that no device sees more than VDD + 5% in
steady conversion. The first tracking after power-up puts more than that
across the switch for a few nanoseconds. The kick halves the leakage at
fast. The sampler's own figures are in the block table above (schematic,
sampler bench).

After a hold of many microseconds at fast and hot with 1.08 V, such as a
long reset, the boot capacitor sits at about 0.99 V, and the first tracking
phase that follows has about 10% more on-resistance. The conversions after
it are not affected.

Trim
----

The trim word moves the comparator's trip point by about 0.9 mV a step at
tt, with words 15 and 16 half a step either side of the untrimmed offset.
The production trim is the task in model/kotsar_trim.sv. With both inputs
tied to vref/2 it makes one conversion for each trim bit, from the MSB
down, and keeps the bit when the code is 512 or more, so five conversions
find the word. The task keeps the largest word whose trip point lies below
zero, so the offset it leaves lies between minus one trim step and zero.
The tables give the nearer of the two words, which the task does not pick.
The task holds the tester for eight conversions, about 32 us: one that
settles the shorted inputs, the five of the search and two with the chosen
word, whose code it returns. The word is written to the trim pins and
stays there. On transistors the word the task finds on the model leaves
the code within one code of 512 in the trimmed bench (5 samples at tt).
The range of 15.5 steps covers the largest untrimmed offset of every
sample with at least 5.7 mV to spare.

Model
-----

model/kotsar.sv is the converter for chip simulation, with the macro's pins
and vinp, vinn and vref as real ports. It runs the controller's RTL inside,
so it makes the macro's own sequence, and carries the unit capacitors'
mismatch, the top-plate gain loss, the sampler's on-resistance and bend,
droop and feedthrough in hold, and the comparator's offset, trim step and
noise estimate at the present common mode. The controller instantiates the
kit's clock gate, so the kit's cell models are read as libraries. Every
parameter is read from a file. The nominal sets for tt, slow and fast are in
model/params_*.txt:

::

   cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
   iverilog -g2012 -o kotsar.vvp -l $cells/sg13g2_stdcell.v -l $cells/sg13g2_udp.v \
     rtl/kotsar_ctrl.sv model/kotsar.sv your_bench.sv
   vvp kotsar.vvp +kotsar_params=model/params_tt.txt +kotsar_seed=1

or, for the tone of this sheet, `python3 tb/model.py --params
model/params_tt.txt --workdir build/model/tt`. On the converter benches the
model agrees with the transistors within 1 code at every corner.

Known limits
------------

These figures miss their limits, each after the attempts kept
in the design's failure notes, and stand in the pending list of the
sign-off:

- The held top plates droop at fast (85 C), 0.31 LSB with the DAC walking
  the plates and 1.17 LSB with the input swung to the opposite full scale
  during hold, against 0.25 LSB, through the off switch's leakage. The
  hold drive halves that leakage, and a deeper kick would put the
  sampler's devices over VDD + 5% as tracking starts. SNDR at fast meets
  its row (see the table above).
- The switch's on-resistance varies by 36.7% over 0 to 1 V at slow,
  against 30%.
- The trim step follows kT/q of the weak-inversion pair, so it runs from
  0.54 mV at slow to 1.26 mV at fast over the samples, against 0.7 to
  1.1 mV. The offset that the production task leaves can therefore
  approach one whole step (the steps reach 1.26 mV at fast).
- The routed controller takes 4.42 uW against its 4 uW target, so
  the macro's 6.70 uW is over its 6.5 uW target, though well inside
  the 10 uW limit.
- The conversion of the whole macro with the logic as transistors is not
  measured, because ngspice stops that deck. The same conversions with the
  controller through d_cosim are within 0.35 LSB of a straight line.
- The sign-off run in CI took 26.7 minutes and 165 CPU minutes on eight
  cores, inside its 30 minutes but without a quarter in hand, and over the
  130 CPU minutes that a two-core machine would need.
