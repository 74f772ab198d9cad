kotsar system: the whole analog core and the macro's input cells, controller through d_cosim, three conversions from reset

.include ../spice/kotsar.spice
.include cosim_controller.spice

* the macro as in the kotsar subcircuit, core first so the comparator draws its mismatch first
* The controller runs as its RTL through d_cosim, as in every converter
* deck, because its share of the power is taken from the routed netlist as
* kit cells in a deck of its own. The mapped netlist as kit cells stopped
* this deck at every step setting tried (failure notes, System bench with
* the clock-gated controller). The routed controller's input buffers are
* loads here (clock tree root, reset buffer, comp_p buffer), so the macro's
* own input cells and the comparator drive what they drive in the macro.
xcore vinp vinn vref sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim_high trim_low trim_low trim_low trim_low comp_p comp_n vdd vss kotsar_core
xbuf_clkin clk_i clk vdd vss sg13g2_buf_2
xbuf_rstin rst_i rst_n vdd vss sg13g2_buf_1
xctrl clk_i rst_i comp_p comp_n sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cosim_controller
xload_clk load_clk clk_i bench vss sg13g2_buf_2
xload_rst load_rst rst_i bench vss sg13g2_buf_2
xload_comp load_comp comp_p bench vss sg13g2_buf_1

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
* Conversion n samples at 2.125 + 4n us.
.param cm=0.5 d0=-0.7 d1=0.6 d2=0.1
vinp_source vinp_in 0 pwl(0 {cm+d0/2} 2.625u {cm+d0/2} 2.635u {cm+d1/2} 6.625u {cm+d1/2} 6.635u {cm+d2/2})
vinn_source vinn_in 0 pwl(0 {cm-d0/2} 2.625u {cm-d0/2} 2.635u {cm-d1/2} 6.625u {cm-d1/2} 6.635u {cm-d2/2})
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
.ic v(xcore.outp)={vdd} v(xcore.outn)=0 v(xcore.topp)={cm} v(xcore.topn)={cm}

* Power over the three conversions from reset. The analysis and its
* measurements are in the control section alone, because a .meas line beside
* a control-section run makes batch ngspice run the whole transient twice.
.save v(sample) v(valid) v(vinp) v(vinn) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd) i(vref_source) v(vdd) v(vref_in)

* The step ceiling is 1 ns, as in the converter decks; tb/system.py runs
* the deck again at 0.9, 0.8 and 0.5 times that if ngspice stops it.
.control
tran 1n 12.8u 0 1n
meas tran vdd_current avg vdd#branch from=0.625u to=12.625u
meas tran vref_current avg vref_source#branch from=0.625u to=12.625u
let power_vdd = -vdd_current * v(vdd)[0] * 1e6
let power_vref = -vref_current * v(vref_in)[0] * 1e6
echo "power_vdd_uw = $&power_vdd"
echo "power_vref_uw = $&power_vref"
set wr_vecnames
set wr_singlescale
wrdata codes.txt v(sample) v(valid) v(vinp) v(vinn) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
