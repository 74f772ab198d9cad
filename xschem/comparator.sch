v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -600 -400 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -600 -360 0 0 {name=p4 lab=trim4}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=trim3}
C {devices/ipin.sym} -600 -280 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -600 -240 0 0 {name=p7 lab=trim1}
C {devices/ipin.sym} -600 -200 0 0 {name=p8 lab=trim0}
C {devices/opin.sym} 2900 0 0 0 {name=p9 lab=outp}
C {devices/opin.sym} 2900 -60 0 0 {name=p10 lab=outn}
C {devices/iopin.sym} -600 -160 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -600 -120 0 0 {name=p12 lab=vss}
T {Tail} 100 -260 0 0 0.4 0.4 {}
C {lv_pmos.sym} 200 -160 0 0 {name=MTAIL w=0.15u l=0.9u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l2 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {Long and narrow to hold the pair in weak
inversion, so the trim step holds over common mode} 250 -230 0 0 0.2 0.2 {}
N 220 -130 220 -80 {lab=tail}
N 20 -80 220 -80 {lab=tail}
N 220 -80 420 -80 {lab=tail}
N 20 -80 20 -30 {lab=tail}
N 420 -80 420 -30 {lab=tail}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l300 sig_type=std_logic lab=tail}
T {Input pair} -100 -60 0 0 0.4 0.4 {}
C {lv_pmos.sym} 0 0 0 0 {name=M1 w=18u l=0.2u ng=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 400 0 0 0 {name=M2 w=18u l=0.2u ng=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 0 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {Wide for weak inversion, W*L 3.6 um2 for
1.6 mV offset sigma. Bulk on vdd, because on
the tail it moved the trim step with common mode} 450 -60 0 0 0.2 0.2 {}
N -200 0 -20 0 {lab=inp}
N -200 60 340 60 {lab=inn}
N 340 60 340 0 {lab=inn}
N 340 0 380 0 {lab=inn}
N 20 30 20 120 {lab=fp}
N 20 120 20 210 {lab=fp}
N 20 120 1040 120 {lab=fp}
C {devices/lab_pin.sym} 20 120 0 0 {name=l301 sig_type=std_logic lab=fp}
N 1040 120 1040 240 {lab=fp}
N 1040 240 1080 240 {lab=fp}
N 420 30 420 150 {lab=fn}
N 420 150 420 210 {lab=fn}
N 420 150 740 150 {lab=fn}
N 740 150 740 240 {lab=fn}
N 740 240 780 240 {lab=fn}
C {devices/lab_pin.sym} 420 150 0 1 {name=l302 sig_type=std_logic lab=fn}
T {First-stage reset} -100 320 0 0 0.4 0.4 {}
C {lv_nmos.sym} 0 240 0 0 {name=MR1 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 240 0 0 {name=l6 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 400 240 0 0 {name=MR2 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 240 0 0 {name=l9 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 420 270 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 240 0 1 {name=l11 sig_type=std_logic lab=vss}
T {Second stage} 700 320 0 0 0.4 0.4 {}
C {lv_nmos.sym} 800 240 0 0 {name=MIA w=3u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 240 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1100 240 0 0 {name=MIB w=3u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 240 0 1 {name=l15 sig_type=std_logic lab=vss}
T {3u so they conduct from about 0.3 V on
fp and fn, before the pair runs out of
headroom at 0 V common mode} 1160 220 0 0 0.2 0.2 {}
N 820 90 820 210 {lab=xa}
C {devices/lab_pin.sym} 820 150 0 1 {name=l303 sig_type=std_logic lab=xa}
N 1120 90 1120 210 {lab=xb}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l304 sig_type=std_logic lab=xb}
C {lv_nmos.sym} 800 60 0 0 {name=MNA w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 60 0 0 {name=l16 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 820 60 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1100 60 0 0 {name=MNB w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l18 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 800 -120 0 0 {name=MPA w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l21 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 1100 -120 0 0 {name=MPB w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -120 0 0 {name=l24 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 820 -90 820 -30 {lab=sb}
N 820 -30 820 30 {lab=sb}
N 1120 -90 1120 0 {lab=rb}
N 1120 0 1120 30 {lab=rb}
T {Latch precharge} 700 -400 0 0 0.4 0.4 {}
C {lv_pmos.sym} 800 -300 0 0 {name=MRS w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l27 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l28 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 1100 -300 0 0 {name=MRR w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l31 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l32 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {Isolating inverters} 1300 -220 0 0 0.4 0.4 {}
C {lv_pmos.sym} 1400 -120 0 0 {name=MIS1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 1400 60 0 0 {name=MIS0 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 60 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 1700 -120 0 0 {name=MIR1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 1700 60 0 0 {name=MIR0 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 90 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 60 0 1 {name=l41 sig_type=std_logic lab=vss}
N 820 -30 1340 -30 {lab=sb}
N 1340 -30 1340 -120 {lab=sb}
N 1340 -120 1380 -120 {lab=sb}
N 1340 -30 1340 60 {lab=sb}
N 1340 60 1380 60 {lab=sb}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l305 sig_type=std_logic lab=sb}
N 1120 0 1640 0 {lab=rb}
N 1640 0 1640 -120 {lab=rb}
N 1640 -120 1680 -120 {lab=rb}
N 1640 0 1640 60 {lab=rb}
N 1640 60 1680 60 {lab=rb}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l306 sig_type=std_logic lab=rb}
N 1420 -90 1420 -30 {lab=s}
N 1420 -30 1420 30 {lab=s}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l307 sig_type=std_logic lab=s}
N 1720 -90 1720 -60 {lab=r}
N 1720 -60 1720 30 {lab=r}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l308 sig_type=std_logic lab=r}
T {SR latch} 1900 -340 0 0 0.4 0.4 {}
C {lv_pmos.sym} 2000 -240 0 0 {name=MS1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -240 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 2000 -120 0 0 {name=MS2 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -120 0 0 {name=l44 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2000 60 0 0 {name=MS3 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 90 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 60 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 2200 60 0 0 {name=MS4 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l48 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2220 90 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 60 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 2500 -240 0 0 {name=MS5 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -240 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 2500 -120 0 0 {name=MS6 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2480 -120 0 0 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2500 60 0 0 {name=MS7 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 90 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 60 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 2700 60 0 0 {name=MS8 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2680 60 0 0 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2720 90 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 60 0 1 {name=l59 sig_type=std_logic lab=vss}
N 1420 -30 2440 -30 {lab=s}
N 2440 -30 2440 -240 {lab=s}
N 2440 -240 2480 -240 {lab=s}
N 2440 -30 2440 60 {lab=s}
N 2440 60 2480 60 {lab=s}
N 1720 -60 1960 -60 {lab=r}
N 1960 -60 1960 -240 {lab=r}
N 1960 -240 1980 -240 {lab=r}
N 1960 -60 1960 60 {lab=r}
N 1960 60 1980 60 {lab=r}
N 2020 -210 2020 -150 {lab=s1}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l309 sig_type=std_logic lab=s1}
N 2520 -210 2520 -150 {lab=s2}
C {devices/lab_pin.sym} 2520 -180 0 1 {name=l310 sig_type=std_logic lab=s2}
N 2020 -90 2020 0 {lab=outp}
N 2020 0 2020 30 {lab=outp}
N 2020 0 2220 0 {lab=outp}
N 2220 0 2220 30 {lab=outp}
N 2220 0 2900 0 {lab=outp}
N 2520 -90 2520 -60 {lab=outn}
N 2520 -60 2520 30 {lab=outn}
N 2520 -60 2720 -60 {lab=outn}
N 2720 -60 2720 30 {lab=outn}
N 2720 -60 2900 -60 {lab=outn}
T {Clock inverter} -100 500 0 0 0.4 0.4 {}
C {lv_pmos.sym} 0 600 0 0 {name=MCI1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 0 780 0 0 {name=MCI0 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 780 0 1 {name=l63 sig_type=std_logic lab=vss}
N -20 600 -60 600 {lab=clk}
N -60 600 -60 690 {lab=clk}
N -60 690 -60 780 {lab=clk}
N -60 780 -20 780 {lab=clk}
N 20 630 20 690 {lab=clkb}
N 20 690 20 750 {lab=clkb}
C {devices/lab_pin.sym} -60 690 0 0 {name=l64 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 690 0 1 {name=l65 sig_type=std_logic lab=clkb}
T {Ready detector} 200 500 0 0 0.4 0.4 {}
C {lv_pmos.sym} 300 600 0 0 {name=MD1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l67 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 320 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 300 720 0 0 {name=MD2 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 720 0 0 {name=l69 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 320 720 0 1 {name=l70 sig_type=std_logic lab=vdd}
N 320 630 320 690 {lab=d1}
C {devices/lab_pin.sym} 320 660 0 1 {name=l311 sig_type=std_logic lab=d1}
C {lv_nmos.sym} 300 900 0 0 {name=MD3 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 900 0 0 {name=l71 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 320 930 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 900 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 500 900 0 0 {name=MD4 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 900 0 0 {name=l74 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 520 930 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 900 0 1 {name=l76 sig_type=std_logic lab=vss}
N 320 750 320 810 {lab=rdy}
N 320 810 320 870 {lab=rdy}
N 320 810 520 810 {lab=rdy}
N 520 810 520 870 {lab=rdy}
C {devices/lab_pin.sym} 520 810 0 1 {name=l77 sig_type=std_logic lab=rdy}
T {Tail gate} 700 500 0 0 0.4 0.4 {}
C {lv_pmos.sym} 800 600 0 0 {name=MG1 w=0.15u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l79 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 600 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 1000 600 0 0 {name=MG2 w=0.15u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 600 0 0 {name=l82 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 800 780 0 0 {name=MG3 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 780 0 0 {name=l84 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 780 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 800 900 0 0 {name=MG4 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 900 0 0 {name=l86 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 820 930 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 900 0 1 {name=l88 sig_type=std_logic lab=vss}
N 820 630 820 690 {lab=tg}
N 820 690 820 750 {lab=tg}
N 820 690 1020 690 {lab=tg}
N 1020 690 1020 630 {lab=tg}
N 820 810 820 870 {lab=g1}
C {devices/lab_pin.sym} 820 840 0 1 {name=l312 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1020 690 0 1 {name=l89 sig_type=std_logic lab=tg}
T {Trim bank} 1300 500 0 0 0.4 0.4 {}
C {lv_pmos.sym} 1400 600 0 0 {name=MTB0P w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 1400 780 0 0 {name=MTB0N w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 810 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l93 sig_type=std_logic lab=vss}
N 1380 600 1340 600 {lab=trim0}
N 1340 600 1340 690 {lab=trim0}
N 1340 690 1340 780 {lab=trim0}
N 1340 780 1380 780 {lab=trim0}
C {devices/lab_pin.sym} 1340 690 0 0 {name=l94 sig_type=std_logic lab=trim0}
N 1420 630 1420 690 {lab=t0b}
N 1420 690 1420 750 {lab=t0b}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l95 sig_type=std_logic lab=t0b}
C {lv_pmos.sym} 1400 960 0 0 {name=MUA0[0:0] w=0.25u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l96 sig_type=std_logic lab=t0a}
C {devices/lab_pin.sym} 1380 960 0 0 {name=l97 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1420 990 0 1 {name=l98 sig_type=std_logic lab=t0a}
C {devices/lab_pin.sym} 1420 960 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 1400 1140 0 0 {name=MUB0[0:0] w=0.25u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1110 0 1 {name=l100 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 1380 1140 0 0 {name=l101 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l102 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 1420 1140 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 1420 690 1490 690 {lab=t0b}
N 1530 600 1490 600 {lab=t0b}
N 1490 600 1490 690 {lab=t0b}
N 1490 690 1490 780 {lab=t0b}
N 1490 780 1530 780 {lab=t0b}
C {lv_pmos.sym} 1550 600 0 0 {name=MTA0P w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 570 0 1 {name=l400 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1570 600 0 1 {name=l401 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 1550 780 0 0 {name=MTA0N w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 810 0 1 {name=l402 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1570 780 0 1 {name=l403 sig_type=std_logic lab=vss}
N 1570 630 1570 690 {lab=t0a}
N 1570 690 1570 750 {lab=t0a}
C {devices/lab_pin.sym} 1570 690 0 1 {name=l404 sig_type=std_logic lab=t0a}
C {lv_pmos.sym} 1700 600 0 0 {name=MTB1P w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 1700 780 0 0 {name=MTB1N w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l107 sig_type=std_logic lab=vss}
N 1680 600 1640 600 {lab=trim1}
N 1640 600 1640 690 {lab=trim1}
N 1640 690 1640 780 {lab=trim1}
N 1640 780 1680 780 {lab=trim1}
C {devices/lab_pin.sym} 1640 690 0 0 {name=l108 sig_type=std_logic lab=trim1}
N 1720 630 1720 690 {lab=t1b}
N 1720 690 1720 750 {lab=t1b}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l109 sig_type=std_logic lab=t1b}
C {lv_pmos.sym} 1700 960 0 0 {name=MUA1[1:0] w=0.25u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l110 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 1680 960 0 0 {name=l111 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1720 990 0 1 {name=l112 sig_type=std_logic lab=t1a}
C {devices/lab_pin.sym} 1720 960 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 1700 1140 0 0 {name=MUB1[1:0] w=0.25u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1110 0 1 {name=l114 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1680 1140 0 0 {name=l115 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l116 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 1720 1140 0 1 {name=l117 sig_type=std_logic lab=vdd}
N 1720 690 1790 690 {lab=t1b}
N 1830 600 1790 600 {lab=t1b}
N 1790 600 1790 690 {lab=t1b}
N 1790 690 1790 780 {lab=t1b}
N 1790 780 1830 780 {lab=t1b}
C {lv_pmos.sym} 1850 600 0 0 {name=MTA1P w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1870 570 0 1 {name=l405 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1870 600 0 1 {name=l406 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 1850 780 0 0 {name=MTA1N w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1870 810 0 1 {name=l407 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1870 780 0 1 {name=l408 sig_type=std_logic lab=vss}
N 1870 630 1870 690 {lab=t1a}
N 1870 690 1870 750 {lab=t1a}
C {devices/lab_pin.sym} 1870 690 0 1 {name=l409 sig_type=std_logic lab=t1a}
C {lv_pmos.sym} 2000 600 0 0 {name=MTB2P w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2000 780 0 0 {name=MTB2N w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 810 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l121 sig_type=std_logic lab=vss}
N 1980 600 1940 600 {lab=trim2}
N 1940 600 1940 690 {lab=trim2}
N 1940 690 1940 780 {lab=trim2}
N 1940 780 1980 780 {lab=trim2}
C {devices/lab_pin.sym} 1940 690 0 0 {name=l122 sig_type=std_logic lab=trim2}
N 2020 630 2020 690 {lab=t2b}
N 2020 690 2020 750 {lab=t2b}
C {devices/lab_pin.sym} 2020 690 0 1 {name=l123 sig_type=std_logic lab=t2b}
C {lv_pmos.sym} 2000 960 0 0 {name=MUA2[3:0] w=0.25u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l124 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l125 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 2020 990 0 1 {name=l126 sig_type=std_logic lab=t2a}
C {devices/lab_pin.sym} 2020 960 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 2000 1140 0 0 {name=MUB2[3:0] w=0.25u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1110 0 1 {name=l128 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 1980 1140 0 0 {name=l129 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l130 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 2020 1140 0 1 {name=l131 sig_type=std_logic lab=vdd}
N 2020 690 2090 690 {lab=t2b}
N 2130 600 2090 600 {lab=t2b}
N 2090 600 2090 690 {lab=t2b}
N 2090 690 2090 780 {lab=t2b}
N 2090 780 2130 780 {lab=t2b}
C {lv_pmos.sym} 2150 600 0 0 {name=MTA2P w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 570 0 1 {name=l410 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2170 600 0 1 {name=l411 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2150 780 0 0 {name=MTA2N w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 810 0 1 {name=l412 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2170 780 0 1 {name=l413 sig_type=std_logic lab=vss}
N 2170 630 2170 690 {lab=t2a}
N 2170 690 2170 750 {lab=t2a}
C {devices/lab_pin.sym} 2170 690 0 1 {name=l414 sig_type=std_logic lab=t2a}
C {lv_pmos.sym} 2300 600 0 0 {name=MTB3P w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2300 780 0 0 {name=MTB3N w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 810 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 780 0 1 {name=l135 sig_type=std_logic lab=vss}
N 2280 600 2240 600 {lab=trim3}
N 2240 600 2240 690 {lab=trim3}
N 2240 690 2240 780 {lab=trim3}
N 2240 780 2280 780 {lab=trim3}
C {devices/lab_pin.sym} 2240 690 0 0 {name=l136 sig_type=std_logic lab=trim3}
N 2320 630 2320 690 {lab=t3b}
N 2320 690 2320 750 {lab=t3b}
C {devices/lab_pin.sym} 2320 690 0 1 {name=l137 sig_type=std_logic lab=t3b}
C {lv_pmos.sym} 2300 960 0 0 {name=MUA3[7:0] w=0.25u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 930 0 1 {name=l138 sig_type=std_logic lab=t3a}
C {devices/lab_pin.sym} 2280 960 0 0 {name=l139 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 2320 990 0 1 {name=l140 sig_type=std_logic lab=t3a}
C {devices/lab_pin.sym} 2320 960 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 2300 1140 0 0 {name=MUB3[7:0] w=0.25u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 1110 0 1 {name=l142 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 2280 1140 0 0 {name=l143 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l144 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 2320 1140 0 1 {name=l145 sig_type=std_logic lab=vdd}
N 2320 690 2390 690 {lab=t3b}
N 2430 600 2390 600 {lab=t3b}
N 2390 600 2390 690 {lab=t3b}
N 2390 690 2390 780 {lab=t3b}
N 2390 780 2430 780 {lab=t3b}
C {lv_pmos.sym} 2450 600 0 0 {name=MTA3P w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 570 0 1 {name=l415 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2470 600 0 1 {name=l416 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2450 780 0 0 {name=MTA3N w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 810 0 1 {name=l417 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2470 780 0 1 {name=l418 sig_type=std_logic lab=vss}
N 2470 630 2470 690 {lab=t3a}
N 2470 690 2470 750 {lab=t3a}
C {devices/lab_pin.sym} 2470 690 0 1 {name=l419 sig_type=std_logic lab=t3a}
C {lv_pmos.sym} 2600 600 0 0 {name=MTB4P w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2600 780 0 0 {name=MTB4N w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 810 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 780 0 1 {name=l149 sig_type=std_logic lab=vss}
N 2580 600 2540 600 {lab=trim4}
N 2540 600 2540 690 {lab=trim4}
N 2540 690 2540 780 {lab=trim4}
N 2540 780 2580 780 {lab=trim4}
C {devices/lab_pin.sym} 2540 690 0 0 {name=l150 sig_type=std_logic lab=trim4}
N 2620 630 2620 690 {lab=t4b}
N 2620 690 2620 750 {lab=t4b}
C {devices/lab_pin.sym} 2620 690 0 1 {name=l151 sig_type=std_logic lab=t4b}
C {lv_pmos.sym} 2600 960 0 0 {name=MUA4[15:0] w=0.25u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 930 0 1 {name=l152 sig_type=std_logic lab=t4a}
C {devices/lab_pin.sym} 2580 960 0 0 {name=l153 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 2620 990 0 1 {name=l154 sig_type=std_logic lab=t4a}
C {devices/lab_pin.sym} 2620 960 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 2600 1140 0 0 {name=MUB4[15:0] w=0.25u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 1110 0 1 {name=l156 sig_type=std_logic lab=t4b}
C {devices/lab_pin.sym} 2580 1140 0 0 {name=l157 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 2620 1170 0 1 {name=l158 sig_type=std_logic lab=t4b}
C {devices/lab_pin.sym} 2620 1140 0 1 {name=l159 sig_type=std_logic lab=vdd}
N 2620 690 2690 690 {lab=t4b}
N 2730 600 2690 600 {lab=t4b}
N 2690 600 2690 690 {lab=t4b}
N 2690 690 2690 780 {lab=t4b}
N 2690 780 2730 780 {lab=t4b}
C {lv_pmos.sym} 2750 600 0 0 {name=MTA4P w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 570 0 1 {name=l420 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2770 600 0 1 {name=l421 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2750 780 0 0 {name=MTA4N w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2770 810 0 1 {name=l422 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2770 780 0 1 {name=l423 sig_type=std_logic lab=vss}
N 2770 630 2770 690 {lab=t4a}
N 2770 690 2770 750 {lab=t4a}
C {devices/lab_pin.sym} 2770 690 0 1 {name=l424 sig_type=std_logic lab=t4a}
T {Each bit is buffered twice from the comparator's own
supply, t0b for the fp units and t0a for the fn units,
so a pin at another level or with noise on it moves
neither half. Twice the minimum size, because fp and
fn pull on the unit channels as they rise, and minimum
drivers let that lower the trim step by a tenth.} 1300 340 0 0 0.2 0.2 {}
T {0.25u x 0.36u gate capacitors, one instance a unit,
so each draws its own mismatch. Sized for the drawn
fp and fn, about 29 fF of wiring each: the step is
0.7 mV at slow and 1.05 mV at fast, extracted} 2900 940 0 0 0.2 0.2 {}
