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

Stress at slow MOS with fast passives
  The crossing at ss, 1.08 V, -20 C with bcs passives first failed its
  operating point in the bend sweep, because that sweep started with the
  inputs at full scale and the SR latch left symmetric. The sweep now
  starts at mid-scale and the latch starts in one state. It then gave a
  stress ratio of 1.053, the output of the MEP/MEN inverter (sample_e)
  kicked 58 mV above VDD as sample_d fell, with CS 10% smaller than at
  wcs. A 1.2 um MEP raised it to 1.062 and put slow at 1.057. A 1.4 um MIM
  on sample_e held it to 1.046 but slowed MI, and the bend rose to
  0.26 LSB at tt. MEP is now 0.3 um, which gives 1.0499 at that crossing
  and 1.034, 1.045 and 1.033 at tt, slow and fast, with the bend at 0.16,
  0.10 and 0.15 LSB (`signoff sim` of the sampler bench at each corner and
  crossing).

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
  pending list. With MEP at 0.3 um (above) the CI run of 150060f gives
  0.56 LSB at fast.

Sampler bench run time with the bend sweep
  The bench now runs the eleven-input bend sweep (7.7 us at a 2 ns step)
  and the three droop cases with the comparator and the DAC drivers as
  loads, about 80 s a corner.

On-resistance measured at three inputs
  The bench took the on-resistance at 0.5 V and near 0.025 and 0.975 V
  only, which gave a spread of 27.9% at slow. The NMOS loses overdrive to
  body effect as the input rises and MP only helps above about 0.6 V, so
  the worst input lay between the three. The bench now steps each side
  from 0 to 1 V in 0.1 V steps, with a 10 mV step onto each level while
  tracking, which adds about 35 s a corner. At slow the on-resistance runs
  from 318 ohm at 0 V to 423 ohm at 0.6 V, a spread of 33.1% against 30%,
  and at the slow MOS, fast passives crossing from 326 to 440 ohm (34.9%).
  tt gives 17.8% and fast 22.9% (`signoff sim` of the sampler bench at
  each corner and at that crossing, on 074362a). The same crossing now
  reads a stress ratio of 1.05004 against 1.05, where the bend sweep alone
  gave 1.0499. It is the same peak of sample_e against vss at a falling
  edge of sample, reached once more by the new case.

Spread of the on-resistance at slow
  Runs of the new case alone at slow showed that MP cannot flatten the
  curve. A 4 um MP lowers the resistance at 1 V more than at 0.6 V and
  gave 35.0%, a 2 um MP 34.0% and a 4 um MS 34.0%. The boot capacitor
  sets how much of VDD reaches the switch gate (0.98 V of 1.08 V at slow
  with 300 fF), and a CB of 17, 18, 20 and 28 um square gave 29.0, 28.1,
  26.8 and 24.2%. Three designs were then run through the whole bench,
  the first by `signoff sim` at each corner and the crossing, the other
  two as the same decks rerun by ngspice with the resized cell:

  1. CB 20 um (600 fF). The spread was 16.7% at tt, 22.5% at fast and
     27.6% at the crossing, but the gate to source of MN2 reached 1.071 of
     VDD at tt, 1.053 at fast and 1.066 at the crossing. The switch gate
     lags boot_p as the switch opens and now starts from a higher boot
     voltage. At slow the bend sweep stopped on a time step too small in
     the comparator.
  2. CB 20 um with MB at 1.5 um, so that boot_n falls more slowly as the
     switch opens. MN1 then reached 1.076, 1.080 and 1.097 of VDD at tt,
     fast and the crossing, because the weaker MB lets boot_n fall below
     vss as the gate charges.
  3. CB 20 um with MIP2 at 0.75 um, which delays sample_d and so MB. MR
     then carried 1.39 of VDD at the crossing (1.50 with 0.5 um), since
     the gate stays up while gate_mid is pulled down, and the bend rose to
     0.15 LSB there (0.25 LSB).

  Every attempt breaks the stress limit, so CB stays at 14 um and the row
  stands in the pending list. A flat on-resistance needs more gate drive
  than VDD + 5% leaves, or a switch whose threshold does not follow the
  input.

Hold drive: off current of MT into the hold level
  With the switch gate pulled to vlow instead of vss, every device whose
  off current ends on the gate node charges vlow. MT, 3 um at 0.13 um,
  leaks 11.2 nA at ff and 85 C with its gate at its source and 1.38 V
  across (a DC operating point of the device alone), MM 1.7 nA and a 1 um
  tie at +55 mV 1.6 nA, so the planned 0.8 pF would drift by about 40 mV
  over the 2.25 us from bit 9 to bit 0. MT at 0.2 and 0.3 um leaks 2.5 and 1.3 nA, but the switch gate
  then lags boot_p as the switch opens and MN2's gate to source reached
  1.056 and 1.085 of VDD. MT is 3.6 um at 0.15 um (about 7 nA), MM stays
  at 0.13 um, because 0.3 um raised gate_mid's bump at the opening to
  1.072 of VDD at slow, and the hold capacitor is 3.2 pF. vlow then moves
  by 9.1 mV over a hold at fast (`signoff sim signoff/kotsar.toml sampler
  --corner fast`, schematic).

Hold drive: floating hold level latched the boot loop
  Released from vss, vlow is held only by leakage, and the DC operating
  point of the benches found the sampler with its gate at 0.79 V and vlow
  at 0.49 V: MN2 on, boot_g held low, MT on, and MC feeding the loop
  through MR, MD and the tie. A diode clamp on vlow did not remove that
  state. MKH, a diode-connected NMOS from the late-hold signal release to
  boot_g, holds MT off late in hold, and the operating point now finds the
  gate at vlow. A device from vdd to boot_g instead put 1.41 V across it as
  boot_g dips below vss at the opening.

Hold drive: weak tie hung the gate early in hold
  MTIE is in series with the gate's discharge path until the delay lets
  go. With 0.5 and 1 um the gate stopped at 0.5 V at fast, and with 2 um
  at 0.24 V at slow, because boot_p was dragged low through MT, MK stayed
  off and boot_g floated below vss, so MT stayed on against the discharge.
  With 3 um, in 2 of the 16 samplers of the 8 mismatch samples at fast the
  hold level started 34 mV above vss and stayed above it after the kick
  (+7.9 and +9.3 mV halfway through the hold, from the model bench's block
  runs). MTIE is 3 um, and MKE, a diode-connected NMOS from the delay node
  late_b to boot_g, pulls boot_g up from a few nanoseconds into hold.
  Every sampler of the 8 samples now holds -25.2 to -28.7 mV halfway
  through the hold at fast.

Hold drive: release of the tie
  The first tie driver took the slow delay node directly and was
  referenced to vlow. While the node rose, its PMOS and NMOS conducted
  together into vlow and left it at +9 mV before the kick. Two inverters
  (release_b, release) now give the tie driver a sharp edge. A 0.5 um long
  MHN coupled the tie 50 mV below vlow as tracking started (1.076 of VDD
  on MHP), so MHN is at minimum length.

Hold drive: kick limited by the start of tracking
  The kick was planned at 0.045 VDD. As tracking starts, MN1 pulls boot_g
  from VDD to vss before MD has let go of the gate, and the gate dips
  20 to 30 mV below vlow through MT, MK and MN2. With kicks of 0.039,
  0.047 and 0.034 VDD the gate to VDD of MR, MC, MT and MK reached 1.064
  (CKICK 5.7 um over 26 um, MT 3 um at 0.2 um), 1.067 (8.3 um over 36 um,
  MT 3 um at 0.15 um) and 1.060 (7 um over 36 um, MT 4 um at 0.2 um) of
  VDD at fast. An NMOS from vdd to kick driven by sample, to
  undo the kick sooner, gave 1.048 against 1.049 and was left out. The
  kick is 7.6 um over 46 um, 0.025 VDD (32.4 mV at fast, 29.8 at tt), and
  the stress ratio is 1.046 to 1.047 at the corners and 1.047 to 1.049 at
  the crossings. The switch then leaks about half of what it leaks with
  its gate at vss (1.71 against 3.20 nA at plate 0 V and input 0.5 V in
  the block runs at fast), not the third that 0.045 VDD would have given.
  With that the model at fast gives 59.5 to 60.0 dB over the 8 samples.

Hold drive at slow
  At slow the gate still hangs at about 0.2 V for 15 to 18 ns after the
  switch opens, until MKE lifts boot_g, so vlow is 6 mV above vss when the
  tie lets go and the kick reaches 20 mV (0.019 VDD). The leakage at slow
  is a thousandth of that at fast, so the depth row is judged at fast
  only.

Hold drive after a long hold at fast and low supply
  At ff, 85 C and 1.08 V, the DC operating point of a long hold has the
  switch gate at 0.48 V, vlow at 0.38 V and the boot capacitor at 0.99 V,
  because MKH pulls boot_g only to release less a threshold and MT stays
  partly on. All nodes stay within the supply. The first tracking phase
  after it has 395 ohm at 0.5 V against 358 ohm once the boot capacitor
  is charged (the droop case of the sampler bench at that crossing).
  After the first conversion the hold drive is back in its normal state.

Spread of the on-resistance with the hold drive
  With the hold drive the on-resistance at slow runs from 316 to 433 ohm,
  a spread of 36.7% against 33.1% before, and 39.0% at the slow MOS, fast
  passives crossing. The same bench with the hold and kick capacitors
  shrunk to 1 um gave 32.7%, so the spread follows the hold capacitors'
  part in the boot loop at the start of tracking. The row stays in the
  pending list with the new figure.

Droop with the hold drive
  With the gate at vlow the held plates droop at fast by 0.31 LSB with the
  DAC walking the plates and 1.17 LSB with the input swung to the
  opposite full scale, against 0.56 and 2.18 LSB with the gate at vss, and
  at the fast and hot crossing at 1.08 V by 0.53 and 1.76 LSB. Both rows
  stay in the pending list.

Sampler bench stopped on the comparator's tail
  With the hold drive the on-resistance sweep at tt stopped with "timestep
  too small" on the idle comparator's tail as a switch opened, at its 5 ns
  step. At 4, 2.5 and 2 ns it ran. The sweep now runs at 2 ns, the step of
  the bend sweep, which has the same sampling pulses.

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

Trim step window over temperature
  The trim step between words 15 and 16 missed its 0.7 to 1.1 mV window at
  some samples of every corner in the CI run of ed1f063 (0.64 to 1.24 mV over
  20 samples a corner). The window cannot be held as the design stands. A trim
  capacitor dC on a first-stage node refers to the input as (dC/C)(I/gm) of
  the input pair, and the pair is kept in weak inversion so that the step does
  not move with the common mode over a conversion. There I/gm is n kT/q, so
  the step follows absolute temperature: 358 K over 253 K is 1.41 from -20 to
  85 C. The mean steps of that run were 0.756 mV at slow (-20 C), 0.934 mV at
  tt and 1.027 mV at fast (85 C), a ratio of 1.36. The window itself spans a
  ratio of 1.1/0.7 = 1.57, which leaves a factor of 1.57/1.36 = 1.15, or about
  7% either side of the centre, for everything else. Unit mismatch alone
  spreads the step by 15 to 19% within a corner (each trim unit is under a
  femtofarad), so no centring of the mean fits both ends. Larger trim units
  would narrow the spread only together with a larger first-stage node, which
  slows the decision and raises its energy, and a step with less temperature
  dependence needs the pair out of weak inversion, which brings back the
  common-mode dependence that the offset_cm_shift and trim_step_spread rows
  guard. The rows trim_step_cm500 and trim_step_cm0 therefore stay in the
  pending list with their best figures, and the trim bench prints the trim
  range against the largest untrimmed offset at each corner, which is what the
  step window protects.

Decision bench carried on after a hang
  The trip search echoed "no decision" and went on bisecting, and its
  2 kohm inputs let the kickback settle within a few ns. A run that ends
  undecided now ends the search with no trip figure, and the inputs are fed
  through 100 kohm as in the trim fixture. At tt on the schematic the
  decision time stayed at 6.2 to 7.9 ns and the trip point at 0.54 to
  0.55 mV (`signoff sim signoff/kotsar.toml decision --corner tt`).

Generator vias on narrow devices
  The kit's MOS generator with its default vias draws Via1 and Metal2 on
  every contact, which broke M1.b, M2.b and V1.b on the 0.15 um devices
  (kit KLayout deck through signoff). The layout draws the devices with no
  vias and takes each terminal out sideways on Metal1 to a via of its own.

Minimum areas and well margins in the first layout
  The first GDS failed M1.d on every unused gate contact, M2.d on short
  stubs, NW.e where a well tie met the well edge, NW.f where the substrate
  ring came within 0.1 um of the trim well, and M3.b between the pair gate
  tracks. Unused gate contacts get a Metal1 pad, short stubs are lengthened
  past their via, the ties stop 0.3 um inside the well, the ring moved out
  and the gate tracks are 0.45 um apart.

fp and fn wiring mismatch
  The first clean layout gave 32.40 fF on fp and 32.72 fF on fn
  (`signoff extract signoff/comparator.toml comparator`), because the
  risers of the trim bits crossed the fn bus and not the fp bus, and 4.8 fF
  of each came from a clkb track beside the buses. The bit risers now run
  past the end of the buses and the reset gates take clkb from the channel
  above the second stage. That left 29.01 and 28.86 fF, with 0.2 fF from
  fn to t4b that went away once the lower t4b track no longer shared a
  level with xa. The layout gives 29.10 fF on fp and 29.12 fF on fn.

Latch offset in the extracted comparator
  With fp and fn matched, the positive copy of the decision bench still
  decided the wrong way at tt and fast on the extracted comparator, and at
  slow the trip point moved to 0.79 to 0.95 mV (schematic 0.43 to 0.45 mV),
  because sb and rb differed by 0.5 to 1.8 fF. Their tracks had different
  neighbours above and below the axis, their risers sat next to s and clkb
  past the logic, and tg crossed the latch on one side only. The latch and
  output nets now cross beside the latch on mirrored levels of equal length,
  row C mirrors row C' and tg goes round the outside. sb and rb carry
  24.60 fF each, and the trip point on the extracted comparator is 0.59 to
  0.60 mV at tt, 0.38 to 0.41 mV at slow and 0.91 mV at fast
  (`signoff sim signoff/comparator.toml decision --corner tt`, slow, fast).

Trim step on the extracted comparator
  On the first extracted comparator the trim step at tt went from -0.54 to
  0.92 mV over 20 samples, 9 of them outside 0.7 to 1.1 mV
  (`signoff sim signoff/kotsar.toml trim --corner tt`). Rerunning one
  sample with the same seed gave -0.54 mV with the wiring capacitors and
  1.07 mV without them, and removing either the latch-node or the
  output-node capacitors alone brought it back, so the coupling of outp,
  outn, s and r onto sb and rb was at fault (1.4 fF from the outp riser
  beside the sb riser). The output nets now keep a level and a few um away
  from the latch nodes, which gave 0.51 to 0.92 mV. The rest of the shortfall
  came from the 29 fF of wiring on fp and fn, which the 0.15 um units were
  not sized for. The units are now 0.25 um wide, and the step on the
  extracted comparator is 0.73 to 0.99 mV at tt over 20 samples, and 0.69
  to 0.75 mV at slow and 1.03 to 1.05 mV at fast without mismatch. The
  trip point at word 16 moved with the larger step to 0.57 to 0.62 mV at
  tt, 0.40 to 0.45 mV at slow and 0.80 to 0.82 mV at fast
  (`signoff run signoff/comparator.toml`).

Undecided runs of the trim fixture at slow
  On the extracted comparator with 0.25 um units, 5 of the 20 samples of
  `signoff sim signoff/kotsar.toml trim --corner slow` ended with "no
  decision", because each run of the trim search stops at 40 ns and the
  comparator takes 21 to 32 ns at slow even at 0.98 mV, longer near the
  trip point. The other 15 samples gave steps of 0.60 to 0.79 mV. The stop
  in the trim fixture has to grow towards the 100 ns for which its clock
  stays high, or the latch nodes have to lose wiring; neither is done yet.

Trim step with both halves buffered
  Once the fn units were driven by inverters of their own instead of the
  trim pins, the trim step without mismatch on the schematic at tt fell
  from 1.22 to 1.11 mV at 0.5 V common mode and to 1.01 mV at 0 V. The
  cause is that fp and fn pull on the unit channels as they rise, and the
  output resistance of a minimum driver lets its bit line follow a little.
  Bit 4 carries 16 units on one driver, so it loses more than bits 0 to 3
  together and the difference between words 15 and 16 shrinks. Drivers
  eight times wider gave 1.33 mV. Drivers twice the minimum (PMOS 0.6 um,
  NMOS 0.3 um) give 1.22, 1.20 and 1.20 mV at 0.5, 0.25 and 0 V, and the
  NMOS width alone changes nothing, because the units that count are the
  inverted ones held at vdd. On the extracted comparator the step without
  mismatch is 0.88 mV at 0.5 V as before, and the offset without mismatch
  fell from 0.14 to 0.04 mV now that both halves are driven alike. These
  are runs of tb/trim.py at tt with the kit's model sections without
  mismatch. With mismatch, `signoff sim signoff/kotsar.toml trim --corner
  tt` gives steps of 0.69 to 1.07 mV (mean 0.88) and a trimmed offset of
  -0.37 to 0.39 mV over 20 samples.

fn unit drivers beside the fn bus
  The outputs of the fn unit drivers first ran on the free levels nearest
  row B', about 8 um from the fn bus. That is within the side halo of the
  kit's Magic extraction rules, so those tracks took fringe from fn that
  fp does not lose, and fn came out at
  29.13 fF against 29.18 fF on fp (`signoff extract signoff/comparator.toml
  comparator`). On the levels of clk, clkb and s past their risers, over
  9 um away, fp and fn carry 29.18 and 29.20 fF, as before the change.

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

Clock gates in the kit-cell controller
  Small decks of kit clock gates stopped ngspice within 2 us (see the NaN
  stops under Whole converter), and the Gray-count controller clocked its
  decision groups through three of them. The controller now has no clock
  gate. Every one of its 38 flops runs on clk with an enable: the reset
  synchronizer, the counter, sample, compare and valid, one decision flop
  and one taken flag a bit, and the output register, which holds its code
  through a multiplexer. dp is the decision flop and dn is the taken flag
  with the decision low. All 38 flops are clocked every cycle, against 10 in
  the Gray-count controller, which costs about 3.5 uW more at 4 MHz (28 more flops at about 0.13 uW each).

Gated decision flops as one vector
  With a clock gate a bit, the decision and taken flops of every bit were
  written as bits of two vectors from nine always_ff blocks, each on its own
  gated clock. Verilator stopped vlnggen with MULTIDRIVEN on both vectors.
  Each bit now keeps its two flops as signals of its own generate block, and
  the vectors are assigned from them.

Verilator options through ngspice
  vlnggen takes Verilator's options on ngspice's command line, and ngspice
  read --top-module and -Wno-... as its own and stopped. The options now
  follow a --, which ends ngspice's own.

Runt pulse on comp_clk in the routed netlist
  comp_clk was compare & ~clk. With the clock gates in place the flow's
  clock tree fed the NOR that makes it from a leaf behind eight delay
  buffers, and the compare flop from a shorter one, so comp_clk pulsed for
  a moment on the edge where compare rises. The routed logic bench counted
  11 comparisons in every conversion and reported 191 failures. comp_clk now
  comes from a clock gate on the inverted clock, whose latch holds compare
  while clk is low, ANDed with compare so that reset still takes it low at
  once. The flow times the gate's enable against its own setup and hold.

Reset test blind to an unreset output register
  The reset test passed a controller whose output register had no reset.
  Before reset comp_clk went from 0 to unknown, the comparator model in the
  test took that as a rising edge and gave a known decision, and the gates'
  unknown clocks loaded it into the register. The model now leaves its
  output unknown when its clock rises from unknown, and the case gives 10
  unknown bits again.

Late-decision test read the comparator too early
  The first run of the logic bench on the RTL (tb/logic/logic_bench.sv)
  failed 8 of its checks, all in the late-decision test. The test took the
  value to turn over at the rising comparator clock, where the model's
  nonblocking assignment has not yet updated comp_p, so every bit whose
  decision differed from the bit before was reported as a turn-over that
  missed its edge. The test now reads comp_p at the moment it forces it, and
  the same run gives no failure.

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
  38 flops, no clock gate     KLU     1 ns    stopped at 16.13 us
  38 flops, no clock gate     KLU     0.5 ns  stopped at 15.63 us
  38 flops, maxord=2          KLU     1 ns    stopped at 16.13 us
  38 flops, gmin=1e-13        KLU     1 ns    stopped at 10.38 us
  38 flops, no clock gate     Sparse  1 ns    stopped at 16.38 us
  38 flops, 2 ns clock edges  Sparse  1 ns    stopped at 3.50 us
  38 flops, no clock gate     Sparse  0.5 ns  stopped at 1.13 us
  38 flops, no clock gate     Sparse  0.8 ns  to the end, 19.5 minutes
  ==========================  ======  ======  =============================

  The last eight rows are `signoff sim` runs of the present tree at tt, made
  side by side. The deck keeps the one that ran to the end (sparse solver,
  0.8 ns ceiling), which gave 6.92 uW, a code error of 0.35 LSB and a gain of
  1.022. It holds only for this netlist, so any change to the controller,
  the analog cells or the deck needs the system bench rerun, and the cause
  of the NaN is still not found.

  With the comparator of buffered trim drivers (E6 of the design review)
  and the comparator drawn first in every deck, the same deck and setting
  stopped at 13.88 us after 21 minutes, on the comparator's tail node. Eight
  `signoff sim` runs of that tree at tt, seven side by side on eight cores:

  ==========================  ======  ======  =============================
  Deck option                 Solver  Step    Result
  ==========================  ======  ======  =============================
  none                        Sparse  0.6 ns  stopped at 2.13 us (221 s)
  none                        Sparse  0.7 ns  to the end (1631 s)
  none                        Sparse  0.8 ns  stopped at 13.88 us (21 min)
  none                        Sparse  0.9 ns  to the end (1485 s)
  none                        Sparse  1 ns    to the end (1445 s)
  rshunt=1e12                 Sparse  0.8 ns  stopped at 10.63 us (930 s)
  rshunt=1e12                 Sparse  1 ns    to the end (1421 s)
  none                        KLU     0.8 ns  stopped at 16.00 us (1269 s)
  ==========================  ======  ======  =============================

  Every stop names the comparator's tail, which floats between decisions
  with only the input pair's sub-threshold current on it. The four runs to
  the end agree within 0.006 uW of power (6.92 uW), 0.001 LSB of code error
  (0.35 LSB) and 1e-4 of gain (1.022), so the step ceiling does not move the
  figures. The deck keeps the sparse solver at 1 ns, the fastest of them.

  With 35 flops and without the .ic on the top plates, KLU at 1 ns lost the
  operating point
  and Sparse at 1 ns stopped at 1.25 us. The two runs to the end were
  `signoff sim` runs and gave 3.77 uW, a code error of 0.10 LSB and a gain of
  1.020, with the 29-flop controller whose dn glitched, so they stand as the
  best figures of the system rows for that controller. The 2 ns run took 10 Newton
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

DAC settling read through the plate's drift
  The settling figure at fast read 259.5 ns in the CI run of commit
  656a076, against 5.0 ns before the measurement moved into tb/dac_settle.py,
  which checks the band on both sides of the final value. At 85 C the held
  top plate drifts by 0.85 mV/us through the sampler's off switch, so the
  plate left the lower side of a band around its value at the end of the
  run. The band is now taken around a straight line fitted to the last
  200 ns, and the drift is printed beside the settling time. The same run's
  waveforms read 5.3, 10.1 and 6.1 ns at tt, slow and fast. The drift
  itself is judged by the sampler's droop rows.

System bench with the hold drive
  With the sampler's hold drive the system bench stopped with "timestep too
  small" on the comparator's tail at 6.9 us with its 1 ns ceiling. Copies
  of the deck run side by side by ngspice at 0.8, 0.85, 0.95 and 1.2 ns
  stopped at 12.4, 2.9, 5.4 and 7.1 us, also on the tail, and 0.9
  and 1.1 ns ran to the end with the same codes (0.35 LSB, gain 1.022) and
  power (7.27 uW, 0.35 uW more than without the hold drive). The deck now
  runs at 1.1 ns.

System bench with the clock-gated controller
  With the controller's clock gates in the mapped netlist the macro deck of
  the system bench (12.8 us, three conversions from reset) stopped with
  "timestep too small" at a clock edge in every run, nearly always on the
  comparator's tail. Runs by ngspice of that deck at tt, one each:

  ==========================================  =====================
  Setting                                     Stop
  ==========================================  =====================
  gear, reltol 1e-4, 1.1 ns (the deck's)      7.63 us
  the same at 0.99, 0.88 and 0.55 ns          4.13, 1.88, 1.88 us
  the same at 1.0, 1.05, 1.15, 1.2, 1.3 ns    6.38, 2.13, 6.63, 4.38, 3.38 us
  abstol 1e-13 and vntol 1e-7, 1.1 ns         6.00 us
  first order (maxord 1), 1.1 ns              10.13 us, after 42 minutes
  trapezoidal, 1.1 ns                         4.00 us
  reltol 1e-3, 1.1 ns                         3.38 us
  rshunt 1e12, 0.88 ns                        2.38 us
  cshunt 1e-16 and 1e-15, 1.1 ns              1.63 us, 6.00 us (on comp_p)
  ==========================================  =====================

  The routed controller's own deck stops the same way on the internal node
  of a kit buffer (2.6 us over three conversions at 1.1 ns in one build of
  the netlist, 2.04 us under trapezoidal integration, 4.88 us with first
  order), but the deck of the final netlist ran three conversions to the end
  at 1.1 ns (5.43 uW, 34 CPU minutes) and one conversion at 1.0, 1.1, 1.15
  and 1.3 ns (5.47 uW within 0.001 uW, about 12 CPU minutes each), and
  stopped at 1.05 and 1.2 ns. It now runs one conversion. The
  macro deck is left at 1.1 ns and the system bench fails with the stop, so
  power, conversion_typical and system_gain stand unmeasured in the
  pending list. The partial macro runs give 2.0 to 2.3 uW from VDD without
  the controller and 0.33 to 0.43 uW from VREF. The stops were not found to
  follow one cell, and no setting ran the deck to the end.

  In a rerun at 1.1 ns that saved the comparator's nodes, the deck stopped
  at 7.625 us, on a rising clock edge, with the comparator idle after its
  decision: tail, fp and fn sat together at 0.436 V with the tail device
  and the reset devices off, and the step had been cut to 1.4e-21 s. At
  such a step every node's capacitance dominates, so the failing evaluation
  is not a slow node. ngspice names the first node in its order that fails,
  and the comparator's tail is the first node of the deck, which is why the
  tail is named in nearly every stop.

  The same deck with the controller through d_cosim (as in every converter
  deck) ran to the end in 4.7 minutes, against about 20 for the kit-cell
  deck up to its stop, with the codes of the last kit-cell run to the end
  (0.35 LSB, gain 1.022). The system bench's macro deck now runs that way,
  with the routed controller's input buffers as loads on clk, rst_n and
  comp_p, and the power row is its VDD and VREF plus the routed
  controller's deck. The specification's conversion row asks for the logic
  as transistors in the same run, so it stays unmeasured and the deck's
  code error is printed under its own name.

  Over the first conversion the kit-cell deck drew 2.29 uW from VDD and the
  d_cosim deck 1.76 uW, with VREF within 1% (0.356 uW). The difference is
  the mapped controller's clock net, about 20 clock pins with no tree,
  which the macro's clock input buffer charges from VDD every cycle. In the
  routed controller that buffer drives only the clock tree's root, and the
  tree is counted in the controller's own share.

Model parameters
----------------

Sine agreement off by two codes at fast
  The first sine runs of the model bench gave sine.model_difference_lsb = 2
  at fast (`signoff sim`, one run), at the edge of its 2 LSB row, while the
  transfer at the same corner agreed within 1. Two causes added up. The
  model's stimulus file held the run's pin voltages every 10 ns as a
  staircase, so the near-Nyquist tone, which moves up to about 0.8 mV a
  nanosecond, was held for up to 10 ns at a stale level. And the model
  sampled on the clock edge, where the deck's controller, running through
  d_cosim and its bridges, drops the sample pin about 2.1 ns later and the
  switch opens a fraction of a nanosecond before the pin crosses mid-rail.
  The stimulus now follows the pins every 1 ns, the block runs measure the
  switch's aperture delay with two input ramps of opposite slope, and the
  converter benches pass the measured clock-to-sample delay to the model.
  A rerun of the model on the saved fast stimulus then differed by at most
  1 code.

Noise estimate from a decided latch
  At slow, sample 1 of the CI run of commit 656a076, the model bench read a
  comparator noise estimate of 1.61 mV rms and an SNDR of 52.6 dB, where the
  other samples read 0.15 mV. The input-referred density was flat at
  23 uV/rtHz up to 3 kHz. The operating point of the .noise deck had settled
  with the SR latch decided, and the ready logic had then turned the tail
  off, so the pair had almost no gain at low frequency (4e-12 against 3.6e-5
  from input to sensed current at 100 Hz). The deck now holds the latch's
  sb and rb at vdd, as they are while precharged through the integration,
  and the same sample reads 0.149 mV, with samples 2 and 3 unchanged
  (0.148 mV).

A block run stopped on the comparator's tail
  In the same CI run the model bench's core transient at slow, sample 5,
  stopped at 2.70 us with "timestep too small" on the comparator's tail,
  with the comparator idle and the plates held. With ngdebug set, ngspice
  reports the tail node as NaN already in the operating point. Eight reruns
  of that deck, each with one change (rshunt=1e12, gmin 1e-11 or 1e-13,
  reltol 1e-3, KLU, abstol 1e-14, chgtol 1e-16, a 5 ns ceiling), all ran to
  the end, so the stop depends on the exact sequence of steps. The block
  runs and the converter decks of the command benches now run a deck that
  stops with "timestep too small" again with its step ceiling times 0.9 and
  then 0.8, which only tightens the time step, and the log says so. That
  sample then ran through at 0.9.

Bit weights from transient steps
  The first block run stepped each bit's driver in hold and read the top
  plate's step, which took 24 s of the minute that a model run may spend. An
  AC current into each bit's bottom plate, with the top plate held by a
  source, gives the bit's capacitance from a few operating points, and bit 0
  reads exactly its device value. The two agree within 0.1% (bit 7 on the P
  side 809.5 fF stepped, 808.6 fF by AC at tt, sample 1), and the difference
  comes from the plate's own capacitance, which changes as the stepped plate
  walks down from 1 V.

Top plates follow each other
  With the clock low the comparator's input pair couples the two held plates
  by 7.5 fF at tt, so a step on one plate moves the other by 0.23% in the same
  direction (0.21% at slow, 0.26% at fast). A model that moves one plate alone
  would make the full scale about 1.2 LSB too large. The parasitic cp in the
  parameter file carries that share, so the model's differential step is the
  measured one, and the file's header gives the physical cp beside it (tt,
  slow and fast, samples 1 and 2).

Operating points of the held-plate deck
  Each of its 13 AC runs and its DC sweep needs an operating point. At fast
  gmin stepping failed and source stepping took about 3 s each, so the deck
  took 40 s (fast, sample 2). With the clock low the SR latch holds either
  state and the input pair's tail floats. Sources now hold the latch outputs
  and the tail gets a start value at the common mode, and the deck takes
  3 s at fast and 5 s at tt and slow.

Looser time-step tolerance moved a bend point
  trtol 15 saved a fifth of the core transient, but at slow (sample 1) the
  sampled point at zero input moved by 0.058 LSB and the bend residual read
  0.058 LSB against 0.005 LSB with the default. The transient keeps the
  default trtol.

Leakage table read linearly
  The model read the held plate's leakage linearly on a 0.1 V grid of
  plate voltage, where the off current falls by e every 40 mV or so. At
  fast and 0.5 V input it gave 2.61, 2.31, 1.72 and 1.13 nA at 20, 30, 50
  and 70 mV against 1.86, 1.41, 0.84 and 0.49 nA simulated. Log
  interpolation alone on the 0.1 V grid, with the hold drive, was 16%
  high at 70 mV and up to twice the sweep between 0.1 and 0.2 V, where the
  current falls below 0.1 nA and wanders by about 20 pA from one 10 mV
  step to the next (also with the comparator's tail held by a source and
  with reltol 1e-6 and abstol 1e-15). The table is now taken every 10 mV
  up to 0.2 V and every 0.1 V above (319 DC points, about 5 s more), with
  log interpolation between points, and it matches a separate 10 mV sweep
  at fast within 1.9%.

Core transient stopped at slow with the hold drive
  The block runs' core transient at slow stopped with "timestep too small"
  on the comparator's tail at 3.566 us, as the kick fell, at 1, 0.9 and
  0.8 of its step ceiling, and ran at 0.5 and 0.3. The reruns now go on
  to 0.5.

Controller flow
---------------

Output delay of comp_clk
  The first constraint file put an output delay of 245 ns on comp_clk
  against the falling edge of clk, so that its rise had to come within 5 ns
  of that edge. The first run of flow/flow.sh then gave -121.22 ns of setup
  slack at slow, because the path from the compare flop starts at the rising
  edge and was held to the same edge, 120 ns before its own launch. comp_clk
  now has an output delay of -4.6 ns on the falling edge, which holds the
  compare path and the clock's own path to 4.6 ns past that edge, and a
  zero-cycle multicycle path lets the clock's path be captured by the edge
  that launches it. The worst setup slack is then 4.055 ns, on that clock
  path at slow (the flow bench, `signoff sim signoff/kotsar.toml flow`).

Power of the routed controller
  The flow's typical-Liberty power of the routed controller, 12.8 uW with
  3.3 uW in its clock tree, was above what the system bench gives for the
  whole macro, because the system bench simulates the mapped netlist of
  flow/synth.tcl, which has no clock tree and none of the flow's buffers
  (126 cells against 214). flow/routed_spice.tcl now writes the routed
  netlist as kit cells, and tb/controller_power.sp runs the controller
  alone at tt over the second conversion after reset, with its loads on
  another supply. It draws 7.37 uW routed (`make controller-power` on
  commit 41cb21e) and 4.64 uW mapped (the same deck with the mapped netlist,
  ngspice outside CI), so the macro with the routed
  controller comes to about 6.92 - 4.64 + 7.37 = 9.65 uW before any wire
  load, against the 10 uW limit. The routed deck stopped with "timestep too
  small" at a 1 ns ceiling (0.38 us) and at 0.8 ns (5.38 us), and with a
  1e12 ohm shunt at 8.38 us, and ran to the end at 0.9 ns, which the deck
  keeps. The system deck with the routed netlist in place of the mapped one
  stopped on the comparator's tail at 11.63 us with a 1 ns ceiling and at
  13.63 us with 0.9 ns, after 40 and 50 minutes (`signoff sim` of commit
  41cb21e with the include changed). The
  system bench still runs the mapped netlist, because the routed one adds
  88 cells to its 27 minutes and meets the same stops.

Clock tree balanced against the gated flops
  With the clock gates in the RTL, the flow's default clock tree balanced the
  flops behind the gates against those on clk. It put a chain of delay
  buffers and dummy loads on the free-running clock, 8 of them in the path
  to comp_clk, and OpenSTA at the typical Liberty gave 20.9 uW for the
  routed controller. The flow now builds one unbalanced tree of sg13g2_buf_2
  with no dummy loads and leaves the skew to hold repair, which gives
  5.38 uW with 0.099 ns of hold slack at fast.

Gated clocks in OpenSTA's power
  OpenSTA clocks every flop on every edge unless the gates' outputs are given
  their own activity, so the typical power of the gated controller read
  17.2 uW. flow/typical.tcl now gives each gate the pulses it passes in a
  conversion (2 for a bit, 1 for the output register, 10 for comp_clk) and
  stops if a gate has none.

Partial average after a stopped run
  After "timestep too small" batch ngspice still runs the control section,
  and the controller deck printed averages of 3.4 to 4.8 uW over the part
  before the stop. The deck now prints an error instead of a figure unless
  the run reached the end, and tb/system.py fails a deck that stopped.

Routed controller over its 4 uW target
  The first clock-gated controller, with nine flops on the free-running
  clock, a gate a bit and a tree of sg13g2_buf_2 on every gated net, drew
  5.47 uW as transistors with its wire (5.38 uW in OpenSTA at typical)
  against its 4 uW target. We screened changes with the flow and OpenSTA
  at typical, one at a time and then combined:

  ==============================================  ======  =====
  Change                                          uW      Cells
  ==============================================  ======  =====
  none                                            5.379   203
  one gate for sample, compare and valid          5.023   217
  a gate for the reset synchronizer               4.818   215
  both as one status gate                         4.640   211
  a gate for the counter's high bits              5.263   209
  bits in pairs behind one gate                   5.641   224
  bits in threes behind one gate                  5.454   202
  utilisation 50%, density 0.8                    5.399   206
  no tree on any gated net                        4.942   173
  status and count gates, no tree on gated nets   3.919   175
  the same, tree kept where a gate drives > 8     3.948   178
  the same with an sg13g2_buf_1 tree              3.746   179
  ==============================================  ======  =====

  Grouped bits cost more flop clock edges than the gate pins they save.
  With no tree on any gated net the output register's ten flops hang on one
  gate, over the Liberty's fanout of 8, and the flow bench still read zero
  violations because it counted only routing and antenna ones. It now
  counts max slew, capacitance and fanout as well, and flow/cts.tcl keeps
  the tree where a gate drives more than eight pins. A further gate on
  compare in front of the bit gates met timing but failed 2441 checks of
  the routed logic bench, so it was dropped. The controller now has the
  last row's changes. As transistors with its wire it draws 4.42 uW over a
  conversion with a busy input (`signoff sim` of the system bench at tt),
  0.67 uW more than OpenSTA gives, where the first clock-gated controller
  was within 0.09 uW of it. The cause of the wider gap is not found, and
  the row stays over its target.

The flow under make -j
  .ci/run's `make -j4 signoff` failed in the flow with "No rule to make
  target 2_1_floorplan.sdc", because ORFS's own make inherited the caller's
  jobserver and ran its stages out of order. flow/flow.sh now drops
  MAKEFLAGS before it calls ORFS, which runs its tools on NUM_CORES threads
  anyway, and `make -j4 routed` completes.

Model linearity
---------------

Near-missing codes at fast from hold leakage
  The code density test of the model (`make model-linearity`, 262144
  conversions, nominal parameters, commit cee6471) reads a peak DNL of
  -0.08 LSB at tt but -0.87 LSB at fast (code 63). Codes 31, 63, 127, 896
  and 960 are the narrowest, and the INL saws at 64-code steps up to
  -0.66 LSB. The cause is the off switch's
  leakage at 85 C while the plates are held near the rails. With every
  leak entry of model/params_fast.txt set to zero, a record of 65536
  conversions reads -0.20 LSB of DNL and -0.32 LSB of INL, where the
  unchanged parameters read -0.92 and -0.66 LSB. This is the full-scale
  droop of the sampler rows, so it closes when they do, and no change
  was made for it.
