v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Binary capacitor array} -300 -300 0 0 0.4 0.4 {}
T {Unit 2u x 2u cap_cmim (6.3 fF). Capacitor k is 2^k separate units, so each draws its own mismatch.
The MIM top plate (PLUS) is on top, which keeps the substrate parasitic off the sampled node.} -300 -250 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -60 0 0 {name=p1 lab=top}
C {devices/ipin.sym} -40 100 0 0 {name=p2 lab=b8}
C {devices/ipin.sym} 100 100 0 0 {name=p3 lab=b7}
C {devices/ipin.sym} 240 100 0 0 {name=p4 lab=b6}
C {devices/ipin.sym} 380 100 0 0 {name=p5 lab=b5}
C {devices/ipin.sym} 520 100 0 0 {name=p6 lab=b4}
C {devices/ipin.sym} 660 100 0 0 {name=p7 lab=b3}
C {devices/ipin.sym} 800 100 0 0 {name=p8 lab=b2}
C {devices/ipin.sym} 940 100 0 0 {name=p9 lab=b1}
C {devices/ipin.sym} 1080 100 0 0 {name=p10 lab=b0}
C {devices/iopin.sym} -300 300 0 0 {name=p11 lab=vss}
N -300 -60 1400 -60 {lab=top}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C8[255:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
N 0 -60 0 -30 {lab=top}
N 0 30 0 100 {lab=b8}
N -40 100 0 100 {lab=b8}
N 0 100 0 170 {lab=b8}
C {sg13g2_pr/cap_cmim.sym} 140 0 0 0 {name=C7[127:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
N 140 -60 140 -30 {lab=top}
N 140 30 140 100 {lab=b7}
N 100 100 140 100 {lab=b7}
N 140 100 140 170 {lab=b7}
C {sg13g2_pr/cap_cmim.sym} 280 0 0 0 {name=C6[63:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
N 280 -60 280 -30 {lab=top}
N 280 30 280 100 {lab=b6}
N 240 100 280 100 {lab=b6}
N 280 100 280 170 {lab=b6}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C5[31:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
N 420 -60 420 -30 {lab=top}
N 420 30 420 100 {lab=b5}
N 380 100 420 100 {lab=b5}
N 420 100 420 170 {lab=b5}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=C4[15:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
N 560 -60 560 -30 {lab=top}
N 560 30 560 100 {lab=b4}
N 520 100 560 100 {lab=b4}
N 560 100 560 170 {lab=b4}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C3[7:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
N 700 -60 700 -30 {lab=top}
N 700 30 700 100 {lab=b3}
N 660 100 700 100 {lab=b3}
N 700 100 700 170 {lab=b3}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C2[3:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
N 840 -60 840 -30 {lab=top}
N 840 30 840 100 {lab=b2}
N 800 100 840 100 {lab=b2}
N 840 100 840 170 {lab=b2}
C {sg13g2_pr/cap_cmim.sym} 980 0 0 0 {name=C1[1:0] model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
N 980 -60 980 -30 {lab=top}
N 980 30 980 100 {lab=b1}
N 940 100 980 100 {lab=b1}
N 980 100 980 170 {lab=b1}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=C0 model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
N 1120 -60 1120 -30 {lab=top}
N 1120 30 1120 100 {lab=b0}
N 1080 100 1120 100 {lab=b0}
N 1120 100 1120 170 {lab=b0}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CD model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
N 1260 -60 1260 -30 {lab=top}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l1 sig_type=std_logic lab=vss}
T {Dummy unit to vss completes 512.} 1230 60 0 0 0.2 0.2 {}
T {Bus wire loads} -300 160 0 0 0.4 0.4 {}
T {0.5 fF per unit on each bottom-plate bus} -300 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CB8 model=cparasitic C=128f spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 140 200 0 0 {name=CB7 model=cparasitic C=64f spiceprefix=X}
C {devices/lab_pin.sym} 140 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 200 0 0 {name=CB6 model=cparasitic C=32f spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 200 0 0 {name=CB5 model=cparasitic C=16f spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 200 0 0 {name=CB4 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 560 230 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 200 0 0 {name=CB3 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 700 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 200 0 0 {name=CB2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 840 230 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 200 0 0 {name=CB1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 200 0 0 {name=CB0 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=CT model=cparasitic C=30f spiceprefix=X}
N 1400 -60 1400 -30 {lab=top}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l11 sig_type=std_logic lab=vss}
T {Top-plate wiring, 30 fF} 1370 60 0 0 0.2 0.2 {}
