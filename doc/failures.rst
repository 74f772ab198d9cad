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
  1.43 V, which is still above 1.386 V (listed as pending).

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
