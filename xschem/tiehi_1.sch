v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 280 -700 320 -700 {lab=n1}
N 360 -760 360 -730 {lab=VDD}
N 360 -670 360 -640 {lab=H}
N 360 -700 440 -700 {lab=VDD}
N 280 -400 320 -400 {lab=n1}
N 360 -460 360 -430 {lab=n1}
N 360 -370 360 -340 {lab=VSS}
N 360 -400 440 -400 {lab=VSS}
C {devices/opin.sym} -200 -700 0 0 {name=p1 lab=H}
C {devices/iopin.sym} -200 -660 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -200 -620 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -700 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 360 -760 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -640 0 1 {name=l3 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 440 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -400 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 360 -460 0 1 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 360 -340 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
