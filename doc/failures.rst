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
  stands in the pending list.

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

Decision registered twice
  The controller registered comp_p into one flop and ~comp_p into another for
  each bit, so a comparator output near mid-rail at the capture edge could set
  both or neither, switching both capacitors of that bit or none. Each decision
  now sits in one flop that drives dp, and dn is its complement once the bit
  is taken. Taking "taken" from a decode of the cycle counter (29 flops) was
  tried first. A one-off deck of the kit-cell controller alone with every
  decision 1, run at tt to 9 us, showed dn6 to dn4 pulsing to 1.13 to 1.23 V
  and dn8 to 0.80 V, because the decode glitches while several counter bits
  change, and those pulses would move undecided plates. Each group of three decisions now counts
  its own in Gray code on the group clock, so every taken flag is one gate on
  bits that change one at a time. That gives 35 flops, 10 of them clocked
  every cycle, against 38 before. The same run then gave runts of 0.15 to
  0.62 V on dn, from the count and a decision of 1 changing on one edge, and
  at most 2.7 mV behind the kit buffers that the core puts on every dn.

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
  tenths of a nanosecond into a clock edge. The operating point also left the
  comparator's SR latch, which has no reset, at its metastable midpoint (0.57 V
  on both outputs) until the first comparison. Runs at tt to 8 us or to the
  end, each changing one thing: itl4=100 stopped at the same moment; a 1e12
  ohm shunt on every node at 7.9 us, 1e11 at 7.25 us, 1e10 at 1.4 us; a 200 fF
  load on vref at 3.5 us; KLU lost the operating point; tighter tolerances and
  first-order integration were stopped after three to five times the normal
  run time. Starting the latch in one state with .ic, the 1 ns run reached
  8.5 us. On top of that, reltol=1e-3 stopped at 2.6 us, trapezoidal
  integration at 8.4 us, looser abstol and vntol at 11.0 us, gmin=1e-10 at
  16.6 us, gmin=1e-9 at 7.0 us, gmin=1e-10 with pivrel=1e-2 at 4.5 us,
  pivrel=1e-1 at 3.1 us, and a 0.5 ns ceiling on the step ran to the end.

  The stops point to a NaN in the solution rather than a node that converges
  slowly. With ngdebug set, ngspice reported NaNs at the operating point of
  the transfer deck and of the small decks against one of the first nodes
  that no source fixes (vref, or the bench clock buffer's inner node), and
  every stop names one of those same nodes. The NaN warnings run out at the
  operating point, so the stop itself could not be caught. ngspice's OSDI
  load code evaluates the devices at the last iterate, so once an iterate
  holds a NaN every shorter step starts from it again. Small decks of kit
  cells alone, each run once at tt with a 1 ns ceiling unless noted, show
  where it comes from:

  ========================================================  ==============
  Deck                                                      Stop
  ========================================================  ==============
  38-flop controller, comp_p and comp_n ramped slowly       9.88 us
  the same with 1 fF on every controller net                2.63 us
  the same with 3 ns clock edges                            1.00 us
  the same with a sine clock (no breakpoints)               2.31 us
  12 toggling flops on one clock                            none in 6 us
  4 kit clock gates, 3 flops each                           1.81 us
  4 kit clock gates alone                                   1.94 us
  4 kit clock gates, enable high, 3 flops each              3.94 us
  negative-edge flop and AND as gate, 3 flops each          0.94 us
  the same with KLU                                         0.69 us
  the same with a 0.5 ns ceiling                            2.31 us
  the same with a 2 ns ceiling                              5.81 us
  ========================================================  ==============

  Every stop falls where the clock input crosses mid-rail, and none where
  the slow comparator outputs do, so the slow input is not the cause. The
  stop needs a few dozen kit cells switching on one edge, it is no property
  of the clock gate, and a shorter ceiling only moves it. No deck option
  removed it, so the runs that end are those where no iterate strayed far
  enough. ngspice is deterministic, so a netlist reruns the same way, but any
  change to the controller or the deck moves the stops. The whole system
  deck at tt, with the controllers of the Controller notes:

  ==========================  ======  ======  =============================
  Controller                  Solver  Step    Result
  ==========================  ======  ======  =============================
  38 flops, plus and minus    Sparse  1 ns    stopped at 8.50 us (804 s)
  29 flops, counter decode    KLU     1 ns    to the end, 1487 s and 1287 s
  29 flops, counter decode    KLU     2 ns    stopped at 3.88 us
  35 flops, Gray counts       KLU     1 ns    stopped at 4.13 us
  35 flops, Gray counts       KLU     0.5 ns  stopped at 2.88 us
  35 flops, Gray counts       Sparse  1 ns    stopped at 10.88 us (740 s)
  35 flops, Gray counts       Sparse  0.5 ns  stopped at 2.25 us
  35 flops, rshunt=1e13       KLU     1 ns    stopped at 4.00 us
  35 flops, rshunt=1e13       Sparse  1 ns    stopped at 2.38 us
  ==========================  ======  ======  =============================

  With 35 flops and without the .ic on the top plates, KLU at 1 ns lost the
  operating point
  and Sparse at 1 ns stopped at 1.25 us. The two runs to the end were
  `signoff sim` runs and gave 3.77 uW, a code error of 0.10 LSB and a gain of
  1.020, with the 29-flop controller whose dn glitched, so they stand as the
  best figures of the system rows but not of the present controller. The
  deck is left at 1 ns with KLU, where it stops at 4.13 us. The 2 ns run took 10 Newton
  iterations a time point against 3.5 at 1 ns, so a longer ceiling is no
  faster either. KLU took a 2 us piece of the deck from 127 to 109 s; the
  rest of the time is spent evaluating the controller's transistors.

Operating point of the converter decks
  The transfer, sine and trimmed decks reached their operating point only
  through ngspice's transient fallback. Starting the SR latch with .ic alone
  did not help: gmin and source stepping still failed, because the top plates
  float while the samplers are off after reset. With .ic on the latch outputs
  and on both top plates (at the common mode) the operating point of the
  transfer deck completes in dynamic gmin stepping.

The system bench ran twice
  A .meas line beside a control-section run makes batch ngspice run the
  transient a second time, which doubled the bench's time. The system deck
  now runs its analysis and its measurements in the control section alone.
