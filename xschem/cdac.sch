v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=top}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=b8}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=b7}
C {devices/ipin.sym} -400 -220 0 0 {name=p4 lab=b6}
C {devices/ipin.sym} -400 -200 0 0 {name=p5 lab=b5}
C {devices/ipin.sym} -400 -180 0 0 {name=p6 lab=b4}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=b3}
C {devices/ipin.sym} -400 -140 0 0 {name=p8 lab=b2}
C {devices/ipin.sym} -400 -120 0 0 {name=p9 lab=b1}
C {devices/ipin.sym} -400 -100 0 0 {name=p10 lab=b0}
C {devices/iopin.sym} -400 -60 0 0 {name=p11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C8[255:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l12 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 30 0 0 {name=l13 sig_type=std_logic lab=b8}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CB8 model=cparasitic C=128f spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l14 sig_type=std_logic lab=b8}
C {devices/lab_pin.sym} 0 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 140 0 0 0 {name=C7[127:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l16 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 140 30 0 0 {name=l17 sig_type=std_logic lab=b7}
C {sg13g2_pr/cap_cpara.sym} 140 200 0 0 {name=CB7 model=cparasitic C=64f spiceprefix=X}
C {devices/lab_pin.sym} 140 170 0 0 {name=l18 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 140 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 0 0 0 {name=C6[63:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l20 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 280 30 0 0 {name=l21 sig_type=std_logic lab=b6}
C {sg13g2_pr/cap_cpara.sym} 280 200 0 0 {name=CB6 model=cparasitic C=32f spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 0 {name=l22 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 280 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C5[31:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l24 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 420 30 0 0 {name=l25 sig_type=std_logic lab=b5}
C {sg13g2_pr/cap_cpara.sym} 420 200 0 0 {name=CB5 model=cparasitic C=16f spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l26 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 420 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=C4[15:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l28 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 560 30 0 0 {name=l29 sig_type=std_logic lab=b4}
C {sg13g2_pr/cap_cpara.sym} 560 200 0 0 {name=CB4 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 560 170 0 0 {name=l30 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 560 230 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C3[7:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l32 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 700 30 0 0 {name=l33 sig_type=std_logic lab=b3}
C {sg13g2_pr/cap_cpara.sym} 700 200 0 0 {name=CB3 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 0 {name=l34 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 700 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C2[3:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l36 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 840 30 0 0 {name=l37 sig_type=std_logic lab=b2}
C {sg13g2_pr/cap_cpara.sym} 840 200 0 0 {name=CB2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 840 170 0 0 {name=l38 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 840 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 980 0 0 0 {name=C1[1:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l40 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 980 30 0 0 {name=l41 sig_type=std_logic lab=b1}
C {sg13g2_pr/cap_cpara.sym} 980 200 0 0 {name=CB1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 0 {name=l42 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 980 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=C0 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l44 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l45 sig_type=std_logic lab=b0}
C {sg13g2_pr/cap_cpara.sym} 1120 200 0 0 {name=CB0 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l46 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CD model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l48 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CT model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l50 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l51 sig_type=std_logic lab=vss}
T {Generated by xschem/make_schematics.py, edit the script instead.} -400 -450 0 0 0.2 0.2 {}
T {Unit 2u x 2u cap_cmim, 6.3 fF. Capacitor k is 2^k separate units, so each draws its own mismatch.} -400 -420 0 0 0.2 0.2 {}
T {Top plate (c0, PLUS) on top: the MIM top plate keeps the substrate parasitic off the sampled node.} -400 -390 0 0 0.2 0.2 {}
T {Dummy unit to vss completes 512 units. Wire loads: 30 fF on top, 0.5 fF per unit on each bottom-plate bus.} -400 -360 0 0 0.2 0.2 {}
