Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Sampler
-------

Longer switch channel leaked more
  A longer channel on the sampling switch was tried against hold leakage and
  leaked 7 to 9 times more per um at ff and 85 C. The short device's halo
  implant is what keeps its off current low in this PDK, so the switch stays
  at minimum length.

Protection device over-stressed
  The gate-discharge protection device saw vin + Vth (1.51 V at tt) because
  its source node floated at vdd - Vth. A PMOS now holds that node at vdd
  while tracking.

Spikes at the sample edges
  The bootstrap's low node dipped below vss at the edges of sample and put
  1.50 V across a device at fast. Resizing four devices brought the peak to
  1.43 V, still above the 1.386 V allowed at fast. In the second cut the
  inverter that drives the low node takes a delayed copy of sample
  (sample_d), so the node no longer moves before the boot capacitor is
  connected, and the peak is 1.364 V at fast.

Slower sample inverter
  A weaker inverter, meant to keep the boot charging switch on longer, shorted
  the boot capacitor through two switches and raised the on-resistance at
  0.985 V from 225 to 337 ohm at fast. It was reverted.

Sampler bench operating point
  The DC operating point failed because the held top plates float at t = 0.
  The bench now sets an initial condition on both top plates.

Sampler bench run time
  A 0.5 ns transient step took 35 s a transient. A 5 ns step with the source
  breakpoints cut the three transients to 13 to 17 s in all.

Droop with the input swung during hold
  With the input driven to the opposite full scale during hold, the held
  plates drooped by 4.46 LSB at fast with cross-coupled dummy switches,
  because the off switch then sees up to 1 V across it and its leakage and
  drain-source coupling no longer cancel. A narrower switch gave 3.29, 2.80
  and 2.31 LSB, with the on-resistance rising toward its 500 ohm limit. Two
  switches in series with the middle node pulled to vss gave 1.05 LSB but
  an on-resistance above the limit. Holding the switch gate below vss gave
  0.069 LSB but 1.51 V of stress (0.70 LSB with the gate at -0.06 V). The
  best figure that keeps every other sampler row is 2.31 LSB, so the row
  stands in the pending list. With the boot input switches below, the same
  case gives 2.21 LSB at fast (`signoff sim signoff/kotsar.toml sampler
  --corner fast`, schematic).

Bend at the sampling instant
  The sampled differential bent away from a straight line by 1.71 LSB at
  tt, 1.35 at slow and 1.88 at fast over inputs of -0.94 to +0.94 V (the
  sampler bench's bend sweep on the first-cut switch, schematic). MB turned
  on about 40 ps after sample fell, while the switch gate was still up, and
  pulled boot_n down against MI, whose gate was the switch gate. The current
  came from the input and the held plate through MI and MS and depended on
  vin. We tried driving MI from a NOR of sample_b and sample_d (0.14 LSB at
  tt, and 1.40 V on the NOR's PMOS) and delaying the gate discharge until
  boot_n had fallen (0.11 LSB, 1.51 V on the new gate). The cell now puts
  boot_n on vin through MI, gated by sample_e (sample_d inverted), and MJ,
  gated by sample_d. Both are off before MB pulls boot_n, so MB no longer
  draws on vin. The bend is 0.18, 0.12 and 0.16 LSB at tt, slow and fast.
  Gating MI by sample itself gave 0.02 LSB, but MI then fought MB at the
  start of tracking and the stress at fast went to 1.41 V.

Hold latched with a strong gate drive
  With MT at 4 um, or MT at 3 um and MC at 2 um, the hold at fast settled
  with the switch gate at 0.56 V and the held plate following the input,
  because MN2 stayed on and kept MT on against the discharge path. MT is
  3 um and MC 1 um. The walked full-scale droop case catches this state
  (the droop reads over 100 LSB).

Stress over VDD + 5% at slow
  Against each corner's own VDD, the first cut peaked at 1.051 at tt, 1.065
  at slow and 1.038 at fast, and the switch pair above first gave 1.050,
  1.068 and 1.048. At slow the peak was the gate of MIN against vss, that
  is the kit buffer's sample output 73 mV above VDD at the falling edge of
  sample, just before the output falls. Narrowing MN1 to 0.5 um gave
  1.164 V, and faster sample inverters (MIP 1.5 um, MIP2 3 um) 1.160 V,
  with MN2's gate to source peaking as boot_n fell faster than the gate
  could follow. A 9.8 fF MIM on sample (CQ) damps the bump, and the peaks
  are now 1.032, 1.049 and 1.033 (6.3 fF gave 1.0499 at slow).

Full-scale droop with the DAC walking the plate
  With the input at +0.97 V (0.95 V and the 10 mV step of the on-resistance
  case on each side) and the DAC stepping the held plates as the
  conversion of code 1016 does, the off switch of the positive side has
  nearly the whole input across it for most of the hold, and the droop
  is 0.641 LSB at fast against 0.25 LSB. In short runs of this case alone,
  a 2 um MP gave 0.653 LSB, so MP is not the leak. A 2.5 um MS gave 0.496
  LSB, and with MP widened to 4 um 0.487 LSB. The leak falls faster than the
  width of MS, but 0.25 LSB would still need MS below 2 um, which would take
  the on-resistance at slow well past 500 ohm (it is 413 ohm at 3 um, and
  the narrower switch was not simulated for it). The row stands in the
  pending list with 0.641 LSB.

Sampler bench run time with the bend sweep
  The bench now runs the eleven-input bend sweep (7.7 us at a 2 ns step)
  and the three droop cases with the comparator and the DAC drivers as
  loads, about 80 s a corner.

Comparator
----------

SR latch hysteresis
  A NAND SR latch hung straight on sb and rb loaded them differently
  depending on its state, which gave millivolts of hysteresis. Two
  inverters now isolate sb and rb, and a NOR latch follows them.

Trim bits as multi-finger devices
  A trim bit drawn as one device with 2^k fingers shares one mismatch draw
  and does not scale its edge capacitance with the count. Each bit is now
  2^k instances of one unit device.

Metastable hold at long time steps
  With long time steps the latch stayed metastable at 0.98 mV far longer
  than it does at a fine step. The decision deck limits the step to 0.1 ns.

Energy per decision
  The first cut drew about 200 fJ per decision, because the tail kept
  charging the first-stage nodes toward vdd after the latch had decided. The
  tail now turns off once s or r rises, which gives 71 to 98 fJ.

Trim step low at 0 V common mode
  At 0 V common mode the pair runs out of headroom before the first-stage
  nodes reach the threshold of narrow second-stage inputs, and the trim step
  there was low. The second-stage inputs are now 3 um wide, so they conduct
  from about 0.3 V.

Trim step spread at fast
  At fast the step still changed by more than 10% over the common modes. A
  longer tail device and an 18 um input pair keep the pair in weak
  inversion at every common mode.

Input-pair bulk on the tail
  With the pair's bulk on the tail node the drain junction bias, and so the
  trim step, moved with the common mode. The bulk now goes to vdd, and the
  trim units were lengthened to 0.36 um to bring the step back into range.

Operating point of the trim fixture
  The operating point of the trim fixture fell back to gmin stepping, which
  took about half the time of every decision. Node sets now start the
  latches in their reset state.

Decision window too short for a slow comparator
  With the tail length planted ten times too long, the decision deck ended
  before the comparator decided, and the measure failed instead of giving a
  long time. The deck now holds the clock high for 124.6 ns and runs for
  150 ns, so a slow decision is measured.

Controller
----------

Icarus and the inside operator
  The first controller used the inside operator for the bit cycles, which
  Icarus does not accept. The range is now written as two comparisons.

Verilator multiple drivers
  Verilator reported a register as driven from more than one block
  (MULTIDRIVEN). Each register is now written in a single always_ff block.

vlnggen library name
  vlnggen names its library after the first .v argument, and our sources are
  .sv. The make rule takes the one library that it leaves behind, and fails
  if there is not exactly one.

Kit-cell pin order
  write_spice writes an instance's nodes in its module's port order, which
  differs from the kit's transistor netlist. The synthesis script reads
  blackbox modules with the pins in the kit's SPICE order.

Whole converter
---------------

Time step on the converter benches
  With a 10 ns maximum step the transfer bench at tt gave 1.61 LSB of
  largest error, against 0.61 LSB with a 1 ns step, in two `signoff sim`
  runs of an earlier tree, because the DAC steps and the comparator edges
  were undersampled. The transfer, sine and trimmed decks use 1 ns. (The
  transfer bench of the present tree gives 1.25 LSB at tt; see the README.)

The system bench stopped with "timestep too small"
  The system bench, with the controller as kit-cell transistors, stopped at
  6.75 us with a 10 ns step and at 2.5 us with a 1 ns step, each time a few
  tenths of a nanosecond into a clock edge. ngspice names the first node in
  its list that failed to converge, here vref, which does not locate the
  cause. The operating point also left the comparator's SR latch, which has
  no reset, at its metastable midpoint (0.57 V on both outputs) until the
  first comparison. Runs at tt to 8 us or to the end, each changing one
  thing: itl4=100 stopped at the same moment; a 1e12 ohm shunt on every
  node at 7.9 us, 1e11 at 7.25 us, 1e10 at 1.4 us; a 200 fF load on vref at
  3.5 us; KLU lost the operating point; tighter tolerances and first-order
  integration were stopped after three to five times the normal run time. Starting
  the latch in one state with .ic, the 1 ns run reached 8.5 us. On top of
  that, reltol=1e-3 stopped at 2.6 us, trapezoidal integration at 8.4 us,
  looser abstol and vntol at 11.0 us, gmin=1e-10 at 16.6 us, gmin=1e-9 at
  7.0 us, gmin=1e-10 with pivrel=1e-2 at 4.5 us, pivrel=1e-1 at 3.1 us,
  and a 0.5 ns ceiling on
  the step ran to the end. The deck keeps the .ic and the 0.5 ns ceiling.
  The cause in the circuit is not found: the controller alone ran 12 us at
  1 ns without a stop, and the converter with the controller through
  d_cosim has not stopped in any transfer or sine run.

The system bench ran twice
  A .meas line beside a control-section run makes batch ngspice run the
  transient a second time, which doubled the bench's time. The system deck
  now runs its analysis and its measurements in the control section alone.
