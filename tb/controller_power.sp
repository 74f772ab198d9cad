kotsar controller power: the routed controller with its wire as kit-cell transistors, one conversion from reset

* The routed netlist as kit cells with one capacitor a net from the flow's
* SPEF, written by make build/ctrl/kotsar_ctrl_routed.spice.
.include ../build/ctrl/kotsar_ctrl_routed.spice

xctrl clk rst_n comp_p comp_n sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vctrl vss kotsar_ctrl_cells

* supplies
* The controller alone is on vctrl. The input buffers that the macro puts in
* front of it are counted with the macro, so here they sit on the bench.
vctrl vctrl 0 {vdd}
vbench bench 0 {vdd}
vss vss 0 0

* clock and reset as the macro drives them
vclk clk_in 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
xclk clk_pin clk_in bench vss sg13g2_buf_1
xbuf_clkin clk clk_pin bench vss sg13g2_buf_2
vrst rst_in 0 pwl(0 0 300n 0 301n {vdd})
xrst rst_pin rst_in bench vss sg13g2_buf_1
xbuf_rstin rst_n rst_pin bench vss sg13g2_buf_1

* decisions of a busy input
* comp_p settles 40 ns after each falling edge and changes every cycle.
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

* Power over the first conversion after reset, from half a cycle before its
* first count to half a cycle after the edge that loads its code, so every
* clock edge of a conversion falls inside once. The run of three conversions
* gave 5.43 uW against 5.47 uW over the first, at three times the time. The
* step is that of the system deck, so both power figures share one solver
* setting. After "timestep too small" batch ngspice still runs the lines
* below, and the average would cover only the part before the stop, so no
* figure is printed unless the run reached the end.
.save i(vctrl) v(vctrl) v(valid)

.control
tran 1n 4.8u 0 1.1n
let last = time[length(time) - 1]
if last < 4.75u
  echo "error: the transient stopped at $&last s"
else
  meas tran ctrl_current avg vctrl#branch from=0.75u to=4.75u
  let power = -ctrl_current * v(vctrl)[0] * 1e6
  echo "power_uw = $&power"
end
.endc
.end
