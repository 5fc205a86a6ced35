v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 280 -400 320 -400 {lab=A}
N 360 -460 360 -430 {lab=VDD}
N 360 -370 360 -340 {lab=n1}
N 360 -400 440 -400 {lab=VDD}
N 280 -100 320 -100 {lab=A}
N 360 -160 360 -130 {lab=n1}
N 360 -70 360 -40 {lab=VSS}
N 360 -100 440 -100 {lab=VSS}
N 600 -400 640 -400 {lab=n1}
N 680 -460 680 -430 {lab=VDD}
N 680 -370 680 -340 {lab=X}
N 680 -400 760 -400 {lab=VDD}
N 600 -100 640 -100 {lab=n1}
N 680 -160 680 -130 {lab=X}
N 680 -70 680 -40 {lab=VSS}
N 680 -100 760 -100 {lab=VSS}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {devices/opin.sym} -100 -400 0 0 {name=p2 lab=X}
C {devices/iopin.sym} -100 -360 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -100 -320 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -400 0 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 360 -460 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -340 0 1 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 440 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 360 -160 0 1 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 360 -40 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -400 0 0 {name=MP2 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l9 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 680 -460 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -340 0 1 {name=l11 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 760 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -100 0 0 {name=MN2 l=0.13u w=1.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l13 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 680 -160 0 1 {name=l14 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 680 -40 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
