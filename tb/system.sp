kotsar system: whole macro with the controller as kit-cell transistors, three conversions after reset

.include ../spice/kotsar.spice
.include ../build/ctrl/kotsar_ctrl_cells.spice

* the macro, first so the comparator draws its mismatch first
xdut vinp vinn vref clk rst_n trim_high trim_low trim_low trim_low trim_low
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss kotsar

* supplies and reference
* The bench's own buffers sit on a supply of their own, so power counts the macro alone.
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vss vss 0 0
vref_source vref_in 0 {vref}
rref vref_in vref 100

* clock and reset
vclk clk_in 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
xclk clk clk_in bench vss sg13g2_buf_1
vrst rst_in 0 pwl(0 0 300n 0 301n {vdd})
xrst rst_n rst_in bench vss sg13g2_buf_1

* inputs: three well-separated levels, each set in the middle of a hold
* Conversion n tracks from 4.625 + 4n us and samples 1.5 us later.
.param cm=0.5 d0=-0.7 d1=0.6 d2=0.1
vinp_source vinp_in 0 pwl(0 {cm+d0/2} 6.625u {cm+d0/2} 6.635u {cm+d1/2} 10.625u {cm+d1/2} 10.635u {cm+d2/2})
vinn_source vinn_in 0 pwl(0 {cm-d0/2} 6.625u {cm-d0/2} 6.635u {cm-d1/2} 10.625u {cm-d1/2} 10.635u {cm-d2/2})
rinp vinp_in vinp 1k
rinn vinn_in vinn 1k

* trim at the mid word 16
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0

* code outputs loaded by kit buffers
xload9 load9 code9 bench vss sg13g2_buf_1
xload8 load8 code8 bench vss sg13g2_buf_1
xload7 load7 code7 bench vss sg13g2_buf_1
xload6 load6 code6 bench vss sg13g2_buf_1
xload5 load5 code5 bench vss sg13g2_buf_1
xload4 load4 code4 bench vss sg13g2_buf_1
xload3 load3 code3 bench vss sg13g2_buf_1
xload2 load2 code2 bench vss sg13g2_buf_1
xload1 load1 code1 bench vss sg13g2_buf_1
xload0 load0 code0 bench vss sg13g2_buf_1
xloadv loadv valid bench vss sg13g2_buf_1

* The comparator's SR latch has no reset, and a symmetric operating point
* leaves it at its metastable midpoint, so it starts in one of its two states.
* The top plates float while the samplers are off after reset.
.ic v(xdut.xcore.outp)={vdd} v(xdut.xcore.outn)=0 v(xdut.xcore.topp)={cm} v(xdut.xcore.topn)={cm}

* Power over the three conversions after reset. The analysis and its
* measurements are in the control section alone, because a .meas line beside
* a control-section run makes batch ngspice run the whole transient twice.
.save v(xdut.sample) v(valid) v(vinp) v(vinn) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd) i(vref_source) v(vdd) v(vref_in)

* ngspice stops this deck with "timestep too small" after a NaN at some
* clock edge of the kit-cell controller, and where it stops moves with every
* change to the netlist or the step. With this controller and the comparator
* with buffered trim drivers the sparse solver runs to the end at tt with a
* 0.7, 0.9 or 1 ns ceiling, and at 1 ns with a 1e12 ohm shunt on every node,
* while 0.6 ns, 0.8 ns, 0.8 ns with the shunt and KLU at 0.8 ns stopped
* between 2.1 and 16.0 us, each on the comparator's tail. With the sampler's
* hold drive 1 ns stopped at 6.9 us, and of 0.8 to 1.2 ns only 0.9 and 1.1 ns
* ran to the end, with the same figures. The deck uses the sparse solver at
* 1.1 ns. The failure notes, Whole converter, keep the runs.
.control
tran 1n 16.8u 0 1.1n
meas tran vdd_current avg vdd#branch from=4.625u to=16.625u
meas tran vref_current avg vref_source#branch from=4.625u to=16.625u
let power_vdd = -vdd_current * v(vdd)[0] * 1e6
let power_vref = -vref_current * v(vref_in)[0] * 1e6
let power = power_vdd + power_vref
echo "power_vdd_uw = $&power_vdd"
echo "power_vref_uw = $&power_vref"
echo "power_uw = $&power"
set wr_vecnames
set wr_singlescale
wrdata codes.txt v(xdut.sample) v(valid) v(vinp) v(vinn) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
