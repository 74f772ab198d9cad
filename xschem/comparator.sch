v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -1160 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -1120 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -1080 0 0 {name=p4 lab=trim4}
C {devices/ipin.sym} -400 -1040 0 0 {name=p5 lab=trim3}
C {devices/ipin.sym} -400 -1000 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -400 -960 0 0 {name=p7 lab=trim1}
C {devices/ipin.sym} -400 -920 0 0 {name=p8 lab=trim0}
C {devices/opin.sym} -400 -880 0 0 {name=p9 lab=outp}
C {devices/opin.sym} -400 -840 0 0 {name=p10 lab=outn}
C {devices/iopin.sym} -400 -800 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -760 0 0 {name=p12 lab=vss}
C {lv_pmos.sym} 0 -1200 0 0 {name=MTAIL w=0.15u l=0.9u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -1200 0 0 {name=l14 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} 20 -1170 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -1200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {Long narrow tail: limits the first-stage current so the pair stays in weak inversion and the trim step holds over common mode} 60 -1240 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 -1000 0 0 {name=M1 w=18u l=0.2u ng=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -1000 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l19 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 20 -1000 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 300 -1000 0 0 {name=M2 w=18u l=0.2u ng=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l23 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {Input pair: wide for weak inversion (I/gm near nkT/q), W*L 3.6 um2 for 1.6 mV offset sigma, gate about 23 fF. Bulk on vdd: with the bulk on the tail the drain junction bias, and so the step, moved with common mode} 0 -940 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 -800 0 0 {name=MR1 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l25 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l26 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 300 -800 0 0 {name=MR2 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l29 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l30 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Reset of the first-stage nodes to vss while clk is low; minimum size to keep the node capacitance down} 0 -740 0 0 0.2 0.2 {}
C {lv_nmos.sym} 700 -1000 0 0 {name=MIA w=3u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -1030 0 1 {name=l33 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l34 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 720 -970 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -1000 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1000 -1000 0 0 {name=MIB w=3u l=0.3u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1030 0 1 {name=l37 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l38 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1020 -970 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -1000 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Second-stage inputs: wide so they conduct from about 0.3 V on the first-stage nodes, before the pair runs out of headroom at 0 V common mode} 700 -940 0 0 0.2 0.2 {}
C {lv_nmos.sym} 700 -1200 0 0 {name=MNA w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -1230 0 1 {name=l41 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 680 -1200 0 0 {name=l42 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 720 -1170 0 1 {name=l43 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 720 -1200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1000 -1200 0 0 {name=MNB w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1230 0 1 {name=l45 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 980 -1200 0 0 {name=l46 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1020 -1170 0 1 {name=l47 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1020 -1200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 700 -1400 0 0 {name=MPA w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -1430 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -1400 0 0 {name=l50 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 720 -1370 0 1 {name=l51 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 720 -1400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 1000 -1400 0 0 {name=MPB w=0.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1430 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -1400 0 0 {name=l54 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1020 -1370 0 1 {name=l55 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1020 -1400 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 1300 -1400 0 0 {name=MRS w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1430 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -1400 0 0 {name=l58 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1320 -1370 0 1 {name=l59 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1320 -1400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 1600 -1400 0 0 {name=MRR w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1430 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -1400 0 0 {name=l62 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1620 -1370 0 1 {name=l63 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1620 -1400 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {Latch in series with the inputs, so no static current once it has decided; sb and rb are precharged to vdd while clk is low} 700 -1480 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1300 -1000 0 0 {name=MIS1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1030 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l66 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1320 -970 0 1 {name=l67 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1320 -1000 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 1300 -800 0 0 {name=MIS0 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -830 0 1 {name=l69 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l70 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1320 -770 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -800 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 1600 -1000 0 0 {name=MIR1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1030 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -1000 0 0 {name=l74 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1620 -970 0 1 {name=l75 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1620 -1000 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 1600 -800 0 0 {name=MIR0 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l77 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l78 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l80 sig_type=std_logic lab=vss}
T {Inverters keep the SR latch state off sb and rb; a NAND latch there gave a state-dependent load and millivolts of hysteresis} 1300 -740 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2000 -1400 0 0 {name=MS1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1430 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -1400 0 0 {name=l82 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 2020 -1370 0 1 {name=l83 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2020 -1400 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 2000 -1200 0 0 {name=MS2 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1230 0 1 {name=l85 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1980 -1200 0 0 {name=l86 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2020 -1170 0 1 {name=l87 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 -1200 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2000 -1000 0 0 {name=MS3 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -1030 0 1 {name=l89 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1980 -1000 0 0 {name=l90 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 2020 -970 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -1000 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 2300 -1000 0 0 {name=MS4 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -1030 0 1 {name=l93 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2280 -1000 0 0 {name=l94 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2320 -970 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -1000 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 2600 -1400 0 0 {name=MS5 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -1430 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 -1400 0 0 {name=l98 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2620 -1370 0 1 {name=l99 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2620 -1400 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 2600 -1200 0 0 {name=MS6 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -1230 0 1 {name=l101 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2580 -1200 0 0 {name=l102 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2620 -1170 0 1 {name=l103 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2620 -1200 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2600 -1000 0 0 {name=MS7 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -1030 0 1 {name=l105 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2580 -1000 0 0 {name=l106 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2620 -970 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 -1000 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 2900 -1000 0 0 {name=MS8 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -1030 0 1 {name=l109 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2880 -1000 0 0 {name=l110 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2920 -970 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -1000 0 1 {name=l112 sig_type=std_logic lab=vss}
T {NOR SR latch holds the decision through reset; drives one kit buffer input each} 2000 -940 0 0 0.2 0.2 {}
C {lv_pmos.sym} 2000 -700 0 0 {name=MCI1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l114 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l115 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2020 -700 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2000 -550 0 0 {name=MCI0 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -580 0 1 {name=l117 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1980 -550 0 0 {name=l118 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2020 -520 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -550 0 1 {name=l120 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 2300 -700 0 0 {name=MD1 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -730 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -700 0 0 {name=l122 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2320 -670 0 1 {name=l123 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2320 -700 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 2300 -550 0 0 {name=MD2 w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -580 0 1 {name=l125 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2280 -550 0 0 {name=l126 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 2320 -520 0 1 {name=l127 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2320 -550 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2600 -550 0 0 {name=MD3 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -580 0 1 {name=l129 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2580 -550 0 0 {name=l130 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2620 -520 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 -550 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 2900 -550 0 0 {name=MD4 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 -580 0 1 {name=l133 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2880 -550 0 0 {name=l134 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 2920 -520 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -550 0 1 {name=l136 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 2300 -400 0 0 {name=MG1 w=0.15u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l138 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l139 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 2600 -400 0 0 {name=MG2 w=0.15u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l142 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l143 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2300 -250 0 0 {name=MG3 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l145 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} 2280 -250 0 0 {name=l146 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2320 -220 0 1 {name=l147 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 2600 -250 0 0 {name=MG4 w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -280 0 1 {name=l149 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2580 -250 0 0 {name=l150 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 2620 -220 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 -250 0 1 {name=l152 sig_type=std_logic lab=vss}
T {The tail turns off once s or r rises, so the first-stage nodes stop near 0.5 V instead of charging to vdd (energy per decision about a third)} 2000 -180 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 -500 0 0 {name=MT0P w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l154 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l155 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 0 -350 0 0 {name=MT0N w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l157 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l158 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l160 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 0 -150 0 0 {name=MUA0[0:0] w=0.15u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l161 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l162 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l163 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 0 50 0 0 {name=MUB0[0:0] w=0.15u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l165 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} -20 50 0 0 {name=l166 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 20 80 0 1 {name=l167 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 20 50 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 300 -500 0 0 {name=MT1P w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l170 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l171 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 300 -350 0 0 {name=MT1N w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l173 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l174 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l176 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 300 -150 0 0 {name=MUA1[1:0] w=0.15u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l177 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l178 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l179 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 300 50 0 0 {name=MUB1[1:0] w=0.15u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 20 0 1 {name=l181 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 280 50 0 0 {name=l182 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 320 80 0 1 {name=l183 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 320 50 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 600 -500 0 0 {name=MT2P w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l186 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l187 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 600 -350 0 0 {name=MT2N w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l189 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l190 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l192 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 600 -150 0 0 {name=MUA2[3:0] w=0.15u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l193 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l194 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l195 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 600 50 0 0 {name=MUB2[3:0] w=0.15u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 1 {name=l197 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 580 50 0 0 {name=l198 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 620 80 0 1 {name=l199 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 620 50 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 900 -500 0 0 {name=MT3P w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l202 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l203 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 900 -350 0 0 {name=MT3N w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l205 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l206 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l208 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 900 -150 0 0 {name=MUA3[7:0] w=0.15u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l209 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l210 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l211 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 900 50 0 0 {name=MUB3[7:0] w=0.15u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 20 0 1 {name=l213 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 880 50 0 0 {name=l214 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 920 80 0 1 {name=l215 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 920 50 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 1200 -500 0 0 {name=MT4P w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l218 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l219 sig_type=std_logic lab=t4b}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 1200 -350 0 0 {name=MT4N w=0.15u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l221 sig_type=std_logic lab=t4b}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l222 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l224 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 1200 -150 0 0 {name=MUA4[15:0] w=0.15u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l225 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l226 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l227 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {lv_pmos.sym} 1200 50 0 0 {name=MUB4[15:0] w=0.15u l=0.36u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l229 sig_type=std_logic lab=t4b}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l230 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l231 sig_type=std_logic lab=t4b}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {Trim units: PMOS gate capacitors on fn and fp. Source and drain at vdd invert the channel (unit on), at 0 V they leave only overlap (unit off).} 0 120 0 0 0.2 0.2 {}
T {Bit k sets 2^k units on fn, its complement 2^k units on fp, so the total stays 31 units. 0.15u x 0.36u gives a step of about 0.75 mV at slow and 1.05 mV at fast.} 0 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l233 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 0 430 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 0 {name=l235 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 120 430 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 370 0 0 {name=l237 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 430 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 400 0 0 {name=CW3 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 360 370 0 0 {name=l239 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 360 430 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 400 0 0 {name=CW4 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 0 {name=l241 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 480 430 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l243 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 600 430 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 400 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l245 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 720 430 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 400 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 0 {name=l247 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 840 430 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 400 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 0 {name=l249 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 960 430 0 0 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 400 0 0 {name=CW9 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1080 370 0 0 {name=l251 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1080 430 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CW10 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l253 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 400 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l255 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 400 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l257 sig_type=std_logic lab=tg}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l258 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 400 0 0 {name=CW13 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1560 370 0 0 {name=l259 sig_type=std_logic lab=rdy}
C {devices/lab_pin.sym} 1560 430 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 400 0 0 {name=CW14 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1680 370 0 0 {name=l261 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1680 430 0 0 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 400 0 0 {name=CW15 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l263 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 400 0 0 {name=CW16 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l265 sig_type=std_logic lab=t0b}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2040 400 0 0 {name=CW17 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2040 370 0 0 {name=l267 sig_type=std_logic lab=t1b}
C {devices/lab_pin.sym} 2040 430 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2160 400 0 0 {name=CW18 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2160 370 0 0 {name=l269 sig_type=std_logic lab=t2b}
C {devices/lab_pin.sym} 2160 430 0 0 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 400 0 0 {name=CW19 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2280 370 0 0 {name=l271 sig_type=std_logic lab=t3b}
C {devices/lab_pin.sym} 2280 430 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 400 0 0 {name=CW20 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l273 sig_type=std_logic lab=t4b}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l274 sig_type=std_logic lab=vss}
T {Estimated wire loads} 0 480 0 0 0.2 0.2 {}
T {Generated by xschem/make_comparator.py, edit that script} -400 -1300 0 0 0.2 0.2 {}
