* kotsar comparator trim fixture, included by tb/trim.py after the models and cells

* The comparator comes first, so it draws the same mismatch as first in the converter decks.
xd inp inn clk t4 t3 t2 t1 t0 outp outn vdd 0 comparator

* The top plates float during a conversion, so the 3.2 pF inputs are fed
* through 100 kOhm: the operating point sets them and the kickback stays on them.
vdd vdd 0 {vdd}
vsp sp 0 0.5
vsn sn 0 0.5
rp sp inp 100k
rn sn inn 100k
xcp inp 0 cap_cmim w=46u l=46u
xcn inn 0 cap_cmim w=46u l=46u

* clock through a kit buffer
vck ck0 0 pulse(0 {vdd} 1n 0.5n 0.5n 100n 200n)
xck clk ck0 vdd 0 sg13g2_buf_1

* trim word, set by alter
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* comparator loaded by kit buffers
xlp yp outp vdd 0 sg13g2_buf_1
xln yn outn vdd 0 sg13g2_buf_1

* The node sets start the latches in their reset state and spare the operating
* point its gmin stepping, which would take half the time of every decision.
.nodeset v(xd.tail)=0.5 v(xd.xa)=0.8 v(xd.xb)=0.8 v(xd.sb)={vdd} v(xd.rb)={vdd}
.nodeset v(xd.s1)={vdd} v(xd.s2)={vdd} v(outp)=0 v(outn)={vdd}
