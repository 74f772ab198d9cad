kotsar controller power: the routed controller alone as kit-cell transistors

* The routed netlist as kit cells, written by flow/routed_spice.tcl after
* make routed. Its wiring is not extracted, so wire loads are left out.
.include ../build/ctrl/kotsar_ctrl_routed.spice

xctrl clk rst_n comp_p comp_n sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vctrl vss kotsar_ctrl_cells

* controller supply alone, everything else on the bench supply
vctrl vctrl 0 {vdd}
vbench bench 0 {vdd}
vss vss 0 0

* clock, reset and decisions through kit buffers
vclk clk_in 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
xclk clk clk_in bench vss sg13g2_buf_1
vrst rst_in 0 pwl(0 0 300n 0 301n {vdd})
xrst rst_n rst_in bench vss sg13g2_buf_1
* comp_p settles 40 ns after each falling edge and alternates every cycle,
* which toggles the decision flops about as often as a busy input does
vcomp comp_in 0 pulse(0 {vdd} 290n 1n 1n 249n 500n)
xcompp comp_p comp_in bench vss sg13g2_buf_1
xcompn comp_n comp_p bench vss sg13g2_inv_1

* loads as in the macro
xls ls sample bench vss sg13g2_buf_2
xlc lc comp_clk bench vss sg13g2_buf_2
xlp8 lp8 dp8 bench vss sg13g2_buf_1
xlp7 lp7 dp7 bench vss sg13g2_buf_1
xlp6 lp6 dp6 bench vss sg13g2_buf_1
xlp5 lp5 dp5 bench vss sg13g2_buf_1
xlp4 lp4 dp4 bench vss sg13g2_buf_1
xlp3 lp3 dp3 bench vss sg13g2_buf_1
xlp2 lp2 dp2 bench vss sg13g2_buf_1
xlp1 lp1 dp1 bench vss sg13g2_buf_1
xlp0 lp0 dp0 bench vss sg13g2_buf_1
xln8 ln8 dn8 bench vss sg13g2_buf_1
xln7 ln7 dn7 bench vss sg13g2_buf_1
xln6 ln6 dn6 bench vss sg13g2_buf_1
xln5 ln5 dn5 bench vss sg13g2_buf_1
xln4 ln4 dn4 bench vss sg13g2_buf_1
xln3 ln3 dn3 bench vss sg13g2_buf_1
xln2 ln2 dn2 bench vss sg13g2_buf_1
xln1 ln1 dn1 bench vss sg13g2_buf_1
xln0 ln0 dn0 bench vss sg13g2_buf_1
xlc9 lc9 code9 bench vss sg13g2_buf_1
xlc8 lc8 code8 bench vss sg13g2_buf_1
xlc7 lc7 code7 bench vss sg13g2_buf_1
xlc6 lc6 code6 bench vss sg13g2_buf_1
xlc5 lc5 code5 bench vss sg13g2_buf_1
xlc4 lc4 code4 bench vss sg13g2_buf_1
xlc3 lc3 code3 bench vss sg13g2_buf_1
xlc2 lc2 code2 bench vss sg13g2_buf_1
xlc1 lc1 code1 bench vss sg13g2_buf_1
xlc0 lc0 code0 bench vss sg13g2_buf_1
xlv lv valid bench vss sg13g2_buf_1

* The first conversion after reset keeps the samplers off, so power is taken
* over the second one. With the routed netlist ngspice stopped with
* "timestep too small" at 1 ns (0.38 us) and 0.8 ns (5.38 us), and ran to the
* end at 0.9 ns.
.control
tran 1n 8.8u 0 0.9n
meas tran ctrl_current avg vctrl#branch from=4.625u to=8.625u
let power = -ctrl_current * v(vctrl)[0] * 1e6
echo "power_uw = $&power"
.endc
.end
