v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PULL-UPS} 280 -900 0 0 0.6 0.6 {}
T {SERIES DEVICES AND REFERENCES} 280 -1300 0 0 0.6 0.6 {}
T {SUM TREE} 280 -520 0 0 0.6 0.6 {}
T {PULL-UPS} 1800 -900 0 0 0.6 0.6 {}
T {CARRY TREE} 1800 -520 0 0 0.6 0.6 {}
N 340 -700 380 -700 {lab=S_N}
N 420 -760 420 -730 {lab=VDD}
N 420 -670 420 -640 {lab=x_S}
N 420 -700 500 -700 {lab=VDD}
N 660 -700 700 -700 {lab=S}
N 740 -760 740 -730 {lab=VDD}
N 740 -670 740 -640 {lab=x_S_N}
N 740 -700 820 -700 {lab=VDD}
N 340 -400 380 -400 {lab=A_N}
N 420 -460 420 -430 {lab=S_N}
N 420 -370 420 -340 {lab=sy1}
N 420 -400 500 -400 {lab=VSS}
N 660 -400 700 -400 {lab=A}
N 740 -460 740 -430 {lab=S_N}
N 740 -370 740 -340 {lab=sy2}
N 740 -400 820 -400 {lab=VSS}
N 980 -400 1020 -400 {lab=A}
N 1060 -460 1060 -430 {lab=S}
N 1060 -370 1060 -340 {lab=sy1}
N 1060 -400 1140 -400 {lab=VSS}
N 1300 -400 1340 -400 {lab=A_N}
N 1380 -460 1380 -430 {lab=S}
N 1380 -370 1380 -340 {lab=sy2}
N 1380 -400 1460 -400 {lab=VSS}
N 340 -200 380 -200 {lab=B_N}
N 420 -260 420 -230 {lab=sy1}
N 420 -170 420 -140 {lab=sx1}
N 420 -200 500 -200 {lab=VSS}
N 660 -200 700 -200 {lab=B}
N 740 -260 740 -230 {lab=sy2}
N 740 -170 740 -140 {lab=sx1}
N 740 -200 820 -200 {lab=VSS}
N 980 -200 1020 -200 {lab=B}
N 1060 -260 1060 -230 {lab=sy1}
N 1060 -170 1060 -140 {lab=sx2}
N 1060 -200 1140 -200 {lab=VSS}
N 1300 -200 1340 -200 {lab=B_N}
N 1380 -260 1380 -230 {lab=sy2}
N 1380 -170 1380 -140 {lab=sx2}
N 1380 -200 1460 -200 {lab=VSS}
N 500 0 540 0 {lab=C}
N 580 -60 580 -30 {lab=sx1}
N 580 30 580 60 {lab=VSS}
N 580 0 660 0 {lab=VSS}
N 1140 0 1180 0 {lab=C_N}
N 1220 -60 1220 -30 {lab=sx2}
N 1220 30 1220 60 {lab=VSS}
N 1220 0 1300 0 {lab=VSS}
N 1860 -700 1900 -700 {lab=CO_N}
N 1940 -760 1940 -730 {lab=VDD}
N 1940 -670 1940 -640 {lab=x_CO}
N 1940 -700 2020 -700 {lab=VDD}
N 2180 -700 2220 -700 {lab=CO}
N 2260 -760 2260 -730 {lab=VDD}
N 2260 -670 2260 -640 {lab=x_CO_N}
N 2260 -700 2340 -700 {lab=VDD}
N 2180 -400 2220 -400 {lab=A}
N 2260 -460 2260 -430 {lab=CO_N}
N 2260 -370 2260 -340 {lab=cy}
N 2260 -400 2340 -400 {lab=VSS}
N 2500 -400 2540 -400 {lab=A_N}
N 2580 -460 2580 -430 {lab=CO}
N 2580 -370 2580 -340 {lab=cy}
N 2580 -400 2660 -400 {lab=VSS}
N 1860 -200 1900 -200 {lab=C}
N 1940 -260 1940 -230 {lab=CO_N}
N 1940 -170 1940 -140 {lab=cp1}
N 1940 -200 2020 -200 {lab=VSS}
N 2180 -200 2220 -200 {lab=C_N}
N 2260 -260 2260 -230 {lab=cy}
N 2260 -170 2260 -140 {lab=cp1}
N 2260 -200 2340 -200 {lab=VSS}
N 2500 -200 2540 -200 {lab=C_N}
N 2580 -260 2580 -230 {lab=CO}
N 2580 -170 2580 -140 {lab=cp2}
N 2580 -200 2660 -200 {lab=VSS}
N 2820 -200 2860 -200 {lab=C}
N 2900 -260 2900 -230 {lab=cy}
N 2900 -170 2900 -140 {lab=cp2}
N 2900 -200 2980 -200 {lab=VSS}
N 2020 0 2060 0 {lab=B}
N 2100 -60 2100 -30 {lab=cp1}
N 2100 30 2100 60 {lab=VSS}
N 2100 0 2180 0 {lab=VSS}
N 2660 0 2700 0 {lab=B_N}
N 2740 -60 2740 -30 {lab=cp2}
N 2740 30 2740 60 {lab=VSS}
N 2740 0 2820 0 {lab=VSS}
N 340 -1100 380 -1100 {lab=ref_S}
N 420 -1160 420 -1130 {lab=x_S}
N 420 -1070 420 -1040 {lab=S}
N 420 -1100 500 -1100 {lab=VSS}
N 660 -1100 700 -1100 {lab=VDD}
N 740 -1160 740 -1130 {lab=VDD}
N 740 -1070 740 -1040 {lab=ref_S}
N 740 -1100 820 -1100 {lab=VSS}
N 980 -1100 1020 -1100 {lab=ref_S_N}
N 1060 -1160 1060 -1130 {lab=x_S_N}
N 1060 -1070 1060 -1040 {lab=S_N}
N 1060 -1100 1140 -1100 {lab=VSS}
N 1300 -1100 1340 -1100 {lab=VDD}
N 1380 -1160 1380 -1130 {lab=VDD}
N 1380 -1070 1380 -1040 {lab=ref_S_N}
N 1380 -1100 1460 -1100 {lab=VSS}
N 1620 -1100 1660 -1100 {lab=ref_CO}
N 1700 -1160 1700 -1130 {lab=x_CO}
N 1700 -1070 1700 -1040 {lab=CO}
N 1700 -1100 1780 -1100 {lab=VSS}
N 1940 -1100 1980 -1100 {lab=VDD}
N 2020 -1160 2020 -1130 {lab=VDD}
N 2020 -1070 2020 -1040 {lab=ref_CO}
N 2020 -1100 2100 -1100 {lab=VSS}
N 2260 -1100 2300 -1100 {lab=ref_CO_N}
N 2340 -1160 2340 -1130 {lab=x_CO_N}
N 2340 -1070 2340 -1040 {lab=CO_N}
N 2340 -1100 2420 -1100 {lab=VSS}
N 2580 -1100 2620 -1100 {lab=VDD}
N 2660 -1160 2660 -1130 {lab=VDD}
N 2660 -1070 2660 -1040 {lab=ref_CO_N}
N 2660 -1100 2740 -1100 {lab=VSS}
C {devices/ipin.sym} -300 -700 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -660 0 0 {name=p2 lab=A_N}
C {devices/ipin.sym} -300 -620 0 0 {name=p3 lab=B}
C {devices/ipin.sym} -300 -580 0 0 {name=p4 lab=B_N}
C {devices/ipin.sym} -300 -540 0 0 {name=p5 lab=C}
C {devices/ipin.sym} -300 -500 0 0 {name=p6 lab=C_N}
C {devices/opin.sym} -200 -700 0 0 {name=p7 lab=S}
C {devices/opin.sym} -200 -660 0 0 {name=p8 lab=S_N}
C {devices/opin.sym} -200 -620 0 0 {name=p9 lab=CO}
C {devices/opin.sym} -200 -580 0 0 {name=p10 lab=CO_N}
C {devices/iopin.sym} -200 -520 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -200 -480 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -700 0 0 {name=l1 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 420 -760 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -640 0 1 {name=l3 sig_type=std_logic lab=x_S}
C {devices/lab_pin.sym} 500 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -700 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -700 0 0 {name=l5 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 740 -760 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -640 0 1 {name=l7 sig_type=std_logic lab=x_S_N}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MN7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l9 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l10 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l11 sig_type=std_logic lab=sy1}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -400 0 0 {name=MN8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 740 -460 0 1 {name=l14 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 740 -340 0 1 {name=l15 sig_type=std_logic lab=sy2}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -400 0 0 {name=MN9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l17 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1060 -460 0 1 {name=l18 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1060 -340 0 1 {name=l19 sig_type=std_logic lab=sy1}
C {devices/lab_pin.sym} 1140 -400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -400 0 0 {name=MN10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -400 0 0 {name=l21 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 1380 -460 0 1 {name=l22 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1380 -340 0 1 {name=l23 sig_type=std_logic lab=sy2}
C {devices/lab_pin.sym} 1460 -400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MN3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l25 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l26 sig_type=std_logic lab=sy1}
C {devices/lab_pin.sym} 420 -140 0 1 {name=l27 sig_type=std_logic lab=sx1}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -200 0 0 {name=MN4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l29 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 740 -260 0 1 {name=l30 sig_type=std_logic lab=sy2}
C {devices/lab_pin.sym} 740 -140 0 1 {name=l31 sig_type=std_logic lab=sx1}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=MN5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l33 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l34 sig_type=std_logic lab=sy1}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=l35 sig_type=std_logic lab=sx2}
C {devices/lab_pin.sym} 1140 -200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -200 0 0 {name=MN6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -200 0 0 {name=l37 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 1380 -260 0 1 {name=l38 sig_type=std_logic lab=sy2}
C {devices/lab_pin.sym} 1380 -140 0 1 {name=l39 sig_type=std_logic lab=sx2}
C {devices/lab_pin.sym} 1460 -200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 0 0 0 {name=l41 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l42 sig_type=std_logic lab=sx1}
C {devices/lab_pin.sym} 580 60 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l45 sig_type=std_logic lab=C_N}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l46 sig_type=std_logic lab=sx2}
C {devices/lab_pin.sym} 1220 60 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -700 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 -700 0 0 {name=l49 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 1940 -760 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 -640 0 1 {name=l51 sig_type=std_logic lab=x_CO}
C {devices/lab_pin.sym} 2020 -700 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -700 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -700 0 0 {name=l53 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 2260 -760 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 -640 0 1 {name=l55 sig_type=std_logic lab=x_CO_N}
C {devices/lab_pin.sym} 2340 -700 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -400 0 0 {name=MN17 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l57 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2260 -460 0 1 {name=l58 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 2260 -340 0 1 {name=l59 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 2340 -400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -400 0 0 {name=MN18 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 -400 0 0 {name=l61 sig_type=std_logic lab=A_N}
C {devices/lab_pin.sym} 2580 -460 0 1 {name=l62 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 2580 -340 0 1 {name=l63 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 2660 -400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -200 0 0 {name=MN13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 -200 0 0 {name=l65 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1940 -260 0 1 {name=l66 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 1940 -140 0 1 {name=l67 sig_type=std_logic lab=cp1}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -200 0 0 {name=MN14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l69 sig_type=std_logic lab=C_N}
C {devices/lab_pin.sym} 2260 -260 0 1 {name=l70 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 2260 -140 0 1 {name=l71 sig_type=std_logic lab=cp1}
C {devices/lab_pin.sym} 2340 -200 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -200 0 0 {name=MN15 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 -200 0 0 {name=l73 sig_type=std_logic lab=C_N}
C {devices/lab_pin.sym} 2580 -260 0 1 {name=l74 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 2580 -140 0 1 {name=l75 sig_type=std_logic lab=cp2}
C {devices/lab_pin.sym} 2660 -200 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -200 0 0 {name=MN16 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l77 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 2900 -260 0 1 {name=l78 sig_type=std_logic lab=cy}
C {devices/lab_pin.sym} 2900 -140 0 1 {name=l79 sig_type=std_logic lab=cp2}
C {devices/lab_pin.sym} 2980 -200 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MN11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l81 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2100 -60 0 1 {name=l82 sig_type=std_logic lab=cp1}
C {devices/lab_pin.sym} 2100 60 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 0 0 0 {name=MN12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l85 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 2740 -60 0 1 {name=l86 sig_type=std_logic lab=cp2}
C {devices/lab_pin.sym} 2740 60 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1100 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -1100 0 0 {name=l89 sig_type=std_logic lab=ref_S}
C {devices/lab_pin.sym} 420 -1160 0 1 {name=l90 sig_type=std_logic lab=x_S}
C {devices/lab_pin.sym} 420 -1040 0 1 {name=l91 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 500 -1100 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -1100 0 0 {name=MD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -1100 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -1160 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -1040 0 1 {name=l95 sig_type=std_logic lab=ref_S}
C {devices/lab_pin.sym} 820 -1100 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -1100 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -1100 0 0 {name=l97 sig_type=std_logic lab=ref_S_N}
C {devices/lab_pin.sym} 1060 -1160 0 1 {name=l98 sig_type=std_logic lab=x_S_N}
C {devices/lab_pin.sym} 1060 -1040 0 1 {name=l99 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 1140 -1100 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -1100 0 0 {name=MD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -1100 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -1160 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -1040 0 1 {name=l103 sig_type=std_logic lab=ref_S_N}
C {devices/lab_pin.sym} 1460 -1100 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -1100 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1100 0 0 {name=l105 sig_type=std_logic lab=ref_CO}
C {devices/lab_pin.sym} 1700 -1160 0 1 {name=l106 sig_type=std_logic lab=x_CO}
C {devices/lab_pin.sym} 1700 -1040 0 1 {name=l107 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 1780 -1100 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -1100 0 0 {name=MD3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -1100 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -1160 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -1040 0 1 {name=l111 sig_type=std_logic lab=ref_CO}
C {devices/lab_pin.sym} 2100 -1100 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -1100 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -1100 0 0 {name=l113 sig_type=std_logic lab=ref_CO_N}
C {devices/lab_pin.sym} 2340 -1160 0 1 {name=l114 sig_type=std_logic lab=x_CO_N}
C {devices/lab_pin.sym} 2340 -1040 0 1 {name=l115 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 2420 -1100 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -1100 0 0 {name=MD4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -1100 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 -1160 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2660 -1040 0 1 {name=l119 sig_type=std_logic lab=ref_CO_N}
C {devices/lab_pin.sym} 2740 -1100 0 1 {name=l120 sig_type=std_logic lab=VSS}
