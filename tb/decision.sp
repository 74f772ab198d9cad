* comparator decision time at 0.98 mV differential, both signs, trim word 16

* Two copies of the comparator see the same 0.98 mV with opposite signs.
* Each input is a 3.2 pF MIM top plate fed through 100 kohm, so the
* operating point sets it and the kickback stays on it as on the floating
* top plates. The clock rises 20 ns after the start and stays high for the
* 125 ns of a bit cycle's low half.
* The SR latches start in the state opposite to the one they must reach.
* Word 16 is tied on (trim4 to vdd, the rest to 0). The positive copy has a
* supply of its own, so its energy per decision can be read.
.param vdiff = 0.98m

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vsp sp 0 {vcm + vdiff / 2}
vsn sn 0 {vcm - vdiff / 2}
vck ck0 0 pulse(0 {vdd} 20n 0.2n 0.2n 124.6n 250n)

* positive input, word 16
rpa sp inpa 100k
rna sn inna 100k
xcpa inpa 0 cap_cmim w=46u l=46u
xcna inna 0 cap_cmim w=46u l=46u
xcka clka ck0 vdd 0 sg13g2_buf_1
xpos inpa inna clka vdd 0 0 0 0 outpa outna vdut 0 comparator
xlpa ypa outpa vdd 0 sg13g2_buf_1
xlna yna outna vdd 0 sg13g2_buf_1

* negative input, word 16
rpb sn inpb 100k
rnb sp innb 100k
xcpb inpb 0 cap_cmim w=46u l=46u
xcnb innb 0 cap_cmim w=46u l=46u
xckb clkb ck0 vdd 0 sg13g2_buf_1
xneg inpb innb clkb vdd 0 0 0 0 outpb outnb vdd 0 comparator
xlpb ypb outpb vdd 0 sg13g2_buf_1
xlnb ynb outnb vdd 0 sg13g2_buf_1

.ic v(outpa)=0 v(outna)={vdd} v(outpb)={vdd} v(outnb)=0

.control
op
let level = 0.5 * v(vdd)
set half = "$&level"
let level = 0.2 * v(vdd)
set low = "$&level"
let level = 0.5 * (v(sp) + v(sn))
set vcm = "$&level"
let level = v(vdd)
echo "vdd $&level" > decision.txt

* decision time, both signs
tran 0.1n 150n 0 0.1n
meas tran clock_pos when v(clka)=$half rise=1
meas tran clock_neg when v(clkb)=$half rise=1
meas tran out_pos when v(outpa)=$half rise=1
meas tran out_neg when v(outnb)=$half rise=1
meas tran charge integ i(vdut) from=15n to=150n
echo "clock_pos $&clock_pos" >> decision.txt
echo "clock_neg $&clock_neg" >> decision.txt
echo "out_pos $&out_pos" >> decision.txt
echo "out_neg $&out_neg" >> decision.txt
echo "charge $&charge" >> decision.txt

* Trip point at word 16 by bisection on the positive copy, so an offset is
* never read as a slow decision. Each run stops once the latch has resolved,
* and its final rb - sb goes to decision.txt for tb/decision.py to judge.
set lower = -0.004
set upper = 0.004
echo "range $lower $upper" >> decision.txt
repeat 9
  let middle = 0.5 * ($lower + $upper)
  set middle = "$&middle"
  let level = $vcm + middle / 2
  alter vsp dc = level
  let level = $vcm - middle / 2
  alter vsn dc = level
  delete all
  stop when v(xpos.sb) < $low
  stop when v(xpos.rb) < $low
  tran 0.1n 150n 0 0.1n
  let last = length(time) - 1
  let swing = v(xpos.rb)[last] - v(xpos.sb)[last]
  echo "trial $middle $&swing" >> decision.txt
  if swing > 0
    set upper = $middle
  else
    set lower = $middle
  end
end
.endc

.end
