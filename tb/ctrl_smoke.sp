kotsar_ctrl smoke test: d_cosim controller with bridges and kit buffers

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

* stimulus through kit buffers
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
vrst rst_src 0 pulse(0 {vdd} 1.1u 1n 1n 1 2)
* comp_p is high at the end of every third cycle, so the two codes differ (146, then 292)
vcompp compp_src 0 pulse(0 {vdd} 125n 1n 1n 249n 750n)
vcompn compn_src 0 pulse({vdd} 0 125n 1n 1n 249n 750n)
xbclk clk clk_src vdd 0 sg13g2_buf_1
xbrst rst_n rst_src vdd 0 sg13g2_buf_1
xbcompp comp_p compp_src vdd 0 sg13g2_buf_1
xbcompn comp_n compn_src vdd 0 sg13g2_buf_1

* controller through d_cosim
.model ctrl_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.5n fall_delay=0.5n)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n)
.model ctrl d_cosim simulation="$ROOT/build/ctrl/kotsar_ctrl.so" delay=1n
actrl_in [clk rst_n comp_p comp_n] [clk_d rst_n_d comp_p_d comp_n_d] ctrl_in
actrl [clk_d rst_n_d comp_p_d comp_n_d]
+ [sample_d comp_clk_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d] ctrl
actrl_out [sample_d comp_clk_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [sample_r comp_clk_r dp8_r dp7_r dp6_r dp5_r dp4_r dp3_r dp2_r dp1_r dp0_r dn8_r dn7_r dn6_r dn5_r dn4_r dn3_r dn2_r dn1_r dn0_r code9_r code8_r code7_r code6_r code5_r code4_r code3_r code2_r code1_r code0_r valid_r] ctrl_out

* output buffers with about the input load of a driver
xbsample sample sample_r vdd 0 sg13g2_buf_1
clsample sample 0 5f
xbcomp_clk comp_clk comp_clk_r vdd 0 sg13g2_buf_1
clcomp_clk comp_clk 0 5f
xbdp8 dp8 dp8_r vdd 0 sg13g2_buf_1
cldp8 dp8 0 5f
xbdp7 dp7 dp7_r vdd 0 sg13g2_buf_1
cldp7 dp7 0 5f
xbdp6 dp6 dp6_r vdd 0 sg13g2_buf_1
cldp6 dp6 0 5f
xbdp5 dp5 dp5_r vdd 0 sg13g2_buf_1
cldp5 dp5 0 5f
xbdp4 dp4 dp4_r vdd 0 sg13g2_buf_1
cldp4 dp4 0 5f
xbdp3 dp3 dp3_r vdd 0 sg13g2_buf_1
cldp3 dp3 0 5f
xbdp2 dp2 dp2_r vdd 0 sg13g2_buf_1
cldp2 dp2 0 5f
xbdp1 dp1 dp1_r vdd 0 sg13g2_buf_1
cldp1 dp1 0 5f
xbdp0 dp0 dp0_r vdd 0 sg13g2_buf_1
cldp0 dp0 0 5f
xbdn8 dn8 dn8_r vdd 0 sg13g2_buf_1
cldn8 dn8 0 5f
xbdn7 dn7 dn7_r vdd 0 sg13g2_buf_1
cldn7 dn7 0 5f
xbdn6 dn6 dn6_r vdd 0 sg13g2_buf_1
cldn6 dn6 0 5f
xbdn5 dn5 dn5_r vdd 0 sg13g2_buf_1
cldn5 dn5 0 5f
xbdn4 dn4 dn4_r vdd 0 sg13g2_buf_1
cldn4 dn4 0 5f
xbdn3 dn3 dn3_r vdd 0 sg13g2_buf_1
cldn3 dn3 0 5f
xbdn2 dn2 dn2_r vdd 0 sg13g2_buf_1
cldn2 dn2 0 5f
xbdn1 dn1 dn1_r vdd 0 sg13g2_buf_1
cldn1 dn1 0 5f
xbdn0 dn0 dn0_r vdd 0 sg13g2_buf_1
cldn0 dn0 0 5f
xbcode9 code9 code9_r vdd 0 sg13g2_buf_1
clcode9 code9 0 5f
xbcode8 code8 code8_r vdd 0 sg13g2_buf_1
clcode8 code8 0 5f
xbcode7 code7 code7_r vdd 0 sg13g2_buf_1
clcode7 code7 0 5f
xbcode6 code6 code6_r vdd 0 sg13g2_buf_1
clcode6 code6 0 5f
xbcode5 code5 code5_r vdd 0 sg13g2_buf_1
clcode5 code5 0 5f
xbcode4 code4 code4_r vdd 0 sg13g2_buf_1
clcode4 code4 0 5f
xbcode3 code3 code3_r vdd 0 sg13g2_buf_1
clcode3 code3 0 5f
xbcode2 code2 code2_r vdd 0 sg13g2_buf_1
clcode2 code2 0 5f
xbcode1 code1 code1_r vdd 0 sg13g2_buf_1
clcode1 code1 0 5f
xbcode0 code0 code0_r vdd 0 sg13g2_buf_1
clcode0 code0 0 5f
xbvalid valid valid_r vdd 0 sg13g2_buf_1
clvalid valid 0 5f

* codes as numbers, for the measures only
bcode code 0 v=(v(code9)*512 + v(code8)*256 + v(code7)*128 + v(code6)*64 + v(code5)*32 + v(code4)*16 + v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0)*1)/{vdd}

.tran 5n 14u
.save v(clk) v(sample) v(comp_clk) v(dn8) v(valid) v(code)

* measures
.meas tran t_first_sample when v(sample)={vdd/2} rise=1
.meas tran first_code find v(code) when v(valid)={vdd/2} fall=1
.meas tran second_code find v(code) when v(valid)={vdd/2} fall=2
.meas tran t_valid trig v(valid) val={vdd/2} rise=1 targ v(valid) val={vdd/2} fall=1
.meas tran t_sample trig v(sample) val={vdd/2} rise=2 targ v(sample) val={vdd/2} fall=2
* dn8 rises on the edge that ends cycle 6 of the first conversion, because bit 9 is 0
.meas tran t_dn trig v(clk) val={vdd/2} rise=1 td=7.2u targ v(dn8) val={vdd/2} rise=1
.meas tran first_sample_us param='t_first_sample*1e6'
.meas tran valid_ns param='t_valid*1e9'
.meas tran sample_ns param='t_sample*1e9'
.meas tran dn_delay_ns param='t_dn*1e9'

.end
