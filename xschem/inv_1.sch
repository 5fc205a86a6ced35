v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 180 -100 180 0 {lab=A}
N 180 0 180 100 {lab=A}
N 100 0 180 0 {lab=A}
N 220 -70 220 0 {lab=Y}
N 220 0 220 70 {lab=Y}
N 220 0 320 0 {lab=Y}
N 220 -180 220 -130 {lab=VDD}
N 220 -100 300 -100 {lab=VDD}
N 220 130 220 180 {lab=VSS}
N 220 100 300 100 {lab=VSS}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {devices/opin.sym} -100 -100 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -100 -40 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -100 0 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 0 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 0 0 1 {name=l2 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 180 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 100 0 1 {name=l6 sig_type=std_logic lab=VSS}
