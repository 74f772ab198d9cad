v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate driver} -200 -260 0 0 0.4 0.4 {}
T {Ports} -200 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 200 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -180 -160 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -180 -140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -180 -120 0 0 {name=p5 lab=vss}
C {lv_pmos.sym} 0 -60 0 0 {name=MP w=2u l=0.13u ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lv_nmos.sym} 0 60 0 0 {name=MN w=1u l=0.13u ng=1 model=sg13_lv_nmos spiceprefix=X}
N -200 0 -20 0 {lab=in}
N -20 -60 -20 0 {lab=in}
N -20 0 -20 60 {lab=in}
N 20 -30 20 0 {lab=out}
N 20 0 20 30 {lab=out}
N 20 0 200 0 {lab=out}
N 20 -90 20 -120 {lab=vref}
N 20 90 20 120 {lab=vss}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l1 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Twice the NMOS width because its drive is only Vsg = vref.
Off while in is high, since vdd exceeds vref.} 60 -100 0 0 0.2 0.2 {}
