v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampling switch} 0 -560 0 0 0.6 0.6 {}
T {Ports} 0 -480 0 0 0.4 0.4 {}
T {Boot capacitor} 200 -360 0 0 0.4 0.4 {}
T {CB, 300 fF, against about 25 fF on the gate, 600 fF put MN2 over VDD + 5% as the switch opens} 440 -10 0 0 0.2 0.2 {}
T {Gate drive} 560 -360 0 0 0.4 0.4 {}
T {weak, MN1 overpowers it} 620 -110 0 0 0.2 0.2 {}
T {3.6u so the gate follows boot_p down, 0.15u long for its leakage into vlow, 0.2u put MN2 over VDD + 5% at slow} 980 -150 0 0 0.2 0.2 {}
T {3u, holds boot_n as the gate charges} 420 250 0 0 0.2 0.2 {}
T {MIP2 1.5u, 0.75u kept the gate up against MR as gate_mid fell} 440 360 0 0 0.2 0.2 {}
T {Gate discharge} 1140 -480 0 0 0.4 0.4 {}
T {narrow, gate_mid falls no faster than the gate} 1220 -320 0 0 0.2 0.2 {}
T {Sampling switch} 1260 40 0 0 0.4 0.4 {}
T {Boot input} 920 330 0 0 0.4 0.4 {}
T {on sample_e and sample_d, so boot_n leaves vin before MB pulls it} 900 360 0 0 0.2 0.2 {}
T {minimum length leaks least when off} 1320 210 0 0 0.2 0.2 {}
T {Sample inverters} 0 340 0 0 0.4 0.4 {}
T {9.8 fF on purpose, MB holds boot_n while the gate charges} 470 540 0 0 0.2 0.2 {}
T {0.3u MEP, wider kicks sample_e past VDD + 5%} 700 560 0 0 0.2 0.2 {}
T {Wire loads} 0 620 0 0 0.4 0.4 {}
T {Hold drive} 1800 -560 0 0 0.4 0.4 {}
T {Delay} 1800 -480 0 0 0.3 0.3 {}
T {long MLP into 150 fF, late_b rises 10 to 40 ns after sample falls} 1640 -200 0 0 0.2 0.2 {}
T {Tie} 2040 -480 0 0 0.3 0.3 {}
T {low threshold, so the tie lets go before the kick} 2040 -440 0 0 0.2 0.2 {}
T {0.3u long, its leakage ends in vlow} 2420 -420 0 0 0.2 0.2 {}
T {short, a long MHN coupled the tie below vlow as tracking starts} 2420 -250 0 0 0.2 0.2 {}
T {3u sinks the gate and boot charge as the switch opens, 2u let the gate hang at 0.2 V at slow} 2560 -230 0 0 0.2 0.2 {}
T {Kick} 2040 -160 0 0 0.3 0.3 {}
T {high threshold and slow, the kick follows the tie} 2100 30 0 0 0.2 0.2 {}
T {Hold capacitors} 2600 -200 0 0 0.3 0.3 {}
T {76 fF over 3.2 pF, a kick of 0.025 VDD, more put MT over VDD + 5% as tracking starts} 2640 -20 0 0 0.2 0.2 {}
T {3.2 pF holds vlow within 10 mV against 11 nA of MT, MM and MTIE at fast} 2760 -80 0 0 0.2 0.2 {}
T {Latch guard} 1640 -160 0 0 0.3 0.3 {}
T {pulls boot_g up late in hold, so the boot loop cannot latch with the gate up} 1640 -120 0 0 0.2 0.2 {}
T {from a few ns into hold, so MT lets go of the gate when MK alone cannot} 1640 140 0 0 0.2 0.2 {}
N 400 -180 400 -120 {lab=boot_p}
N 400 -120 400 -30 {lab=boot_p}
N 400 -120 600 -120 {lab=boot_p}
N 600 -120 960 -120 {lab=boot_p}
N 400 30 400 120 {lab=boot_n}
N 400 120 400 180 {lab=boot_n}
N 400 120 600 120 {lab=boot_n}
N 600 120 780 120 {lab=boot_n}
N 780 120 1000 120 {lab=boot_n}
N 1000 120 1100 120 {lab=boot_n}
N 1000 120 1000 150 {lab=boot_n}
N 1100 120 1100 150 {lab=boot_n}
N 600 -60 600 0 {lab=boot_g}
N 600 0 600 60 {lab=boot_g}
N 600 0 780 0 {lab=boot_g}
N 780 0 780 60 {lab=boot_g}
N 780 0 900 0 {lab=boot_g}
N 900 0 900 -90 {lab=boot_g}
N 900 -90 920 -90 {lab=boot_g}
N 960 -60 960 20 {lab=gate}
N 960 20 1200 20 {lab=gate}
N 1200 20 1200 200 {lab=gate}
N 1200 200 1260 200 {lab=gate}
N 1200 -120 1200 20 {lab=gate}
N 1200 -260 1200 -220 {lab=gate_mid}
N 1200 -220 1200 -180 {lab=gate_mid}
N 1200 -220 1380 -220 {lab=gate_mid}
N 900 280 1000 280 {lab=vin}
N 1000 280 1100 280 {lab=vin}
N 1000 210 1000 280 {lab=vin}
N 1100 210 1100 280 {lab=vin}
N 1100 280 1300 280 {lab=vin}
N 1300 280 1300 230 {lab=vin}
N 1300 280 1500 280 {lab=vin}
N 1500 280 1500 230 {lab=vin}
N 1300 170 1300 100 {lab=top}
N 1300 100 1500 100 {lab=top}
N 1500 100 1500 170 {lab=top}
N 1500 100 1660 100 {lab=top}
N 60 430 80 430 {lab=sample}
N 80 380 80 430 {lab=sample}
N 80 430 80 480 {lab=sample}
N 80 380 120 380 {lab=sample}
N 80 480 120 480 {lab=sample}
N 160 410 160 430 {lab=sample_b}
N 160 430 160 450 {lab=sample_b}
N 160 430 220 430 {lab=sample_b}
N 280 430 300 430 {lab=sample}
N 300 380 300 430 {lab=sample}
N 300 430 300 480 {lab=sample}
N 300 380 340 380 {lab=sample}
N 300 480 340 480 {lab=sample}
N 380 410 380 430 {lab=sample_d}
N 380 430 380 450 {lab=sample_d}
N 380 430 560 430 {lab=sample_d}
N 560 430 600 430 {lab=sample_d}
N 600 430 700 430 {lab=sample_d}
N 700 380 700 430 {lab=sample_d}
N 700 430 700 480 {lab=sample_d}
N 700 380 740 380 {lab=sample_d}
N 700 480 740 480 {lab=sample_d}
N 780 410 780 430 {lab=sample_e}
N 780 430 780 450 {lab=sample_e}
N 780 430 840 430 {lab=sample_e}
N 1840 -380 1860 -380 {lab=sample}
N 1840 -380 1840 -330 {lab=sample}
N 1840 -330 1840 -280 {lab=sample}
N 1840 -280 1860 -280 {lab=sample}
N 1820 -330 1840 -330 {lab=sample}
N 1900 -350 1900 -330 {lab=late_b}
N 1900 -330 1900 -310 {lab=late_b}
N 1900 -330 1960 -330 {lab=late_b}
N 1960 -330 2020 -330 {lab=late_b}
N 2020 -380 2040 -380 {lab=late_b}
N 2020 -380 2020 -330 {lab=late_b}
N 2020 -330 2020 -280 {lab=late_b}
N 2020 -280 2040 -280 {lab=late_b}
N 2020 -280 2020 -100 {lab=late_b}
N 2020 -100 2040 -100 {lab=late_b}
N 2020 -100 2020 0 {lab=late_b}
N 2020 0 2040 0 {lab=late_b}
N 2080 -350 2080 -330 {lab=release_b}
N 2080 -330 2080 -310 {lab=release_b}
N 2080 -330 2180 -330 {lab=release_b}
N 2180 -380 2200 -380 {lab=release_b}
N 2180 -380 2180 -330 {lab=release_b}
N 2180 -330 2180 -280 {lab=release_b}
N 2180 -280 2200 -280 {lab=release_b}
N 2240 -350 2240 -330 {lab=release}
N 2240 -330 2240 -310 {lab=release}
N 2240 -330 2340 -330 {lab=release}
N 2340 -380 2360 -380 {lab=release}
N 2340 -380 2340 -330 {lab=release}
N 2340 -330 2340 -280 {lab=release}
N 2340 -280 2360 -280 {lab=release}
N 2400 -350 2400 -330 {lab=tie}
N 2400 -330 2400 -310 {lab=tie}
N 2400 -330 2480 -330 {lab=tie}
N 2480 -330 2480 -180 {lab=tie}
N 2480 -180 2500 -180 {lab=tie}
N 2080 -70 2080 -50 {lab=kick}
N 2080 -50 2080 -30 {lab=kick}
N 2080 -50 2340 -50 {lab=kick}
N 2340 -50 2620 -50 {lab=kick}
N 2540 -150 2540 -130 {lab=vlow}
N 2540 -130 2620 -130 {lab=vlow}
N 2620 -130 2620 -110 {lab=vlow}
N 2620 -130 2740 -130 {lab=vlow}
N 2740 -130 2840 -130 {lab=vlow}
C {devices/ipin.sym} 900 280 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} 1660 100 0 0 {name=p2 lab=top}
C {devices/ipin.sym} 20 -420 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} 20 -390 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 20 -360 0 0 {name=p5 lab=vss}
C {lv_nmos.sym} 1280 200 0 0 {name=MS w=3u l=0.13u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 1480 200 2 1 {name=MP w=3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l7 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1500 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 1080 180 2 1 {name=MI w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 180 0 0 {name=l9 sig_type=std_logic lab=sample_e}
C {lv_pmos.sym} 980 180 2 1 {name=MJ w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 180 0 0 {name=l64 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CB model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lv_pmos.sym} 380 -210 0 0 {name=MC w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -240 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -210 0 0 {name=l12 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 400 -210 0 1 {name=l13 sig_type=std_logic lab=boot_p}
C {lv_nmos.sym} 380 210 0 0 {name=MB w=3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 210 0 0 {name=l14 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 400 240 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 210 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l17 sig_type=std_logic lab=boot_p}
C {devices/lab_pin.sym} 400 120 0 0 {name=l18 sig_type=std_logic lab=boot_n}
C {lv_pmos.sym} 940 -90 0 0 {name=MT w=3.6u l=0.15u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -90 0 1 {name=l19 sig_type=std_logic lab=boot_p}
C {lv_pmos.sym} 580 -90 0 0 {name=MK w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -90 0 0 {name=l20 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 600 -90 0 1 {name=l21 sig_type=std_logic lab=boot_p}
C {lv_nmos.sym} 580 90 0 0 {name=MN1 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 90 0 0 {name=l22 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 600 90 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 760 90 0 0 {name=MN2 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 90 0 0 {name=l24 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 780 90 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 0 0 0 {name=l26 sig_type=std_logic lab=boot_g}
C {devices/lab_pin.sym} 1200 20 0 1 {name=l27 sig_type=std_logic lab=gate}
C {lv_nmos.sym} 1180 -150 2 1 {name=MR w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -150 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -150 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lv_nmos.sym} 1180 -290 2 1 {name=MD w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -290 0 0 {name=l30 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1200 -320 0 1 {name=l31 sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} 1200 -290 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 1360 -250 0 0 {name=MM w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -280 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -250 0 0 {name=l34 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1380 -250 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -220 0 0 {name=l36 sig_type=std_logic lab=gate_mid}
C {lv_pmos.sym} 140 380 0 0 {name=MIP w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 350 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 380 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 140 480 0 0 {name=MIN w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 160 510 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 480 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 430 0 0 {name=l41 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 220 430 0 1 {name=l42 sig_type=std_logic lab=sample_b}
C {lv_pmos.sym} 360 380 0 0 {name=MIP2 w=1.5u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 350 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 380 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 360 480 0 0 {name=MIN2 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 510 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 480 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 430 0 0 {name=l47 sig_type=std_logic lab=sample}
C {sg13g2_pr/cap_cmim.sym} 560 460 0 0 {name=CS model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 490 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 430 0 1 {name=l49 sig_type=std_logic lab=sample_d}
C {lv_pmos.sym} 760 380 0 0 {name=MEP w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 350 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 380 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 760 480 0 0 {name=MEN w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 510 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 480 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 430 0 1 {name=l70 sig_type=std_logic lab=sample_e}
C {sg13g2_pr/cap_cpara.sym} 20 720 0 0 {name=CW_gate model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l50 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 750 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 720 0 0 {name=CW_boot_p model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 160 690 0 0 {name=l52 sig_type=std_logic lab=boot_p}
C {devices/lab_pin.sym} 160 750 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 720 0 0 {name=CW_boot_n model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 690 0 0 {name=l54 sig_type=std_logic lab=boot_n}
C {devices/lab_pin.sym} 300 750 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 720 0 0 {name=CW_boot_g model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 440 690 0 0 {name=l56 sig_type=std_logic lab=boot_g}
C {devices/lab_pin.sym} 440 750 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 720 0 0 {name=CW_gate_mid model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 580 690 0 0 {name=l58 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 580 750 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 720 0 0 {name=CW_sample_b model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 690 0 0 {name=l60 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 720 750 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 720 0 0 {name=CW_sample_d model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 860 690 0 0 {name=l62 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 860 750 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 720 0 0 {name=CW_sample_e model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l71 sig_type=std_logic lab=sample_e}
C {devices/lab_pin.sym} 1000 750 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 60 460 0 0 {name=CQ model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 490 0 0 {name=l73 sig_type=std_logic lab=vss}
T {9.8 fF on purpose, damps the kit buffer's bump on sample} 0 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l80 sig_type=std_logic lab=sample}
C {lv_pmos.sym} 1880 -380 0 0 {name=MLP w=0.3u l=1.5u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 -410 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 -380 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 1880 -280 0 0 {name=MLN w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 -250 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -280 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1960 -300 0 0 {name=CLATE model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -270 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 -330 3 0 {name=l106 sig_type=std_logic lab=late_b}
C {lv_pmos.sym} 2060 -380 0 0 {name=MAP w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 -410 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -380 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2060 -280 0 0 {name=MAN w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 -250 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 -280 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 -330 3 0 {name=l107 sig_type=std_logic lab=release_b}
C {lv_pmos.sym} 2220 -380 0 0 {name=MFP w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2240 -410 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 -380 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2220 -280 0 0 {name=MFN w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2240 -250 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 -280 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2340 -330 3 0 {name=l119 sig_type=std_logic lab=release}
C {lv_pmos.sym} 2380 -380 0 0 {name=MHP w=0.3u l=0.3u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -410 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 -380 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2380 -280 0 0 {name=MHN w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -250 0 1 {name=l122 sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} 2400 -280 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 -330 3 0 {name=l124 sig_type=std_logic lab=tie}
C {lv_nmos.sym} 2520 -180 0 0 {name=MTIE w=3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 -210 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 -180 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 2060 -100 0 0 {name=MQP w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 -130 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -100 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lv_nmos.sym} 2060 0 0 0 {name=MQN w=0.3u l=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 30 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2340 -50 1 0 {name=l108 sig_type=std_logic lab=kick}
C {sg13g2_pr/cap_cmim.sym} 2620 -80 0 0 {name=CKICK model=cap_cmim w=7.6e-6 l=7.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2740 -100 0 0 {name=CHOLD model=cap_cmim w=46e-6 l=46e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -70 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2840 -130 0 1 {name=l97 sig_type=std_logic lab=vlow}
C {lv_nmos.sym} 1700 -60 0 0 {name=MKH w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l111 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l112 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l114 sig_type=std_logic lab=boot_g}
C {lv_nmos.sym} 1700 80 0 0 {name=MKE w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l130 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1680 80 0 0 {name=l131 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1720 80 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 110 0 1 {name=l133 sig_type=std_logic lab=boot_g}
C {sg13g2_pr/cap_cpara.sym} 1140 720 0 0 {name=CW_vlow model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1140 690 0 0 {name=l140 sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} 1140 750 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 720 0 0 {name=CW_late_b model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l142 sig_type=std_logic lab=late_b}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1420 720 0 0 {name=CW_release_b model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1420 690 0 0 {name=l144 sig_type=std_logic lab=release_b}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 720 0 0 {name=CW_release model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1560 690 0 0 {name=l146 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1560 750 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 720 0 0 {name=CW_tie model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1700 690 0 0 {name=l148 sig_type=std_logic lab=tie}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1840 720 0 0 {name=CW_kick model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1840 690 0 0 {name=l150 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1840 750 0 0 {name=l151 sig_type=std_logic lab=vss}
