* kotsar sampler: linearity of the sampled differential, hold droop, on-resistance and stress

.include ../spice/kotsar.spice

* samplers, DACs, drivers and comparator as in the converter, first so that the
* comparator draws the same mismatch as in the other converter decks
xcore vinp vinn vref sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim_high trim_low trim_low trim_low trim_low comp_p comp_n vdd vss kotsar_core

.param vcm=0.5
.param vdiff=0
.param vafter=0
.param vstep=10m
.param walk=0
.param code=512
.param bend=0
.param sweep=0
.param droop={1-bend-sweep}
.param t_track=4u
.param t_open=5.5u
.param t_step=4.9u
.param t_swing=5.55u

* bend sweep: eleven inputs, one short sample each
.param d_first=-0.94
.param d_step=0.188
.param t_first=1u
.param t_period=600n
.param t_on=400n
.param t_change=150n
.param t_settle=500n

* on-resistance sweep: the same sample pulses, a 10 mV step 300 ns into each
.param t_ron=300n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vrefs vref_src 0 {vref}
rref vref_src vref 100

* inputs through 1 kOhm a side. In the droop cases a small step during tracking and an
* optional swing after opening, in the bend sweep a new level in each hold. The
* on-resistance sweep sets each side to 0 to 1 V in 0.1 V steps (vinn falling as vinp
* rises). Each level is approached by a 10 mV step from the mid-scale side, so the
* input never leaves 0 to 1 V.
vdroopp droopp 0 pwl(0 {droop*(vcm+vdiff/2)} {t_step} {droop*(vcm+vdiff/2)}
+ {t_step+1n} {droop*(vcm+vdiff/2+vstep)} {t_swing} {droop*(vcm+vdiff/2+vstep)}
+ {t_swing+100n} {droop*(vcm+vafter/2)})
vdroopn droopn 0 pwl(0 {droop*(vcm-vdiff/2)} {t_step} {droop*(vcm-vdiff/2)}
+ {t_step+1n} {droop*(vcm-vdiff/2-vstep)} {t_swing} {droop*(vcm-vdiff/2-vstep)}
+ {t_swing+100n} {droop*(vcm-vafter/2)})
vbendp srcp sweepp pwl(0 {bend*vcm} {t_settle} {bend*vcm} {t_settle+10n} {bend*(vcm+d_first/2)}
+ {t_first+t_on+t_change} {bend*(vcm+d_first/2)} {t_first+t_on+t_change+10n} {bend*(vcm+(d_first+d_step)/2)}
+ {t_first+1*t_period+t_on+t_change} {bend*(vcm+(d_first+1*d_step)/2)} {t_first+1*t_period+t_on+t_change+10n} {bend*(vcm+(d_first+2*d_step)/2)}
+ {t_first+2*t_period+t_on+t_change} {bend*(vcm+(d_first+2*d_step)/2)} {t_first+2*t_period+t_on+t_change+10n} {bend*(vcm+(d_first+3*d_step)/2)}
+ {t_first+3*t_period+t_on+t_change} {bend*(vcm+(d_first+3*d_step)/2)} {t_first+3*t_period+t_on+t_change+10n} {bend*(vcm+(d_first+4*d_step)/2)}
+ {t_first+4*t_period+t_on+t_change} {bend*(vcm+(d_first+4*d_step)/2)} {t_first+4*t_period+t_on+t_change+10n} {bend*(vcm+(d_first+5*d_step)/2)}
+ {t_first+5*t_period+t_on+t_change} {bend*(vcm+(d_first+5*d_step)/2)} {t_first+5*t_period+t_on+t_change+10n} {bend*(vcm+(d_first+6*d_step)/2)}
+ {t_first+6*t_period+t_on+t_change} {bend*(vcm+(d_first+6*d_step)/2)} {t_first+6*t_period+t_on+t_change+10n} {bend*(vcm+(d_first+7*d_step)/2)}
+ {t_first+7*t_period+t_on+t_change} {bend*(vcm+(d_first+7*d_step)/2)} {t_first+7*t_period+t_on+t_change+10n} {bend*(vcm+(d_first+8*d_step)/2)}
+ {t_first+8*t_period+t_on+t_change} {bend*(vcm+(d_first+8*d_step)/2)} {t_first+8*t_period+t_on+t_change+10n} {bend*(vcm+(d_first+9*d_step)/2)}
+ {t_first+9*t_period+t_on+t_change} {bend*(vcm+(d_first+9*d_step)/2)} {t_first+9*t_period+t_on+t_change+10n} {bend*(vcm+(d_first+10*d_step)/2)})
vbendn srcn sweepn pwl(0 {bend*vcm} {t_settle} {bend*vcm} {t_settle+10n} {bend*(vcm-d_first/2)}
+ {t_first+t_on+t_change} {bend*(vcm-d_first/2)} {t_first+t_on+t_change+10n} {bend*(vcm-(d_first+d_step)/2)}
+ {t_first+1*t_period+t_on+t_change} {bend*(vcm-(d_first+1*d_step)/2)} {t_first+1*t_period+t_on+t_change+10n} {bend*(vcm-(d_first+2*d_step)/2)}
+ {t_first+2*t_period+t_on+t_change} {bend*(vcm-(d_first+2*d_step)/2)} {t_first+2*t_period+t_on+t_change+10n} {bend*(vcm-(d_first+3*d_step)/2)}
+ {t_first+3*t_period+t_on+t_change} {bend*(vcm-(d_first+3*d_step)/2)} {t_first+3*t_period+t_on+t_change+10n} {bend*(vcm-(d_first+4*d_step)/2)}
+ {t_first+4*t_period+t_on+t_change} {bend*(vcm-(d_first+4*d_step)/2)} {t_first+4*t_period+t_on+t_change+10n} {bend*(vcm-(d_first+5*d_step)/2)}
+ {t_first+5*t_period+t_on+t_change} {bend*(vcm-(d_first+5*d_step)/2)} {t_first+5*t_period+t_on+t_change+10n} {bend*(vcm-(d_first+6*d_step)/2)}
+ {t_first+6*t_period+t_on+t_change} {bend*(vcm-(d_first+6*d_step)/2)} {t_first+6*t_period+t_on+t_change+10n} {bend*(vcm-(d_first+7*d_step)/2)}
+ {t_first+7*t_period+t_on+t_change} {bend*(vcm-(d_first+7*d_step)/2)} {t_first+7*t_period+t_on+t_change+10n} {bend*(vcm-(d_first+8*d_step)/2)}
+ {t_first+8*t_period+t_on+t_change} {bend*(vcm-(d_first+8*d_step)/2)} {t_first+8*t_period+t_on+t_change+10n} {bend*(vcm-(d_first+9*d_step)/2)}
+ {t_first+9*t_period+t_on+t_change} {bend*(vcm-(d_first+9*d_step)/2)} {t_first+9*t_period+t_on+t_change+10n} {bend*(vcm-(d_first+10*d_step)/2)})
vsweepp sweepp droopp pwl(0 {sweep*vcm} {t_settle} {sweep*vcm} {t_settle+10n} {sweep*(0.0+vstep)}
+ {t_first+t_ron} {sweep*(0.0+vstep)} {t_first+t_ron+1n} {sweep*0.0}
+ {t_first+t_on+t_change} {sweep*0.0} {t_first+t_on+t_change+10n} {sweep*(0.1+vstep)}
+ {t_first+1*t_period+t_ron} {sweep*(0.1+vstep)} {t_first+1*t_period+t_ron+1n} {sweep*0.1}
+ {t_first+1*t_period+t_on+t_change} {sweep*0.1} {t_first+1*t_period+t_on+t_change+10n} {sweep*(0.2+vstep)}
+ {t_first+2*t_period+t_ron} {sweep*(0.2+vstep)} {t_first+2*t_period+t_ron+1n} {sweep*0.2}
+ {t_first+2*t_period+t_on+t_change} {sweep*0.2} {t_first+2*t_period+t_on+t_change+10n} {sweep*(0.3+vstep)}
+ {t_first+3*t_period+t_ron} {sweep*(0.3+vstep)} {t_first+3*t_period+t_ron+1n} {sweep*0.3}
+ {t_first+3*t_period+t_on+t_change} {sweep*0.3} {t_first+3*t_period+t_on+t_change+10n} {sweep*(0.4+vstep)}
+ {t_first+4*t_period+t_ron} {sweep*(0.4+vstep)} {t_first+4*t_period+t_ron+1n} {sweep*0.4}
+ {t_first+4*t_period+t_on+t_change} {sweep*0.4} {t_first+4*t_period+t_on+t_change+10n} {sweep*(0.5-vstep)}
+ {t_first+5*t_period+t_ron} {sweep*(0.5-vstep)} {t_first+5*t_period+t_ron+1n} {sweep*0.5}
+ {t_first+5*t_period+t_on+t_change} {sweep*0.5} {t_first+5*t_period+t_on+t_change+10n} {sweep*(0.6-vstep)}
+ {t_first+6*t_period+t_ron} {sweep*(0.6-vstep)} {t_first+6*t_period+t_ron+1n} {sweep*0.6}
+ {t_first+6*t_period+t_on+t_change} {sweep*0.6} {t_first+6*t_period+t_on+t_change+10n} {sweep*(0.7-vstep)}
+ {t_first+7*t_period+t_ron} {sweep*(0.7-vstep)} {t_first+7*t_period+t_ron+1n} {sweep*0.7}
+ {t_first+7*t_period+t_on+t_change} {sweep*0.7} {t_first+7*t_period+t_on+t_change+10n} {sweep*(0.8-vstep)}
+ {t_first+8*t_period+t_ron} {sweep*(0.8-vstep)} {t_first+8*t_period+t_ron+1n} {sweep*0.8}
+ {t_first+8*t_period+t_on+t_change} {sweep*0.8} {t_first+8*t_period+t_on+t_change+10n} {sweep*(0.9-vstep)}
+ {t_first+9*t_period+t_ron} {sweep*(0.9-vstep)} {t_first+9*t_period+t_ron+1n} {sweep*0.9}
+ {t_first+9*t_period+t_on+t_change} {sweep*0.9} {t_first+9*t_period+t_on+t_change+10n} {sweep*(1.0-vstep)}
+ {t_first+10*t_period+t_ron} {sweep*(1.0-vstep)} {t_first+10*t_period+t_ron+1n} {sweep*1.0})
vsweepn sweepn droopn pwl(0 {sweep*vcm} {t_settle} {sweep*vcm} {t_settle+10n} {sweep*(1.0-vstep)}
+ {t_first+t_ron} {sweep*(1.0-vstep)} {t_first+t_ron+1n} {sweep*1.0}
+ {t_first+t_on+t_change} {sweep*1.0} {t_first+t_on+t_change+10n} {sweep*(0.9-vstep)}
+ {t_first+1*t_period+t_ron} {sweep*(0.9-vstep)} {t_first+1*t_period+t_ron+1n} {sweep*0.9}
+ {t_first+1*t_period+t_on+t_change} {sweep*0.9} {t_first+1*t_period+t_on+t_change+10n} {sweep*(0.8-vstep)}
+ {t_first+2*t_period+t_ron} {sweep*(0.8-vstep)} {t_first+2*t_period+t_ron+1n} {sweep*0.8}
+ {t_first+2*t_period+t_on+t_change} {sweep*0.8} {t_first+2*t_period+t_on+t_change+10n} {sweep*(0.7-vstep)}
+ {t_first+3*t_period+t_ron} {sweep*(0.7-vstep)} {t_first+3*t_period+t_ron+1n} {sweep*0.7}
+ {t_first+3*t_period+t_on+t_change} {sweep*0.7} {t_first+3*t_period+t_on+t_change+10n} {sweep*(0.6-vstep)}
+ {t_first+4*t_period+t_ron} {sweep*(0.6-vstep)} {t_first+4*t_period+t_ron+1n} {sweep*0.6}
+ {t_first+4*t_period+t_on+t_change} {sweep*0.6} {t_first+4*t_period+t_on+t_change+10n} {sweep*(0.5-vstep)}
+ {t_first+5*t_period+t_ron} {sweep*(0.5-vstep)} {t_first+5*t_period+t_ron+1n} {sweep*0.5}
+ {t_first+5*t_period+t_on+t_change} {sweep*0.5} {t_first+5*t_period+t_on+t_change+10n} {sweep*(0.4+vstep)}
+ {t_first+6*t_period+t_ron} {sweep*(0.4+vstep)} {t_first+6*t_period+t_ron+1n} {sweep*0.4}
+ {t_first+6*t_period+t_on+t_change} {sweep*0.4} {t_first+6*t_period+t_on+t_change+10n} {sweep*(0.3+vstep)}
+ {t_first+7*t_period+t_ron} {sweep*(0.3+vstep)} {t_first+7*t_period+t_ron+1n} {sweep*0.3}
+ {t_first+7*t_period+t_on+t_change} {sweep*0.3} {t_first+7*t_period+t_on+t_change+10n} {sweep*(0.2+vstep)}
+ {t_first+8*t_period+t_ron} {sweep*(0.2+vstep)} {t_first+8*t_period+t_ron+1n} {sweep*0.2}
+ {t_first+8*t_period+t_on+t_change} {sweep*0.2} {t_first+8*t_period+t_on+t_change+10n} {sweep*(0.1+vstep)}
+ {t_first+9*t_period+t_ron} {sweep*(0.1+vstep)} {t_first+9*t_period+t_ron+1n} {sweep*0.1}
+ {t_first+9*t_period+t_on+t_change} {sweep*0.1} {t_first+9*t_period+t_on+t_change+10n} {sweep*(0.0+vstep)}
+ {t_first+10*t_period+t_ron} {sweep*(0.0+vstep)} {t_first+10*t_period+t_ron+1n} {sweep*0.0})
rsrcp srcp vinp 1k
rsrcn srcn vinn 1k

* sample: low for a whole conversion after reset, then 1.5 us of tracking in the droop
* cases, or eleven 400 ns tracking phases in the bend sweep
vsample_droop sample_droop 0 pwl(0 0 {t_track} 0 {t_track+0.1n} {droop*vdd} {t_open} {droop*vdd}
+ {t_open+0.1n} 0)
vsample_bend sample_in sample_droop pulse(0 {(bend+sweep)*vdd} {t_first} 0.1n 0.1n {t_on} {t_period} 11)
xbs sample sample_in vdd vss sg13g2_buf_1

* comparator clock held low, so its input pair loads the top plates in the reset state
xbc comp_clk vss vdd vss sg13g2_buf_1
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0

* DAC bottom plates at vref, or stepped as the conversion of the given code steps them
.param t_bit=250n
.param b9={floor(code/512)-2*floor(code/1024)}
.param b8={floor(code/256)-2*floor(code/512)}
.param b7={floor(code/128)-2*floor(code/256)}
.param b6={floor(code/64)-2*floor(code/128)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
vsp8 sp8 0 pwl(0 0 {t_open+1*t_bit} 0 {t_open+1*t_bit+0.1n} {walk*b9*vdd})
vsp7 sp7 0 pwl(0 0 {t_open+2*t_bit} 0 {t_open+2*t_bit+0.1n} {walk*b8*vdd})
vsp6 sp6 0 pwl(0 0 {t_open+3*t_bit} 0 {t_open+3*t_bit+0.1n} {walk*b7*vdd})
vsp5 sp5 0 pwl(0 0 {t_open+4*t_bit} 0 {t_open+4*t_bit+0.1n} {walk*b6*vdd})
vsp4 sp4 0 pwl(0 0 {t_open+5*t_bit} 0 {t_open+5*t_bit+0.1n} {walk*b5*vdd})
vsp3 sp3 0 pwl(0 0 {t_open+6*t_bit} 0 {t_open+6*t_bit+0.1n} {walk*b4*vdd})
vsp2 sp2 0 pwl(0 0 {t_open+7*t_bit} 0 {t_open+7*t_bit+0.1n} {walk*b3*vdd})
vsp1 sp1 0 pwl(0 0 {t_open+8*t_bit} 0 {t_open+8*t_bit+0.1n} {walk*b2*vdd})
vsp0 sp0 0 pwl(0 0 {t_open+9*t_bit} 0 {t_open+9*t_bit+0.1n} {walk*b1*vdd})
vsn8 sn8 0 pwl(0 0 {t_open+1*t_bit} 0 {t_open+1*t_bit+0.1n} {walk*(1-b9)*vdd})
vsn7 sn7 0 pwl(0 0 {t_open+2*t_bit} 0 {t_open+2*t_bit+0.1n} {walk*(1-b8)*vdd})
vsn6 sn6 0 pwl(0 0 {t_open+3*t_bit} 0 {t_open+3*t_bit+0.1n} {walk*(1-b7)*vdd})
vsn5 sn5 0 pwl(0 0 {t_open+4*t_bit} 0 {t_open+4*t_bit+0.1n} {walk*(1-b6)*vdd})
vsn4 sn4 0 pwl(0 0 {t_open+5*t_bit} 0 {t_open+5*t_bit+0.1n} {walk*(1-b5)*vdd})
vsn3 sn3 0 pwl(0 0 {t_open+6*t_bit} 0 {t_open+6*t_bit+0.1n} {walk*(1-b4)*vdd})
vsn2 sn2 0 pwl(0 0 {t_open+7*t_bit} 0 {t_open+7*t_bit+0.1n} {walk*(1-b3)*vdd})
vsn1 sn1 0 pwl(0 0 {t_open+8*t_bit} 0 {t_open+8*t_bit+0.1n} {walk*(1-b2)*vdd})
vsn0 sn0 0 pwl(0 0 {t_open+9*t_bit} 0 {t_open+9*t_bit+0.1n} {walk*(1-b1)*vdd})
xbp8 dp8 sp8 vdd vss sg13g2_buf_1
xbp7 dp7 sp7 vdd vss sg13g2_buf_1
xbp6 dp6 sp6 vdd vss sg13g2_buf_1
xbp5 dp5 sp5 vdd vss sg13g2_buf_1
xbp4 dp4 sp4 vdd vss sg13g2_buf_1
xbp3 dp3 sp3 vdd vss sg13g2_buf_1
xbp2 dp2 sp2 vdd vss sg13g2_buf_1
xbp1 dp1 sp1 vdd vss sg13g2_buf_1
xbp0 dp0 sp0 vdd vss sg13g2_buf_1
xbn8 dn8 sn8 vdd vss sg13g2_buf_1
xbn7 dn7 sn7 vdd vss sg13g2_buf_1
xbn6 dn6 sn6 vdd vss sg13g2_buf_1
xbn5 dn5 sn5 vdd vss sg13g2_buf_1
xbn4 dn4 sn4 vdd vss sg13g2_buf_1
xbn3 dn3 sn3 vdd vss sg13g2_buf_1
xbn2 dn2 sn2 vdd vss sg13g2_buf_1
xbn1 dn1 sn1 vdd vss sg13g2_buf_1
xbn0 dn0 sn0 vdd vss sg13g2_buf_1

* The SR latch has no reset, so it starts in one of its two states. At slow MOS
* with fast passives the operating point failed with the latch left symmetric.
.ic v(xcore.topp)=0.5 v(xcore.topn)=0.5 v(xcore.outp)={vdd} v(xcore.outn)=0

.csparam t_step = {t_step}
.csparam t_swing = {t_swing}
.csparam t_bit = {t_bit}
.csparam d_first = {d_first}
.csparam d_step = {d_step}
.csparam t_first = {t_first}
.csparam t_period = {t_period}
.csparam t_ron = {t_ron}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
set inner = ( gate boot_p boot_n boot_g gate_mid sample_b sample_d sample_e late_b release_b release tie kick vlow )
set columns = ( v(srcp) v(srcn) v(vinp) v(vinn) v(xcore.topp) v(xcore.topn) v(xcore.sample_a) v(vdd) v(vss) )
foreach side p n
  foreach node $inner
    set columns = ( $columns v(xcore.xsample_{$side}.{$node}) )
  end
end
save $columns

* timing for tb/sampler.py
echo "t_step $&t_step" > sampler_timing.txt
echo "t_swing $&t_swing" >> sampler_timing.txt
echo "t_bit $&t_bit" >> sampler_timing.txt
echo "d_first $&d_first" >> sampler_timing.txt
echo "d_step $&d_step" >> sampler_timing.txt
echo "t_first $&t_first" >> sampler_timing.txt
echo "t_period $&t_period" >> sampler_timing.txt
echo "t_ron $&t_ron" >> sampler_timing.txt

* case 0 bend sweep, 1 mid-scale, 2 near full scale with the DAC stepped as its conversion
* steps it, 3 near full scale then swung to the opposite full scale in hold, 4 on-resistance
* sweep
foreach case 0 1 2 3 4
  alterparam bend = 0
  alterparam sweep = 0
  alterparam walk = 0
  alterparam vdiff = 0
  alterparam vafter = 0
  alterparam code = 512
  if $case = 0
    alterparam bend = 1
  end
  * 1016 is what the bit decisions give for this input at tt, read off the DAC steps of this case
  if $case = 2
    alterparam vdiff = 0.95
    alterparam vafter = 0.95
    alterparam walk = 1
    alterparam code = 1016
  end
  if $case = 3
    alterparam vdiff = 0.95
    alterparam vafter = -0.95
  end
  if $case = 4
    alterparam sweep = 1
  end
  reset
  if $case = 0
    tran 2n 7.7u
  end
  if $case > 0 and $case < 4
    tran 5n 8.05u
  end
  * The sweep runs at the bend sweep's step. At 5 ns the run at tt stopped on
  * the idle comparator's tail as a switch opened.
  if $case = 4
    tran 2n 7.7u
  end
  wrdata sampler_case{$case}.txt $columns
  destroy all
end
.endc
.end
