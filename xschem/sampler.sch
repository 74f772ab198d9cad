v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=top}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=vss}
C {lv_nmos.sym} 0 0 0 0 {name=MS w=3u l=0.13u ng=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {Minimum length because the halo implant makes the short NMOS leak least per micron when off (1.3 nA/um at ff, 85 C, Vds 1 V, against 10 nA/um at 0.5 to 1 um). With MP beside it, 3u gives at most 420 ohm at slow, and every micron less cuts the hold leak.} 60 -40 0 0 0.2 0.2 {}
C {lv_pmos.sym} 400 0 0 0 {name=MP w=3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 420 30 0 1 {name=l12 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 420 0 0 1 {name=l13 sig_type=std_logic lab=vdd}
T {Takes over near vin = 1 V, where the body effect weakens MS, and keeps the on-resistance within 30% over the input range. Off in hold because its gate is at vdd, above either terminal.} 460 -40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 800 0 0 0 {name=MI w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l14 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 30 0 1 {name=l16 sig_type=std_logic lab=boot_n}
C {devices/lab_pin.sym} 820 0 0 1 {name=l17 sig_type=std_logic lab=vss}
T {Puts the boot capacitor on vin while tracking.} 860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CB model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l18 sig_type=std_logic lab=boot_p}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l19 sig_type=std_logic lab=boot_n}
T {300 fF against about 25 fF on the gate, so the gate sits 0.86 to 0.9 vdd above vin and the overdrive change with the body effect stays small. Bottom plate on boot_n, which is driven.} 1260 -40 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1600 0 0 0 {name=MC w=1u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l21 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l22 sig_type=std_logic lab=boot_p}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l23 sig_type=std_logic lab=boot_p}
T {Charges boot_p to vdd in hold. Well on boot_p because boot_p rises to vin + vdd.} 1660 -40 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2000 0 0 0 {name=MB w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l24 sig_type=std_logic lab=boot_n}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l25 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l27 sig_type=std_logic lab=vss}
T {Holds boot_n at vss in hold.} 2060 -40 0 0 0.2 0.2 {}
C {lv_pmos.sym} 0 400 0 0 {name=MT w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l28 sig_type=std_logic lab=boot_p}
C {devices/lab_pin.sym} -20 400 0 0 {name=l29 sig_type=std_logic lab=boot_g}
C {devices/lab_pin.sym} 20 430 0 1 {name=l30 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 400 0 1 {name=l31 sig_type=std_logic lab=boot_p}
T {Connects boot_p to the gate while tracking. 2u turns the switch on in a few ns.} 60 360 0 0 0.2 0.2 {}
C {lv_pmos.sym} 400 400 0 0 {name=MK w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l32 sig_type=std_logic lab=boot_p}
C {devices/lab_pin.sym} 380 400 0 0 {name=l33 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 430 0 1 {name=l34 sig_type=std_logic lab=boot_g}
C {devices/lab_pin.sym} 420 400 0 1 {name=l35 sig_type=std_logic lab=boot_p}
T {Keeps MT off in hold. Weak, so MN1 overpowers it at the start of tracking.} 460 360 0 0 0.2 0.2 {}
C {lv_nmos.sym} 800 400 0 0 {name=MN1 w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l36 sig_type=std_logic lab=boot_g}
C {devices/lab_pin.sym} 780 400 0 0 {name=l37 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 820 430 0 1 {name=l38 sig_type=std_logic lab=boot_n}
C {devices/lab_pin.sym} 820 400 0 1 {name=l39 sig_type=std_logic lab=vss}
T {Starts tracking by pulling boot_g to boot_n, which MB still holds at vss.} 860 360 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1200 400 0 0 {name=MN2 w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l40 sig_type=std_logic lab=boot_g}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l41 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l42 sig_type=std_logic lab=boot_n}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l43 sig_type=std_logic lab=vss}
T {Holds boot_g at vin while tracking, so MT sees vdd between gate and source and never more.} 1260 360 0 0 0.2 0.2 {}
C {lv_nmos.sym} 0 800 0 0 {name=MR w=2u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l44 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -20 800 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 830 0 1 {name=l46 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 20 800 0 1 {name=l47 sig_type=std_logic lab=vss}
T {Protection device for MD. Its gate is at vdd, and while tracking MM holds gate_mid at vdd, so MR sees vin between drain and source and MD sees vdd.} 60 760 0 0 0.2 0.2 {}
C {lv_nmos.sym} 400 800 0 0 {name=MD w=0.5u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l48 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 380 800 0 0 {name=l49 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 420 830 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l51 sig_type=std_logic lab=vss}
T {Discharges the gate within a few ns when sample falls. Narrow, so gate_mid falls no faster than the gate and MR stays within vdd.} 460 760 0 0 0.2 0.2 {}
C {lv_pmos.sym} 800 800 0 0 {name=MM w=0.3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l53 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 820 830 0 1 {name=l54 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 820 800 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {Without it gate_mid floats at vdd - Vth and MR sees vin + Vth, 1.5 V at tt.} 860 760 0 0 0.2 0.2 {}
C {lv_pmos.sym} 1200 800 0 0 {name=MIP w=0.6u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l57 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l58 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {Fast inverter for MD, MM and MP.} 1260 760 0 0 0.2 0.2 {}
C {lv_nmos.sym} 1600 800 0 0 {name=MIN w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l60 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l61 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lv_pmos.sym} 2000 800 0 0 {name=MIP2 w=3u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l65 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l66 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {Separate inverter for MB. Wide, so MB still turns on at once in hold despite CS. At 0.6u boot_n stayed at vin too long, the gate with it, and MR saw 1.40 V at slow.} 2060 760 0 0 0.2 0.2 {}
C {lv_nmos.sym} 2400 800 0 0 {name=MIN2 w=0.3u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l68 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l69 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 800 0 0 {name=CS model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 770 0 0 {name=l72 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 2800 830 0 0 {name=l73 sig_type=std_logic lab=vss}
T {6.3 fF on purpose. It slows the fall of sample_d to about 1 ns, so MB holds boot_n near vss while MN1 and MT charge the gate, and it absorbs the kick through the inverter when sample falls. Without it boot_n dipped to -0.13 V and the devices on sample_d saw up to 1.41 V at fast.} 2860 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW_gate model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l74 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CW_boot_p model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l76 sig_type=std_logic lab=boot_p}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=CW_boot_n model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l78 sig_type=std_logic lab=boot_n}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CW_boot_g model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l80 sig_type=std_logic lab=boot_g}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=CW_gate_mid model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l82 sig_type=std_logic lab=gate_mid}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1200 0 0 {name=CW_sample_b model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l84 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW_sample_d model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l86 sig_type=std_logic lab=sample_d}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l87 sig_type=std_logic lab=vss}
T {Generated by xschem/make_schematics.py, edit the script instead.} -600 -560 0 0 0.2 0.2 {}
T {Bootstrapped NMOS switch with a PMOS beside it. In hold (sample low) CB charges to vdd and the gate sits at vss. While tracking, CB is put between vin and the gate.} -600 -520 0 0 0.2 0.2 {}
