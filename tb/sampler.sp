* kotsar sampler: tracking, hold droop and on-resistance, both sides

.param vcm=0.5
.param vdiff=0
.param vafter=0
.param vstep=10m
.param t_track=4u
.param t_open=5.5u
.param t_step=4.9u
.param t_swing=5.55u
.param t_stop=8.05u

* inputs through 1 kOhm: a small step during tracking, and an optional swing after opening
vsrcp srcp 0 pwl(0 {vcm+vdiff/2} {t_step} {vcm+vdiff/2} {t_step+1n} {vcm+vdiff/2+vstep}
+ {t_swing} {vcm+vdiff/2+vstep} {t_swing+100n} {vcm+vafter/2} {t_stop} {vcm+vafter/2})
vsrcn srcn 0 pwl(0 {vcm-vdiff/2} {t_step} {vcm-vdiff/2} {t_step+1n} {vcm-vdiff/2-vstep}
+ {t_swing} {vcm-vdiff/2-vstep} {t_swing+100n} {vcm-vafter/2} {t_stop} {vcm-vafter/2})
rsrcp srcp vinp 1k
rsrcn srcn vinn 1k

* supplies
vdd vdd 0 {vdd}
vrefs vref_src 0 {vref}
rref vref_src vref 100

* sample through a kit buffer: low for a whole conversion after reset, then 1.5 us of tracking
vclk sample_in 0 pwl(0 0 {t_track} 0 {t_track+0.1n} {vdd} {t_open} {vdd} {t_open+0.1n} 0)
xbs sample sample_in vdd 0 sg13g2_buf_1

xsp vinp topp sample vdd 0 sampler
xsn vinn topn sample vdd 0 sampler

.ic v(topp)={vcm} v(topn)={vcm}

* comparator input load
xclp topp 0 cparasitic c=20f
xcln topn 0 cparasitic c=20f

xdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cdac
xdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac

* bottom-plate drivers, inputs held low through kit buffers so every plate sits at vref
xbp8 dp8 0 vdd 0 sg13g2_buf_1
xbp7 dp7 0 vdd 0 sg13g2_buf_1
xbp6 dp6 0 vdd 0 sg13g2_buf_1
xbp5 dp5 0 vdd 0 sg13g2_buf_1
xbp4 dp4 0 vdd 0 sg13g2_buf_1
xbp3 dp3 0 vdd 0 sg13g2_buf_1
xbp2 dp2 0 vdd 0 sg13g2_buf_1
xbp1 dp1 0 vdd 0 sg13g2_buf_1
xbp0 dp0 0 vdd 0 sg13g2_buf_1
xbn8 dn8 0 vdd 0 sg13g2_buf_1
xbn7 dn7 0 vdd 0 sg13g2_buf_1
xbn6 dn6 0 vdd 0 sg13g2_buf_1
xbn5 dn5 0 vdd 0 sg13g2_buf_1
xbn4 dn4 0 vdd 0 sg13g2_buf_1
xbn3 dn3 0 vdd 0 sg13g2_buf_1
xbn2 dn2 0 vdd 0 sg13g2_buf_1
xbn1 dn1 0 vdd 0 sg13g2_buf_1
xbn0 dn0 0 vdd 0 sg13g2_buf_1
xdp8 dp8 bp8 vref vdd 0 cdac_driver
xdp7 dp7 bp7 vref vdd 0 cdac_driver
xdp6 dp6 bp6 vref vdd 0 cdac_driver
xdp5 dp5 bp5 vref vdd 0 cdac_driver
xdp4 dp4 bp4 vref vdd 0 cdac_driver
xdp3 dp3 bp3 vref vdd 0 cdac_driver
xdp2 dp2 bp2 vref vdd 0 cdac_driver
xdp1 dp1 bp1 vref vdd 0 cdac_driver
xdp0 dp0 bp0 vref vdd 0 cdac_driver
xdn8 dn8 bn8 vref vdd 0 cdac_driver
xdn7 dn7 bn7 vref vdd 0 cdac_driver
xdn6 dn6 bn6 vref vdd 0 cdac_driver
xdn5 dn5 bn5 vref vdd 0 cdac_driver
xdn4 dn4 bn4 vref vdd 0 cdac_driver
xdn3 dn3 bn3 vref vdd 0 cdac_driver
xdn2 dn2 bn2 vref vdd 0 cdac_driver
xdn1 dn1 bn1 vref vdd 0 cdac_driver
xdn0 dn0 bn0 vref vdd 0 cdac_driver

.csparam t_step = {t_step}
.csparam t_swing = {t_swing}

.control
set num_threads=1
save v(srcp) v(srcn) v(vinp) v(vinn) v(topp) v(topn) v(sample) v(vdd)
+ v(xsp.gate) v(xsp.boot_p) v(xsp.boot_n) v(xsp.boot_g) v(xsp.gate_mid) v(xsp.sample_b) v(xsp.sample_d)
+ v(xsn.gate) v(xsn.boot_p) v(xsn.boot_n) v(xsn.boot_g) v(xsn.gate_mid) v(xsn.sample_b) v(xsn.sample_d)
let lsb = 2 / 1024
set stress_all = 0
set junction_all = 0

* case 1 mid-scale, 2 near full scale, 3 near full scale then swung to the opposite full scale in hold
foreach case 1 2 3
  if $case = 1
    alterparam vdiff = 0
    alterparam vafter = 0
  end
  if $case = 2
    alterparam vdiff = 0.95
    alterparam vafter = 0.95
  end
  if $case = 3
    alterparam vdiff = 0.95
    alterparam vafter = -0.95
  end
  reset
  tran 5n 8.05u
  let dtop = v(topp) - v(topn)
  let dvin = v(vinp) - v(vinn)

  * droop over the bit cycles
  let half = v(vdd)[0] / 2
  meas tran topen when v(sample)=$&half fall=1
  let t1 = topen + 250n
  let t2 = topen + 2.5u
  meas tran d1 find dtop at=$&t1
  meas tran d2 find dtop at=$&t2
  let droop = abs(d2 - d1) / lsb
  set droop_$case = "$&droop"

  * boot capacitor at the end of the reset hold, gate overdrive just before opening
  let tb = t_step - 1u
  let boot = v(xsp.boot_p) - v(xsp.boot_n)
  meas tran vboot find boot at=$&tb
  let tg = topen - 10n
  let gp = v(xsp.gate) - v(vinp)
  let gn = v(xsn.gate) - v(vinn)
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
  meas tran sa find v(srcp) at=$&ta
  meas tran ia find v(vinp) at=$&ta
  meas tran oa find v(topp) at=$&ta
  meas tran sz find v(srcp) at=$&tz
  meas tran iz find v(vinp) at=$&tz
  meas tran oz find v(topp) at=$&tz
  let ron = 1k * ((iz - ia) - (oz - oa)) / ((sz - sa) - (iz - ia))
  set ron_p$case = "$&ron"
  meas tran sa find v(srcn) at=$&ta
  meas tran ia find v(vinn) at=$&ta
  meas tran oa find v(topn) at=$&ta
  meas tran sz find v(srcn) at=$&tz
  meas tran iz find v(vinn) at=$&tz
  meas tran oz find v(topn) at=$&tz
  let ron = 1k * ((iz - ia) - (oz - oa)) / ((sz - sa) - (iz - ia))
  set ron_n$case = "$&ron"

  * top-plate capacitance from the charge of the same step, for the feedthrough estimate only
  * (it reads about 10% low because the coarse time steps miss part of the charging current)
  let tq = t_step + 300n
  let ip = v(srcp) - v(vinp)
  meas tran qp integ ip from=$&ta to=$&tq
  meas tran vq1 find v(topp) at=$&ta
  meas tran vq2 find v(topp) at=$&tq
  let ctop = qp / 1k / (vq2 - vq1)
  set ctop_$case = "$&ctop"

  * input swing during hold: feedthrough, corrected by the droop rate
  if $case = 3
    let tf1 = t_swing - 20n
    let tf2 = t_swing + 200n
    meas tran f1 find dtop at=$&tf1
    meas tran f2 find dtop at=$&tf2
    meas tran g1 find dvin at=$&tf1
    meas tran g2 find dvin at=$&tf2
    let rate = (d2 - d1) / 2.25u
    let cds = ctop * ((f2 - f1) - rate * (tf2 - tf1)) / (g2 - g1)
    set cds_ff = "$&cds"
  end

  * largest voltage across any two terminals of each sampler device
  let stress = $stress_all
  let junction = $junction_all
    let m = vecmax(abs(v(xsp.gate) - v(topp)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.gate) - v(vinp)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(topp) - v(vinp)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.gate) - v(xsp.boot_n)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(vinp) - v(xsp.boot_n)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.boot_p) - v(xsp.gate)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.gate) - v(vdd)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.boot_p) - v(vdd)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.boot_n) - v(xsp.sample_b)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.sample_b)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.boot_n)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.gate) - v(xsp.boot_g)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.boot_g) - v(xsp.boot_p)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.boot_g) - v(sample)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(sample) - v(xsp.boot_n)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.boot_g) - v(xsp.boot_n)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(vdd) - v(xsp.gate_mid)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.gate) - v(xsp.gate_mid)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.gate_mid) - v(xsp.sample_b)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.gate_mid)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.boot_p) - v(xsp.boot_n)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.boot_n) - v(xsp.sample_d)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.sample_d)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.sample_d) - v(vdd)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(sample) - v(xsp.sample_d)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(topp) - v(xsp.sample_b)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(vinp) - v(xsp.sample_b)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(vdd) - v(topp)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(vdd) - v(vinp)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsp.sample_b) - v(vdd)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(topp)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(vinp)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsp.gate)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsp.boot_n)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsp.gate_mid)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsp.boot_g)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsp.boot_p) - v(xsp.gate)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsp.boot_p) - v(xsp.boot_g)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsp.boot_p) - v(vdd)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsn.gate) - v(topn)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.gate) - v(vinn)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(topn) - v(vinn)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.gate) - v(xsn.boot_n)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(vinn) - v(xsn.boot_n)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.boot_p) - v(xsn.gate)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.gate) - v(vdd)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.boot_p) - v(vdd)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.boot_n) - v(xsn.sample_b)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.sample_b)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.boot_n)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.gate) - v(xsn.boot_g)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.boot_g) - v(xsn.boot_p)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.boot_g) - v(sample)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(sample) - v(xsn.boot_n)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.boot_g) - v(xsn.boot_n)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(vdd) - v(xsn.gate_mid)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.gate) - v(xsn.gate_mid)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.gate_mid) - v(xsn.sample_b)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.gate_mid)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.boot_p) - v(xsn.boot_n)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.boot_n) - v(xsn.sample_d)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.sample_d)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.sample_d) - v(vdd)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(sample) - v(xsn.sample_d)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(topn) - v(xsn.sample_b)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(vinn) - v(xsn.sample_b)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(vdd) - v(topn)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(vdd) - v(vinn)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(xsn.sample_b) - v(vdd)))
    let stress = stress + (m - stress) * (m gt stress)
    let m = vecmax(abs(v(topn)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(vinn)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsn.gate)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsn.boot_n)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsn.gate_mid)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsn.boot_g)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsn.boot_p) - v(xsn.gate)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsn.boot_p) - v(xsn.boot_g)))
    let junction = junction + (m - junction) * (m gt junction)
    let m = vecmax(abs(v(xsn.boot_p) - v(vdd)))
    let junction = junction + (m - junction) * (m gt junction)
  set stress_all = "$&stress"
  set junction_all = "$&junction"
  destroy all
end

let r1 = $ron_p1
let r2 = $ron_n1
let r3 = $ron_p2
let r4 = $ron_n2
let ronlist = vector(4)
let ronlist[0] = r1
let ronlist[1] = r2
let ronlist[2] = r3
let ronlist[3] = r4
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
echo "junction_v = $junction_all"
.endc
.end
