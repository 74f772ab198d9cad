* kotsar sampler: linearity of the sampled differential, hold droop, on-resistance and stress

.include ../spice/kotsar.spice

.param vcm=0.5
.param vdiff=0
.param vafter=0
.param vstep=10m
.param walk=0
.param code=512
.param bend=0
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

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vrefs vref_src 0 {vref}
rref vref_src vref 100

* inputs through 1 kOhm a side. In the droop cases a small step during tracking and an
* optional swing after opening, in the bend sweep a new level in each hold.
vdroopp droopp 0 pwl(0 {(1-bend)*(vcm+vdiff/2)} {t_step} {(1-bend)*(vcm+vdiff/2)}
+ {t_step+1n} {(1-bend)*(vcm+vdiff/2+vstep)} {t_swing} {(1-bend)*(vcm+vdiff/2+vstep)}
+ {t_swing+100n} {(1-bend)*(vcm+vafter/2)})
vdroopn droopn 0 pwl(0 {(1-bend)*(vcm-vdiff/2)} {t_step} {(1-bend)*(vcm-vdiff/2)}
+ {t_step+1n} {(1-bend)*(vcm-vdiff/2-vstep)} {t_swing} {(1-bend)*(vcm-vdiff/2-vstep)}
+ {t_swing+100n} {(1-bend)*(vcm-vafter/2)})
vbendp srcp droopp pwl(0 {bend*vcm} {t_settle} {bend*vcm} {t_settle+10n} {bend*(vcm+d_first/2)}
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
vbendn srcn droopn pwl(0 {bend*vcm} {t_settle} {bend*vcm} {t_settle+10n} {bend*(vcm-d_first/2)}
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
rsrcp srcp vinp 1k
rsrcn srcn vinn 1k

* sample: low for a whole conversion after reset, then 1.5 us of tracking in the droop
* cases, or eleven 400 ns tracking phases in the bend sweep
vsample_droop sample_droop 0 pwl(0 0 {t_track} 0 {t_track+0.1n} {(1-bend)*vdd} {t_open} {(1-bend)*vdd}
+ {t_open+0.1n} 0)
vsample_bend sample_in sample_droop pulse(0 {bend*vdd} {t_first} 0.1n 0.1n {t_on} {t_period} 11)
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

* samplers, DACs, drivers and comparator as in the converter
xcore vinp vinn vref sample comp_clk
+ dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim_high trim_low trim_low trim_low trim_low comp_p comp_n vdd vss kotsar_core

* The SR latch has no reset, so it starts in one of its two states. At slow MOS
* with fast passives the operating point failed with the latch left symmetric.
.ic v(xcore.topp)=0.5 v(xcore.topn)=0.5 v(xcore.outp)={vdd} v(xcore.outn)=0

.csparam t_step = {t_step}
.csparam t_swing = {t_swing}
.csparam t_bit = {t_bit}
.csparam d_first = {d_first}
.csparam d_step = {d_step}

.control
set num_threads=1
set inner = ( gate boot_p boot_n boot_g gate_mid sample_b sample_d sample_e )
save v(srcp) v(srcn) v(vinp) v(vinn) v(xcore.topp) v(xcore.topn) v(xcore.sample_a) v(vdd) v(vss)
foreach side p n
  foreach node $inner
    save v(xcore.xsample_{$side}.{$node})
  end
end
set stress_all = 0
set junction_all = 0
set cases_run = 0

* case 0 bend sweep, 1 mid-scale, 2 near full scale with the DAC stepped as its conversion
* steps it, 3 near full scale then swung to the opposite full scale in hold
foreach case 0 1 2 3
  alterparam bend = 0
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
  reset
  if $case = 0
    tran 2n 7.7u
  else
    tran 5n 8.05u
  end
  let lsb = 2 / 1024
  let dtop = v(xcore.topp) - v(xcore.topn)
  let dvin = v(vinp) - v(vinn)
  let half = v(vdd)[0] / 2
  let supply = v(vdd)[0]
  set supply = "$&supply"

  * sampled differential 60 ns after each opening against its best straight line
  if $case = 0
    let count = 11
    let x = vector(count)
    let y = vector(count)
    let k = 0
    while k < count
      let edge = k + 1
      meas tran topen when v(xcore.sample_a)=$&half fall=$&edge
      let tread = topen + 60n
      meas tran ysample find dtop at=$&tread
      let x[k] = d_first + k * d_step
      let y[k] = ysample
      let k = k + 1
    end
    let sx = count * mean(x)
    let sy = count * mean(y)
    let slope = (count * count * mean(x * y) - sx * sy) / (count * count * mean(x * x) - sx * sx)
    let offset = (sy - slope * sx) / count
    let residual = (y - offset - slope * x) / lsb
    let worst = vecmax(abs(residual))
    set bend_lsb = "$&worst"
    set bend_gain = "$&slope"
    set bend_offset = "$&offset"
    echo "sampled differential off its line, LSB, from $&d_first V up: $&residual"
  end

  * droop from bit 9 to bit 0: the rate in each bit cycle, after the DAC step has settled,
  * times the cycle
  if $case > 0
    meas tran topen when v(xcore.sample_a)=$&half fall=1
    let droop = 0
    let bit = 1
    while bit < 10
      let ta = topen + bit * t_bit + 30n
      let tz = topen + (bit + 1) * t_bit - 1n
      meas tran da find dtop at=$&ta
      meas tran dz find dtop at=$&tz
      let droop = droop + (dz - da) / (tz - ta) * t_bit
      let bit = bit + 1
    end
    let droop_lsb = abs(droop) / lsb
    set droop_$case = "$&droop_lsb"

    * boot capacitor at the end of the reset hold, gate overdrive just before opening
    let tb = t_step - 1u
    let boot = v(xcore.xsample_p.boot_p) - v(xcore.xsample_p.boot_n)
    meas tran vboot find boot at=$&tb
    let tg = topen - 10n
    let gp = v(xcore.xsample_p.gate) - v(vinp)
    let gn = v(xcore.xsample_n.gate) - v(vinn)
    meas tran vgsp find gp at=$&tg
    meas tran vgsn find gn at=$&tg
    set vboot_$case = "$&vboot"
    let vgs = vgsp
    if vgsn < vgsp
      let vgs = vgsn
    end
    set vgs_$case = "$&vgs"

    * on-resistance from the 10 mV step: switch voltage over the current in the 1 kOhm source
    let ta = t_step - 1n
    let tz = t_step + 5n
    foreach side p n
      meas tran sa find v(src{$side}) at=$&ta
      meas tran ia find v(vin{$side}) at=$&ta
      meas tran oa find v(xcore.top{$side}) at=$&ta
      meas tran sz find v(src{$side}) at=$&tz
      meas tran iz find v(vin{$side}) at=$&tz
      meas tran oz find v(xcore.top{$side}) at=$&tz
      let ron = 1k * ((iz - ia) - (oz - oa)) / ((sz - sa) - (iz - ia))
      set ron_{$side}$case = "$&ron"
    end

    * top-plate capacitance from the charge of the same step, for the feedthrough estimate only
    * (it reads about 10% low because the coarse time steps miss part of the charging current)
    let tq = t_step + 300n
    let ip = v(srcp) - v(vinp)
    meas tran qp integ ip from=$&ta to=$&tq
    meas tran vq1 find v(xcore.topp) at=$&ta
    meas tran vq2 find v(xcore.topp) at=$&tq
    let ctop = qp / 1k / (vq2 - vq1)
    set ctop_$case = "$&ctop"
  end

  * input swing during hold: feedthrough, corrected by the droop rate
  if $case = 3
    let tf1 = t_swing - 20n
    let tf2 = t_swing + 200n
    meas tran f1 find dtop at=$&tf1
    meas tran f2 find dtop at=$&tf2
    meas tran g1 find dvin at=$&tf1
    meas tran g2 find dvin at=$&tf2
    let rate = droop / (9 * t_bit)
    let cds = ctop * ((f2 - f1) - rate * (tf2 - tf1)) / (g2 - g1)
    set cds_ff = "$&cds"
  end

  * largest voltage across any two terminals of each sampler device, from its drain, gate,
  * source and bulk; among the first three it is stress, against the bulk a junction or
  * gate-to-bulk voltage
  let stress = $stress_all
  let junction = $junction_all
  * drain, gate, source and bulk of MS, MP, MI, MJ, CB, MC, MB, MT, MK, MN1, MN2, MR, MD, MM,
  * MIP, MIN, MIP2, MIN2, CS, MEP, MEN and CQ, in that order
  foreach side p n
    set cell = xcore.xsample_{$side}
    set sample = xcore.sample_a
    set devices = (
    + xcore.top{$side} {$cell}.gate vin{$side} vss
    + xcore.top{$side} {$cell}.sample_b vin{$side} vdd
    + vin{$side} {$cell}.sample_e {$cell}.boot_n vss
    + {$cell}.boot_n {$cell}.sample_d vin{$side} vdd
    + {$cell}.boot_p {$cell}.boot_n {$cell}.boot_n {$cell}.boot_n
    + {$cell}.boot_p {$cell}.gate vdd {$cell}.boot_p
    + {$cell}.boot_n {$cell}.sample_d vss vss
    + {$cell}.gate {$cell}.boot_g {$cell}.boot_p {$cell}.boot_p
    + {$cell}.boot_g {$cell}.gate {$cell}.boot_p {$cell}.boot_p
    + {$cell}.boot_g $sample {$cell}.boot_n vss
    + {$cell}.boot_g {$cell}.gate {$cell}.boot_n vss
    + {$cell}.gate vdd {$cell}.gate_mid vss
    + {$cell}.gate_mid {$cell}.sample_b vss vss
    + {$cell}.gate_mid {$cell}.sample_b vdd vdd
    + {$cell}.sample_b $sample vdd vdd
    + {$cell}.sample_b $sample vss vss
    + {$cell}.sample_d $sample vdd vdd
    + {$cell}.sample_d $sample vss vss
    + {$cell}.sample_d vss vss vss
    + {$cell}.sample_e {$cell}.sample_d vdd vdd
    + {$cell}.sample_e {$cell}.sample_d vss vss
    + $sample vss vss vss
    + )
    let first = 1
    while first < $#devices
      let terminal = 0
      while terminal < 3
        let other = terminal + 1
        while other < 4
          let ia = first + terminal
          let ib = first + other
          set na = $devices[$&ia]
          set nb = $devices[$&ib]
          let m = vecmax(abs(v($na) - v($nb)))
          if other < 3
            let stress = stress + (m - stress) * (m gt stress)
          else
            let junction = junction + (m - junction) * (m gt junction)
          end
          let other = other + 1
        end
        let terminal = terminal + 1
      end
      let first = first + 4
    end
  end
  set stress_all = "$&stress"
  set junction_all = "$&junction"
  let cases = $cases_run + 1
  set cases_run = "$&cases"
  destroy all
end

let ronlist = vector(4)
let ronlist[0] = $ron_p1
let ronlist[1] = $ron_n1
let ronlist[2] = $ron_p2
let ronlist[3] = $ron_n2
let ronmax = vecmax(ronlist)
let ronmin = vecmin(ronlist)
let ronvar = 100 * (ronmax / ronmin - 1)
let cds = abs($cds_ff) * 1e15
let ctop = $ctop_1 * 1e12
let vboot = $vboot_1
let vgs = $vgs_1
if $vgs_2 < vgs
  let vgs = $vgs_2
end
let stress_ratio = $stress_all / $supply
echo "bend_lsb = $bend_lsb"
echo "bend_gain = $bend_gain"
echo "bend_offset_v = $bend_offset"
echo "droop_mid_lsb = $droop_1"
echo "droop_full_lsb = $droop_2"
echo "droop_swing_lsb = $droop_3"
echo "ron_ohm = $&ronmax"
echo "ron_min_ohm = $&ronmin"
echo "ron_variation_pct = $&ronvar"
echo "ron_vin_0p5_ohm = $ron_p1"
echo "ron_vin_high_ohm = $ron_p2"
echo "ron_vin_low_ohm = $ron_n2"
echo "cds_ff = $&cds"
echo "boot_v = $&vboot"
echo "gate_overdrive_v = $&vgs"
echo "stress_v = $stress_all"
echo "stress_ratio = $&stress_ratio"
echo "junction_v = $junction_all"
echo "cases_run = $cases_run"
.endc
.end
