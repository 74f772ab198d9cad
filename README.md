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
its extracted netlist. The sampler, the DACs and their drivers are still
schematics with estimated wire loads. The conversion controller runs either
through d_cosim (Verilator) or as kit standard cells simulated as
transistors.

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
valid pulses on the edge that starts the next conversion. After reset the
samplers stay off for one whole conversion while their boot capacitors
charge, and the first valid code comes from a conversion that tracked.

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

Every figure below is from the schematics (no layout exists yet) and was made
by the `.ci/run` of commit 4b04f8d on a fresh clone on 2026-12-25, that is by
`signoff run signoff/kotsar.toml`; the per-corner values are from its
build/signoff/kotsar/spec/values.csv. The corners are tt (1.2 V, 27 C), slow
(ss, 1.08 V, -20 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs).

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| dc_linearity | at most 1.5 LSB | 1.25 | 0.93 | 1.33 | transfer |
| conversion | at most 2 LSB | 1.25 | 1.06 | 1.31 | sine |
| conversion_typical | at most 2 LSB | 0.50 (fitted gain 1.019) | | | system |
| power | at most 10 uW | 4.33 (VDD 4.00, VREF 0.33) | | | system |
| decision_time | at most 50 ns | 6.2 to 7.9 | 10.3 to 16.7 | 3.9 to 4.5 | decision, over 0, 0.25 and 0.5 V |
| offset_trimmed | within 1.2 mV | -0.46 to 0.50 | -0.38 to 0.35 | -0.54 to 0.59 | trim, 20 samples |
| offset_untrimmed | printed | sigma 1.66 | sigma 1.49 | sigma 2.08 | trim, 20 samples (mV) |
| trim_code | at most 1 code | not run | | | waits for the tester task |
| sndr, sndr_stretch | at least 58 dB, 60 dB | not run | | | waits for the model |
| model_agreement | at most 2 LSB | not run | | | waits for the model |
| logic rows | | not run | | | wait for the logic bench and flow |

The rows of our own that hold the block targets are in signoff/kotsar.toml.
Three of them are missed and stand in signoff/pending. The trim step between
words 15 and 16 spreads from 0.66 to 1.24 mV over the samples and corners
against its 0.7 to 1.1 mV window, and the sampler's differential droop with
the input swung to the opposite full scale during hold is 2.31 LSB at fast
against 0.25 LSB. doc/failures.rst keeps the attempts.

signoff notes that the transfer and sine benches reach their operating point
only through ngspice's transient fallback. The comparator's SR latch has no
reset and sits there at its metastable midpoint until the first comparison
sets it, as a full-swing set or reset input does from any state. The system
bench starts the latch in one state instead.

## Sign-off

signoff is the sign-off tool of this project and must be installed to run the
checks. Its last line is the verdict, and only SIGNOFF PASS is signed off.
While parts are missing the run ends in SIGNOFF OPEN, with everything that
fails listed in signoff/pending. The main run builds everything from source
and signs off:

```
make all
signoff run signoff/kotsar.toml
signoff run signoff/comparator.toml
```

signoff/kotsar.toml holds every row of the converter, judged on the
schematics and the extracted comparator. signoff/comparator.toml is the
drawn comparator alone: DRC in the kit's deck, LVS, the decision time on
its extracted netlist, the two IHP rules measured by layout/rules.py and
the planted layout faults.

The tests of our own measurement scripts are run by:

```
make test
```

.ci/run installs what these need and runs them all, then prints the pending list.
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
| Python 3 with numpy, pytest, klayout | measurement scripts and their tests |

The PDK is IHP SG13G2 under PDK_ROOT.

## Run time

Time of one run of each bench in the `.ci/run` above: eight runs at a time on
eight cores, one ngspice thread a run, so each run's wall time is close to its
CPU time. The whole `.ci/run` took 35 minutes (2091 s), of which the system
bench alone took 31.5; the rest ran beside it.

| Bench | Runs in `signoff run` | Minutes each |
|---|---|---|
| sampler | 3 corners | 0.14 to 0.17 |
| dac_settle | 3 corners | under 0.1 |
| decision | 3 corners x 3 common modes | 0.20 to 0.25 |
| trim | 20 samples at 3 corners | 0.12 to 0.28 a sample |
| transfer | 3 corners | 4.5 to 4.8 |
| sine | 3 corners | 4.5 to 4.6 |
| system | tt | 31.5 |
| fault comparator_tail_length | decision, short runs | 40 s for the whole check |

## Files

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics, MOS symbols with junction areas, xschemrc |
| spice/ | kotsar.spice, the hand-written top above the leaf cells |
| rtl/ | the conversion controller |
| flow/ | Yosys script that maps the controller to kit cells |
| layout/ | comparator.tcl for Magic, the rule measurement and the layout snapshot |
| tb/ | ngspice decks, the trim search and the code measurement |
| tests/ | tests of the measurement scripts, cases/, faults/ |
| signoff/ | kotsar.toml, comparator.toml, the copied limits, pending |
| crossings/ | configurations of the crossings, run by `make crossings` |
| doc/ | design_review.rst, failures.rst, crossings.rst, the layout picture |

Every schematic is an xschem sheet and is edited as one. The comparator's
trim units are vector instances, so each netlists as its own line with its
own mismatch draw. doc/comparator_layout.png is made from the built GDS by
`make doc/comparator_layout.png`.
