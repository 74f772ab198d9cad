# kotsar

kotsar is a 10-bit, 250 kS/s, fully differential SAR ADC hard macro for IHP
SG13G2. It is the always-on converter of a battery-powered sensor hub and is
designed to draw at most 10 uW from 1.2 V. The input is sampled on the top
plates of two binary capacitor arrays, the first comparison is made with no
switching, and each later bit discharges one capacitor on the side that
compared higher. This is the monotonic switching of "A 10-bit 50-MS/s SAR ADC
With a Monotonic Capacitor Switching Procedure" (Section II). The comparator's
common mode therefore falls from 0.5 V toward ground during a conversion, and
it is a double-tail stage with a PMOS input pair and a 5-bit capacitive offset
trim.

Every analog block is built as transistors. The comparator, with its trim
bank and SR latch, is drawn in Magic and every bench that uses it simulates
its extracted netlist. In hold each sampling switch has its gate kicked
below vss, which halves its leakage at 85 C where the conversion walks the
held plates toward 0 V. The sampler, the DACs and their drivers are still
schematics with estimated wire loads. The conversion controller keeps two
flops on the free-running clock and puts the rest behind the kit's clock
gates, and it runs either through d_cosim (Verilator) or as kit standard
cells simulated as transistors.

## Block diagram

```
 vinp -[sampler]-+- topp -- 512 Cu (cdac) -- bp[8:0] -[cdac_driver x9]-+
                 |                                                      | dp[8:0]
                 +------------------+                                   |
                     [comparator, trim bank, SR latch] -- comp_p, comp_n --> [kotsar_ctrl] --> code[9:0], valid
                 +------------------+   ^ comp_clk       ^ trim[4:0]        | sample, comp_clk
 vinn -[sampler]-+- topn -- 512 Cu (cdac) -- bn[8:0] -[cdac_driver x9]-+ dn[8:0]
```

A conversion takes 16 cycles of the 4 MHz clock. The samplers track for six
cycles while every bottom plate sits at vref, then ten cycles each give the
DAC the high half and the comparator the low half. The code is loaded and
valid pulses on the edge that starts the next conversion. Reset holds the
samplers off and every plate at vref, which charges the boot capacitors in
nanoseconds, so the first conversion after reset counts. It tracks for five
cycles, and its valid rises on the 18th rising clock edge after rst_n is
released (4.25 to 4.5 us).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | 0 to 1 V each about a 0.5 V common mode (0.48 to 0.52 V) |
| vref | reference in | 1.0 V, drawn as charge by the DAC |
| vdd, vss | supply | 1.08 to 1.32 V, shared by the analog blocks and the logic |
| clk | in | 4 MHz, 16 cycles a conversion |
| rst_n | in | asynchronous reset, active low |
| trim4 to trim0 | in | comparator offset trim word, offset binary, 16 at mid |
| code9 to code0 | out | result, offset binary (512 at zero input), held for a conversion |
| valid | out | high for one cycle when the code is loaded |

## Operating conditions

| Quantity | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply (vdd) | 1.08 | 1.2 | 1.32 | V |
| Reference (vref) | | 1.0 | | V |
| Temperature | -20 | 27 | 85 | C |
| Input common mode | 0.48 | 0.5 | 0.52 | V |
| Input, each pin | 0 | | 1.0 | V |
| Clock (clk) | | 4 | | MHz |
| Conversion rate | | 250 | | kS/s |
| Trim word | 0 | 16 | 31 | |

The full scale is plus or minus G times vref differential, where
G = Ctot/(Ctot + Cp) is the gain loss from the top-plate parasitic, so
full-scale test tones are set at -0.5 dBFS of the measured range.

## Results

Every figure below was made by the `.ci/run` of commit 6d0b3ca on a fresh
clone with an empty HOME on 2026-12-26 (the run of e8b58c8 the same day gave
the same figures), that is by `signoff run` of
signoff/kotsar.toml and signoff/comparator.toml; the per-corner values are
from build/signoff/kotsar/spec/values.csv. The comparator is simulated from
its extracted layout in every bench that uses it, and the sampler, DACs,
drivers and kit cells from their schematics. signoff labels such a figure
"met on the schematic", because kind models does not tell the two apart.
The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, passives wcs) and
fast (ff, 1.32 V, 85 C, passives bcs). doc/datasheet.rst gives the same
figures for an integrator, with the plots.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| dc_linearity | at most 1.5 LSB | 0.41 | 0.45 | 0.46 | transfer |
| conversion | at most 2 LSB | 0.33 | 0.45 | 0.45 | sine |
| conversion_typical | at most 2 LSB | not measured, listed | | | system |
| power | at most 10 uW | 6.70 (controller 4.42, VDD 1.82, VREF 0.46) | | | system |
| decision_time | at most 50 ns | 12.5 to 15.5 | 21.5 to 32.0 | 8.5 to 9.7 | decision, over 0, 0.25 and 0.5 V |
| offset_trimmed | within 1.2 mV | -0.37 to 0.39 | -0.36 to 0.36 | -0.52 to 0.55 | trim, 20 samples, nearer word |
| offset_untrimmed | printed | -4.19 to 3.24 | -3.75 to 3.32 | -5.06 to 3.39 | trim, 20 samples (mV) |
| trim_code | at most 1 code | 0 to 1 | | | trimmed, 5 samples |
| sndr | at least 58 dB | 60.2 to 60.8 | 60.7 to 61.2 | 59.5 to 60.0 | model, 8 samples |
| sndr_stretch | at least 60 dB | as sndr | as sndr | 59.5 to 60.0, missed | model, 8 samples |
| model_agreement | at most 2 LSB | 1 | 1 | 1 | transfer |
| logic_bench | 0 | 0 (90 codes checked) | | | logic (RTL) |
| logic_reset | 0 | 0 | | | reset (RTL) |
| logic_routed | 0 | 0 | | | flow |
| logic_setup_slack | at least 0 ns | 3.668 (slow) | | | flow |
| logic_hold_slack | at least 0 ns | 0.13 (fast) | | | flow |

The rows of our own hold the block targets and the review's findings.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| sampler_bend | at most 0.25 LSB | 0.16 | 0.09 | 0.17 |
| sampler_droop_mid | at most 0.25 LSB | 0.0005 | 0.0002 | 0.0004 |
| sampler_droop_full | at most 0.25 LSB | 0.002 | 0.0007 | 0.31, missed |
| sampler_droop_swing | at most 0.25 LSB | 0.018 | 0.008 | 1.17, missed |
| sampler_ron | at most 500 ohm | 301 | 433 | 269 |
| sampler_ron_variation | at most 30% | 19.1 | 36.7, missed | 23.3 |
| sampler_stress | at most 1.386 V at fast | | | 1.381 |
| sampler_stress_ratio | at most 1.05 of VDD | 1.047 | 1.047 | 1.046 |
| sampler_kick_depth | at least 0.02 of VDD at fast | 0.025 (printed) | 0.019 (printed) | 0.025 |
| sampler_kick_drift | at most 10 mV | 0.5 | 0.4 | 9.1 |
| dac_settling | at most 100 ns | 5.3 | 10.1 | 6.0 |
| decision_trip | within 0.98 mV | 0.48 to 0.49 | 0.37 to 0.38 | 0.60 to 0.62 |
| trim_step_cm500 | 0.7 to 1.1 mV | 0.69 to 1.07, missed | 0.54 to 0.81, missed | 0.81 to 1.26, missed |
| trim_step_cm0 | 0.7 to 1.1 mV | 0.68 to 1.05, missed | 0.56 to 0.86, missed | 0.79 to 1.24, missed |
| trim_step_spread | at most 10% | 1.8 to 6.7 | 2.3 to 8.1 | 1.5 to 6.4 |
| offset_cm_shift | at most 1 mV | up to 0.14 | up to 0.14 | up to 0.10 |
| transfer_gain, sine_gain | 0.9 to 1.05 | 1.021, 1.021 | 1.020, 1.021 | 1.022, 1.023 |
| transfer_hd3 | printed | -77.4 dBc | -71.6 dBc | -77.6 dBc |
| trim_range_margin | printed | 8.1 to 15.9 mV | 5.7 to 11.6 mV | 9.8 to 19.2 mV |
| system_gain | 0.9 to 1.05 | 1.022 | | |
| sine_model_agreement | at most 2 LSB | 0 | 1 | 1 |
| sndr_nominal | at least 58 dB | 60.6 | 61.0 | 59.8 |
| comparator_noise | at most 300 uV (estimate) | 184 | 148 | 243 |
| logic_bench_routed, logic_reset_routed | 0 | 0, 0 | | |
| logic_gate_setup_slack, logic_gate_hold_slack | at least 0 ns | 124.302 (slow), 0.15 (fast) | | |
| logic_drv_violations | 0 | 0 | | |
| power_logic | at most 4 uW | 4.42, missed | | |
| power_gated | at most 6.5 uW | 6.70, missed | | |
| cosim_code_error_lsb (system, printed) | | 0.35 | | |

The missed rows stand in signoff/pending, and doc/failures.rst keeps their
attempts and the analysis of the trim step, which follows kT/q of the
weak-inversion input pair. The trim range covers the largest untrimmed
offset of every sample with at least 5.7 mV to spare.

The power row is judged on the controller as it is routed. The system bench
(tb/system.py) runs two decks side by side, each on one thread. The macro
deck (tb/system.sp) simulates the analog core and the macro's input cells as
transistors with the controller through d_cosim, and loads clk, rst_n and
comp_p with the routed controller's input buffers. It gives the VDD and VREF
share and the codes of three conversions from reset. The controller deck
(tb/controller_power.sp) simulates the routed controller as kit cells with
one capacitor a net from the flow's 6_final.spef, driven through kit buffers
with the decisions of a busy input. system.power_uw is the sum of those two
transistor runs at tt, 6.70 uW against the 10 uW limit. The routed
controller takes 4.42 uW of it, over its 4 uW target, so the macro is
over its 6.5 uW target as well.

The macro deck with the mapped controller as kit cells stopped ngspice at
every setting tried (doc/failures.rst, System bench with the clock-gated
controller). The specification's conversion_typical row asks for the logic
as transistors in the same run, so it stands unmeasured in signoff/pending,
and the macro deck's own code error is printed as
system.cosim_code_error_lsb (0.35 LSB).

The drawn comparator (signoff/comparator.toml, SIGNOFF PASS) is clean in
the kit's DRC deck, matches its schematic in LVS, and covers 4308 um^2
(comparator.area_um2). Its first-stage nodes carry 29.18 and 29.20 fF
(the extracted netlist of that run), its largest distance to a substrate tie is 4.1 um
against the 20 um of LU.b, and no wide-line spacing is violated. The
extracted comparator takes 320 to 520 fJ a decision against the plan's
100 fJ, which is about 1.3 uW of the total power, because its latch and
output nets carry the drawn wiring.

ngspice stops the kit-cell decks with "timestep too small" after a NaN at
clock edges, and where it stops moves with every change to the netlist or
the step (doc/failures.rst, Whole converter). The same kind of stop, with a
NaN on the idle comparator's tail, can hit the block runs of the model and
the converter decks, so the command benches make a run that stops that way
again with the step ceiling times 0.9, 0.8 and then 0.5, and say so in
their logs. The system bench does so for its macro deck, 5.4 minutes a
run in the CI run above, and runs the controller deck, 12.5 minutes, once.

Each converter bench simulates the controller in one of these forms:

| Bench | Controller |
|---|---|
| transfer, sine, trimmed | rtl/kotsar_ctrl.sv through d_cosim (Verilator), signals through kit buffers |
| system | rtl/kotsar_ctrl.sv through d_cosim in the macro deck, and beside it the routed netlist as kit cells with one capacitor a net from the flow's SPEF (tb/controller_power.sp) |
| model, and the model half of transfer, sine and trimmed | rtl/kotsar_ctrl.sv inside model/kotsar.sv (Icarus) |
| logic, reset | rtl/kotsar_ctrl.sv in Icarus, inside the model for logic |
| logic_routed, reset_routed | the routed netlist of the flow (build/flow/kotsar_ctrl_routed.v) with the kit's cell models, no delays |
| controller_power (outside CI) | the routed controller deck of the system bench alone (`make controller-power`) |

The crossings of the specification's ranges are in doc/crossings.rst
(`make crossings`, run once outside CI). Every block worked at every
crossing once the sampler was mended. The droop rows are worst at the fast
and hot crossing at 1.08 V (0.75 and 2.63 LSB), and the trim step moves
outside its window at the hot crossings and at slow MOS with fast passives.

## Model

model/kotsar.sv is the converter for chip simulation. It has the macro's
pins, with vinp, vinn and vref as real ports, and runs rtl/kotsar_ctrl.sv
inside, so it makes the same sequence as the transistors. Its analog part
follows the conversion step by step:

- While sample is high each top plate tracks its input through the
  sampler's on-resistance at that input (a first-order lag). When sample
  falls the difference of the plates is bent by the sampler's measured
  polynomial.
- In every comparison a plate sits at its held value less vref times the
  capacitance switched so far over the total capacitance of its side, so
  the gain G = Ctot / (Ctot + Cp) and each unit's mismatch come in through
  the measured capacitances.
- The comparator decides on the plates' difference against its trip point,
  offset + (word - 15.5) x step, both interpolated at the present common
  mode between their values at 0, 0.25 and 0.5 V, plus a Gaussian draw of
  its noise estimate ($dist_normal, seeded).
- While held, each plate moves with the off switch's leakage at its own and
  its input's voltage, and follows the input through the switch's
  drain-source capacitance. The leakage table is taken with the switch
  gate at its hold level, every 10 mV of plate voltage up to 0.2 V and
  every 0.1 V above, and is read in log current along the plate axis,
  because the off current falls by e every 40 mV or so where the late bits
  hold their plates.

Every parameter is read from one file, written by the block runs of
tb/model_params.py at the same corner and mismatch sample (`signoff` passes
the corner's models and netlists). The parameter sets of the three corners
without mismatch are generated into model/params_tt.txt, params_slow.txt and
params_fast.txt by `make model-params`, so the model runs without ngspice:

```
make model-tone                      # tone at every corner from model/params_*.txt
python3 tb/model.py --params model/params_tt.txt --workdir build/model/tt
make model-linearity LINEARITY_CORNER=fast   # code density test, about 16 minutes
make plots RUN=build/signoff         # datasheet plots from a signoff run
make leakage-sweep                   # 10 mV leakage sweep at fast for the model's test
```

tests/test_model.py holds the model's leakage at fast within 10% of a
separate 10 mV sweep of the held plate from 0 to 0.2 V, with the gates at
the hold level of model/params_fast.txt. Both files are generated, so after
a change to the sampler run `make model-params` and then `make
leakage-sweep`.

The code density test runs outside CI, because its 262144 conversions take
about 16 minutes a corner on one core. The model bench's +tone_step_ns
plusarg sets the step of its tone for such long records.

| Plusarg | Meaning |
|---|---|
| +kotsar_params=FILE | parameter file (required) |
| +kotsar_seed=N | seed of the comparator noise, 1 by default |
| +kotsar_source_ohm=R | source resistance of the driver, added to the switch's, 0 by default |
| +kotsar_sample_delay_ns=T | delay from the clock edge to the sample pin's fall in the controller that drives the macro, 0 by default |
| +kotsar_no_noise | comparator without its noise draw, for checks against a reference search |

The production trim is the task in model/kotsar_trim.sv, included into the
tester's module. It shorts the inputs at vref/2 and makes one conversion for
each trim bit from the MSB down, changing the word just after valid so the
whole conversion sees it. A code of 512 or more means the trip point is still
below zero, so the bit is kept. The model bench (tb/model.py) runs the task,
then converts a tone at -0.5 dBFS of the converter's own range (G x vref) at
bin 509 of 1024 (124.3 kHz), coherent and without a window, and tb/spectrum.py
gives SNDR, SFDR and ENOB.

The transfer, sine and trimmed benches (tb/converter.py) each run their deck
on transistors and the model on the pin voltages of that run, and pair the
codes by sampling instant. The trimmed bench takes its word from the task on
the model and prints one input-pair finger's mismatch draw from the block
run and from the converter deck. ngspice draws mismatch instance by instance
in netlist order, so the comparator is the first instance in both, and the
bench fails if the two draws differ.

## Controller

rtl/kotsar_ctrl.sv is checked by two Icarus benches in tb/logic/, each run
on the RTL and on the routed netlist, and it goes through the kit's stock
OpenROAD flow.

| Bench | What it checks |
|---|---|
| logic | the controller inside the model with the nominal tt parameters and no comparator noise: every code against a reference search written in the bench, 19 DC levels from full scale to full scale and a tone at bin 509, valid once every 16 cycles with its code checked, six tracking cycles with dp and dn low (five in the first conversion after reset, valid on the 18th edge after release), exactly one of dp[k] and dn[k] per decided bit, comp_p flipped 0.01 to 1 ns either side of the capture edge, and resets at power-on, in bit 6 and in tracking, and of 1 ns, one cycle and ten cycles asserted while tracking, in bit 9 and in bit 0, each followed by its first code and by dp and dn low until the first capture |
| reset | every output bit scanned every 5 ns after reset is first applied, with comp_p unknown until the first comparison; any x or z counts |
| flow | flow/flow.sh runs ORFS with flow/config.mk and flow/constraint.sdc at the slow and fast Liberty with a 5% derate, and tb/flow.py reads routing DRC and antenna violations, the worst setup and hold slack, and the worst setup and hold slack of the clock gates' enables at their GATE pins |

The routed netlist (build/flow/kotsar_ctrl_routed.v, made by `make routed`
under a lock so that two benches can ask for it at once) runs at gate level
with the kit's sg13g2_stdcell.v and sg13g2_udp.v. Icarus prints "sorry:
ifnone with an edge-sensitive path is not supported" for the cells'
specify blocks and goes on. No SDF is read, so the gate-level runs check
function and reset with no cell delays, and timing is left to the flow's
slack rows. `make logic` and `make logic-routed` run both benches outside
signoff.

Only the counter's two low bits run on the free-running clock. Every other
flop sits behind a kit clock gate (sg13g2_lgcp_1, instantiated by hand
because the kit marks it dont_use) that passes only the edges where its
flops can change:

| Gate | Flops | Edges passed in a conversion |
|---|---|---|
| count_gate | counter bits 3 and 2 | 4, where the low bits are 11 |
| status_gate | reset synchronizer, sample, compare, valid | 3, and every edge while the synchronizer has not released |
| gen_bit[k].gate | decision and taken flops of bit k | 2, where the bit loads and where the conversion ends |
| code_gate | output register | 1, the load edge |
| comp_gate | none, it makes comp_clk on the inverted clock | 10 |

Icarus and Verilator read the kit's sg13g2_stdcell.v and sg13g2_udp.v as
libraries for the gates, and both syntheses keep the instances. The flow
builds one unbalanced clock tree of sg13g2_buf_1 without dummy loads on clk
and on the output register's gated clock (CTS_ARGS in flow/config.mk),
because a tree balanced against the gated flops put a chain of delay
buffers on the free-running clock. The other gates drive their flops
directly (flow/cts.tcl), because a tree there only adds buffers that toggle,
and the flow bench counts max slew, capacitance and fanout violations to
hold that within the Liberty's limits. OpenSTA times every gate's enable
against the gate's own setup and hold at both corners with the derate. Two
runs of the flow from a clean tree placed the same 179 cells with the same
slack, and the flow bench prints the count of each run.

The constraints leave the comparator 65 ns after the falling edge for
comp_p (5 ns of comp_clk, the 50 ns decision limit and 10 ns for the SR
latch and buffer) and make dp, dn and sample arrive within 25 ns of the
rising edge, so the DAC keeps its 100 ns before the next comparison.

## Sign-off

signoff is the sign-off tool of this project and must be installed to run the
checks. Its last line is the verdict, and only SIGNOFF PASS is signed off.
While parts are missing the run ends in SIGNOFF OPEN, with everything that
fails listed in signoff/pending. The main run builds everything from source
and signs off:

```
make signoff
```

`make signoff` builds the netlists, the controller's views, the comparator's
GDS and the routed controller with its SPEF, then runs `signoff run` on
every configuration in signoff/ side by side, each into
build/NAME.signoff.log, and prints the logs and the pending list. One
configuration can be run alone once that build is done, for example
`signoff run signoff/comparator.toml`.

signoff/kotsar.toml holds every row of the converter, judged on the
schematics and the extracted comparator. signoff/comparator.toml is the
drawn comparator alone: DRC in the kit's deck, LVS, the decision time on
its extracted netlist, the two IHP rules measured by layout/rules.py and
two planted faults. One leaves a trim unit off the fp bus and is caught by
LVS. The other enters a longer tail in the schematic and the layout script
alike, so LVS matches and the decision time at slow catches it.
signoff/kotsar.toml plants three faults of its own: the sampler's MB gate
on the wrong node, which overstresses the bootstrap (sampler_stress_ratio),
bit 4's array of the P side wired to bit 5's bottom plate in
spice/kotsar.spice, which the model's block runs carry into its SNDR
(sndr_nominal), and every decision captured one cycle late in the
controller (logic_bench).

The tests of our own measurement scripts are run by:

```
make test
```

.ci/run installs what these need and runs `make test` and `make signoff`.
pytest is installed with pip because the machine's Python has no packaged
copy.

## Tools

| Tool | Used for |
|---|---|
| signoff | sign-off of every row and planted fault |
| ngspice with OSDI | every bench, with the PDK's PSP models |
| xschem | netlists of the leaf schematics |
| Verilator and ngspice's vlnggen | the controller for d_cosim |
| Yosys with read_slang | the controller mapped to sg13g2_stdcell and written as SPICE |
| Magic | the comparator layout, from layout/comparator.tcl |
| KLayout and its Python module | DRC through signoff, the rule measurement and the layout picture |
| Netgen | LVS through signoff |
| OpenROAD flow scripts (FLOW_HOME), OpenROAD and OpenSTA | the controller placed and routed, its slack and its power at typical |
| Python 3 with numpy, pytest, klayout | measurement scripts and their tests |
| matplotlib | doc/plots.py, outside CI (`make plots`) |

The PDK is IHP SG13G2 under PDK_ROOT.

## Run time

Times of the `.ci/run` of commit 6d0b3ca on a fresh clone with an empty
HOME, on 2026-12-26, on one eight-core machine with nothing else running:
26.7 minutes of wall time and 165 minutes of CPU (user 163.1, sys 1.7, from
`time .ci/run`); the run of e8b58c8 the same day took 28.8 and 178. Times
vary from machine to machine by a third or more. `make test` took 1.4
minutes and the flow 0.9 minutes before `signoff run` started. The two
configurations run side by side, signoff/kotsar.toml on every core with one
ngspice thread a run and signoff/comparator.toml on two.

| Bench | Runs in `signoff run` | Minutes each |
|---|---|---|
| system | tt, two decks side by side | 12.5, started at once |
| transfer | 3 corners | 9.7 to 10.7 |
| sine | 3 corners | 9.8 to 10.7 |
| trimmed | 5 samples at tt | 2.9 to 4.1 |
| model | 8 samples and the nominal run at 3 corners | 0.9 to 1.4 |
| trim | 20 samples at 3 corners | 0.18 to 0.75 |
| decision | 3 corners x 3 common modes | 0.29 to 0.40 |
| sampler | 3 corners | 2.0 to 2.1 |
| dac_settle | 3 corners | 0.1 |
| logic, reset and their routed runs, flow | once each | under 0.1 (the flow itself runs before, 0.9) |
| faults of kotsar.toml | sampler, model and controller faults | 4.5 for the check, after the rows |
| comparator.toml | DRC, LVS, decision, rules, 2 faults | 2.9 for the rows, 4.8 for the faults |

The spec check of kotsar.toml took 19.8 minutes and its faults 4.5 minutes
after it. The run is inside its 30 minutes but without the quarter in hand
that a slower machine needs, and its CPU time is over the 130 minutes that
a machine with two cores would need to stay under CI's 120-minute limit.
signoff/pending lists that as ci_time, with the attempts.

## Files

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics, MOS symbols with junction areas, xschemrc |
| spice/ | kotsar.spice, the hand-written top above the leaf cells |
| rtl/ | the conversion controller |
| flow/ | flow.sh, config.mk and constraint.sdc for the stock OpenROAD flow, the Yosys script that maps the controller to kit cells for the SPICE top, routed_spice.tcl, which writes the routed netlist as kit cells, and wire_caps.py, which adds one capacitor a net from the flow's SPEF |
| layout/ | comparator.tcl for Magic, the rule measurement and the layout snapshot |
| tb/ | ngspice decks, the trim search, the block runs of the model parameters, the model benches and the code, decision and spectrum measurements |
| tb/logic/ | the controller's self-checking bench, its reset test and their runner |
| model/ | the real-number model, its testbench, the trim task and the generated parameter sets |
| tests/ | tests of the measurement scripts, cases/, faults/ |
| signoff/ | kotsar.toml, comparator.toml, the copied limits, pending |
| crossings/ | configurations of the crossings, run by `make crossings` |
| doc/ | datasheet.rst, design_review.rst, failures.rst, crossings.rst, plots.py and the plots it makes, the layout picture |

Every schematic is an xschem sheet and is edited as one. The comparator's
trim units are vector instances, so each netlists as its own line with its
own mismatch draw. doc/comparator_layout.png is made from the built GDS by
`make doc/comparator_layout.png`.
