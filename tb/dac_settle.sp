* kotsar DAC: settling of the top plate after the MSB discharge, one side

.param t_edge=100n

vdd vdd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref 100

* sampler in hold on the top plate, input at mid-scale through 1 kOhm
vsrc src 0 0.5
rsrc src vin 1k
xs vin top 0 vdd 0 sampler
xcl top 0 cparasitic c=20f
.ic v(top)=0.5

xdac top b8 b7 b6 b5 b4 b3 b2 b1 b0 0 cdac

* MSB driver input stepped through a kit buffer, the others held low
vstep d8_in 0 pwl(0 0 {t_edge} 0 {t_edge+0.1n} {vdd})
xb8 d8 d8_in vdd 0 sg13g2_buf_1
xb7 d7 0 vdd 0 sg13g2_buf_1
xb6 d6 0 vdd 0 sg13g2_buf_1
xb5 d5 0 vdd 0 sg13g2_buf_1
xb4 d4 0 vdd 0 sg13g2_buf_1
xb3 d3 0 vdd 0 sg13g2_buf_1
xb2 d2 0 vdd 0 sg13g2_buf_1
xb1 d1 0 vdd 0 sg13g2_buf_1
xb0 d0 0 vdd 0 sg13g2_buf_1
xd8 d8 b8 vref vdd 0 cdac_driver
xd7 d7 b7 vref vdd 0 cdac_driver
xd6 d6 b6 vref vdd 0 cdac_driver
xd5 d5 b5 vref vdd 0 cdac_driver
xd4 d4 b4 vref vdd 0 cdac_driver
xd3 d3 b3 vref vdd 0 cdac_driver
xd2 d2 b2 vref vdd 0 cdac_driver
xd1 d1 b1 vref vdd 0 cdac_driver
xd0 d0 b0 vref vdd 0 cdac_driver

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
save v(top) v(d8) v(vdd)
tran 0.1n 600n
wrdata dac_settle.txt v(top) v(d8) v(vdd)
.endc
.end
