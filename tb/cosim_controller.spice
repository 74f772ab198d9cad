* kotsar_ctrl through d_cosim (Verilator), with its bridges
* Bridge edges are set on purpose: XSPICE would otherwise give 1 ns edges.
.subckt cosim_controller clk rst_n comp_p comp_n sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
.model ctrl_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.2n fall_delay=0.2n)
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n)
.model ctrl d_cosim simulation="$ROOT/build/ctrl/kotsar_ctrl.so" delay=1n
ain [clk rst_n comp_p comp_n] [clk_d rst_n_d comp_p_d comp_n_d] ctrl_in
actrl [clk_d rst_n_d comp_p_d comp_n_d]
+ [sample_d comp_clk_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d] ctrl
aout [sample_d comp_clk_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+ dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [sample comp_clk dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid] ctrl_out
.ends cosim_controller
