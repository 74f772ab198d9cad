* kotsar top levels, hand-written above the leaf cells

* analog core: samplers, DACs, drivers, comparator, interface cells
.subckt kotsar_core vinp vinn vref sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim4 trim3 trim2 trim1 trim0 comp_p comp_n vdd vss

* comparator and its output cells
* ngspice draws mismatch instance by instance in netlist order. The comparator
* comes first, so it draws the same values here as alone in the trim fixture.
xcomp topp topn clk_a trim4 trim3 trim2 trim1 trim0 outp outn vdd vss comparator
xbuf_outp comp_p outp vdd vss sg13g2_buf_1
xbuf_outn comp_n outn vdd vss sg13g2_buf_1

* controller to analog
xbuf_sample sample_a sample vdd vss sg13g2_buf_2
xbuf_clk clk_a comp_clk vdd vss sg13g2_buf_2
xbuf_dp8 dpa8 dp8 vdd vss sg13g2_buf_1
xbuf_dp7 dpa7 dp7 vdd vss sg13g2_buf_1
xbuf_dp6 dpa6 dp6 vdd vss sg13g2_buf_1
xbuf_dp5 dpa5 dp5 vdd vss sg13g2_buf_1
xbuf_dp4 dpa4 dp4 vdd vss sg13g2_buf_1
xbuf_dp3 dpa3 dp3 vdd vss sg13g2_buf_1
xbuf_dp2 dpa2 dp2 vdd vss sg13g2_buf_1
xbuf_dp1 dpa1 dp1 vdd vss sg13g2_buf_1
xbuf_dp0 dpa0 dp0 vdd vss sg13g2_buf_1
xbuf_dn8 dna8 dn8 vdd vss sg13g2_buf_1
xbuf_dn7 dna7 dn7 vdd vss sg13g2_buf_1
xbuf_dn6 dna6 dn6 vdd vss sg13g2_buf_1
xbuf_dn5 dna5 dn5 vdd vss sg13g2_buf_1
xbuf_dn4 dna4 dn4 vdd vss sg13g2_buf_1
xbuf_dn3 dna3 dn3 vdd vss sg13g2_buf_1
xbuf_dn2 dna2 dn2 vdd vss sg13g2_buf_1
xbuf_dn1 dna1 dn1 vdd vss sg13g2_buf_1
xbuf_dn0 dna0 dn0 vdd vss sg13g2_buf_1

* sampling switches
xsample_p vinp topp sample_a vdd vss sampler
xsample_n vinn topn sample_a vdd vss sampler

* capacitor arrays
xdac_p topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vss cdac
xdac_n topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss cdac

* bottom-plate drivers, P side
xdrive_p8 dpa8 bp8 vref vdd vss cdac_driver
xdrive_p7 dpa7 bp7 vref vdd vss cdac_driver
xdrive_p6 dpa6 bp6 vref vdd vss cdac_driver
xdrive_p5 dpa5 bp5 vref vdd vss cdac_driver
xdrive_p4 dpa4 bp4 vref vdd vss cdac_driver
xdrive_p3 dpa3 bp3 vref vdd vss cdac_driver
xdrive_p2 dpa2 bp2 vref vdd vss cdac_driver
xdrive_p1 dpa1 bp1 vref vdd vss cdac_driver
xdrive_p0 dpa0 bp0 vref vdd vss cdac_driver

* bottom-plate drivers, N side
xdrive_n8 dna8 bn8 vref vdd vss cdac_driver
xdrive_n7 dna7 bn7 vref vdd vss cdac_driver
xdrive_n6 dna6 bn6 vref vdd vss cdac_driver
xdrive_n5 dna5 bn5 vref vdd vss cdac_driver
xdrive_n4 dna4 bn4 vref vdd vss cdac_driver
xdrive_n3 dna3 bn3 vref vdd vss cdac_driver
xdrive_n2 dna2 bn2 vref vdd vss cdac_driver
xdrive_n1 dna1 bn1 vref vdd vss cdac_driver
xdrive_n0 dna0 bn0 vref vdd vss cdac_driver

.ends kotsar_core

* whole macro with the controller as kit cells
.subckt kotsar vinp vinn vref clk rst_n trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss
xcore vinp vinn vref sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim4 trim3 trim2 trim1 trim0 comp_p comp_n vdd vss kotsar_core
xbuf_clkin clk_i clk vdd vss sg13g2_buf_2
xbuf_rstin rst_i rst_n vdd vss sg13g2_buf_1
xctrl clk_i rst_i comp_p comp_n sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss kotsar_ctrl_cells
.ends kotsar
