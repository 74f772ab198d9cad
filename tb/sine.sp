kotsar sine: eight full-speed conversions of a near-Nyquist tone, controller through d_cosim

.include ../spice/kotsar.spice
.include cosim_controller.spice

* converter, core first so the comparator draws its mismatch first
xcore vinp vinn vref sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim_high trim_low trim_low trim_low trim_low comp_p comp_n vdd vss kotsar_core
xctrl clk rst_n comp_p comp_n sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid cosim_controller

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
vref_source vref_in 0 {vref}
rref vref_in vref 100

* clock and reset through kit buffers
vclk clk_in 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
xclk clk clk_in vdd vss sg13g2_buf_2
vrst rst_in 0 pwl(0 0 300n 0 301n {vdd})
xrst rst_n rst_in vdd vss sg13g2_buf_1

* inputs: a near-Nyquist tone (15/32 of the sample rate) through 1 kOhm a side
* The amplitude of 0.91 V differential is -0.5 dBFS of the converter's own range, which is
* about 0.97 V because the top-plate parasitic scales every step.
.param cm=0.5 amplitude=0.91 frequency=117.1875k
vinp_source vinp_in 0 sin({cm} {amplitude/2} {frequency} 0 0 0)
vinn_source vinn_in 0 sin({cm} {-amplitude/2} {frequency} 0 0 0)
rinp vinp_in vinp 1k
rinn vinn_in vinn 1k

* trim at the mid word 16
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0

* The comparator's SR latch has no reset, and a symmetric operating point
* leaves it at its metastable midpoint, so it starts in one of its two states.
* The top plates float while the samplers are off after reset, and without a
* start value the operating point fell back to a transient one.
.ic v(xcore.outp)={vdd} v(xcore.outn)=0 v(xcore.topp)={cm} v(xcore.topn)={cm}

.save v(sample) v(valid) v(vinp) v(vinn) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 1n 32.8u

.control
run
set wr_vecnames
set wr_singlescale
wrdata codes.txt v(sample) v(valid) v(vinp) v(vinn) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
