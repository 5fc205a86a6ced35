v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CARRY STAGE} 280 -900 0 0 0.6 0.6 {}
T {SUM STAGE} 2080 -900 0 0 0.6 0.6 {}
T {OUTPUT INVERTERS} 4560 -900 0 0 0.6 0.6 {}
N 280 -700 320 -700 {lab=A}
N 360 -760 360 -730 {lab=VDD}
N 360 -670 360 -640 {lab=pc1}
N 360 -700 440 -700 {lab=VDD}
N 280 -400 320 -400 {lab=A}
N 360 -460 360 -430 {lab=nc1}
N 360 -370 360 -340 {lab=VSS}
N 360 -400 440 -400 {lab=VSS}
N 600 -700 640 -700 {lab=B}
N 680 -760 680 -730 {lab=VDD}
N 680 -670 680 -640 {lab=pc1}
N 680 -700 760 -700 {lab=VDD}
N 600 -400 640 -400 {lab=B}
N 680 -460 680 -430 {lab=nc1}
N 680 -370 680 -340 {lab=VSS}
N 680 -400 760 -400 {lab=VSS}
N 920 -700 960 -700 {lab=C}
N 1000 -760 1000 -730 {lab=pc1}
N 1000 -670 1000 -640 {lab=CO_N}
N 1000 -700 1080 -700 {lab=VDD}
N 920 -400 960 -400 {lab=C}
N 1000 -460 1000 -430 {lab=CO_N}
N 1000 -370 1000 -340 {lab=nc1}
N 1000 -400 1080 -400 {lab=VSS}
N 1240 -700 1280 -700 {lab=A}
N 1320 -760 1320 -730 {lab=pc2}
N 1320 -670 1320 -640 {lab=CO_N}
N 1320 -700 1400 -700 {lab=VDD}
N 1240 -400 1280 -400 {lab=A}
N 1320 -460 1320 -430 {lab=CO_N}
N 1320 -370 1320 -340 {lab=nc2}
N 1320 -400 1400 -400 {lab=VSS}
N 1560 -700 1600 -700 {lab=B}
N 1640 -760 1640 -730 {lab=VDD}
N 1640 -670 1640 -640 {lab=pc2}
N 1640 -700 1720 -700 {lab=VDD}
N 1560 -400 1600 -400 {lab=B}
N 1640 -460 1640 -430 {lab=nc2}
N 1640 -370 1640 -340 {lab=VSS}
N 1640 -400 1720 -400 {lab=VSS}
N 2080 -700 2120 -700 {lab=A}
N 2160 -760 2160 -730 {lab=VDD}
N 2160 -670 2160 -640 {lab=ps1}
N 2160 -700 2240 -700 {lab=VDD}
N 2080 -400 2120 -400 {lab=A}
N 2160 -460 2160 -430 {lab=ns1}
N 2160 -370 2160 -340 {lab=VSS}
N 2160 -400 2240 -400 {lab=VSS}
N 2400 -700 2440 -700 {lab=B}
N 2480 -760 2480 -730 {lab=VDD}
N 2480 -670 2480 -640 {lab=ps1}
N 2480 -700 2560 -700 {lab=VDD}
N 2400 -400 2440 -400 {lab=B}
N 2480 -460 2480 -430 {lab=ns1}
N 2480 -370 2480 -340 {lab=VSS}
N 2480 -400 2560 -400 {lab=VSS}
N 2720 -700 2760 -700 {lab=C}
N 2800 -760 2800 -730 {lab=VDD}
N 2800 -670 2800 -640 {lab=ps1}
N 2800 -700 2880 -700 {lab=VDD}
N 2720 -400 2760 -400 {lab=C}
N 2800 -460 2800 -430 {lab=ns1}
N 2800 -370 2800 -340 {lab=VSS}
N 2800 -400 2880 -400 {lab=VSS}
N 3040 -700 3080 -700 {lab=CO_N}
N 3120 -760 3120 -730 {lab=ps1}
N 3120 -670 3120 -640 {lab=S_N}
N 3120 -700 3200 -700 {lab=VDD}
N 3040 -400 3080 -400 {lab=CO_N}
N 3120 -460 3120 -430 {lab=S_N}
N 3120 -370 3120 -340 {lab=ns1}
N 3120 -400 3200 -400 {lab=VSS}
N 3360 -700 3400 -700 {lab=A}
N 3440 -760 3440 -730 {lab=ps2}
N 3440 -670 3440 -640 {lab=S_N}
N 3440 -700 3520 -700 {lab=VDD}
N 3360 -400 3400 -400 {lab=A}
N 3440 -460 3440 -430 {lab=S_N}
N 3440 -370 3440 -340 {lab=ns2}
N 3440 -400 3520 -400 {lab=VSS}
N 3680 -700 3720 -700 {lab=B}
N 3760 -760 3760 -730 {lab=ps3}
N 3760 -670 3760 -640 {lab=ps2}
N 3760 -700 3840 -700 {lab=VDD}
N 3680 -400 3720 -400 {lab=B}
N 3760 -460 3760 -430 {lab=ns2}
N 3760 -370 3760 -340 {lab=ns3}
N 3760 -400 3840 -400 {lab=VSS}
N 4000 -700 4040 -700 {lab=C}
N 4080 -760 4080 -730 {lab=VDD}
N 4080 -670 4080 -640 {lab=ps3}
N 4080 -700 4160 -700 {lab=VDD}
N 4000 -400 4040 -400 {lab=C}
N 4080 -460 4080 -430 {lab=ns3}
N 4080 -370 4080 -340 {lab=VSS}
N 4080 -400 4160 -400 {lab=VSS}
N 4560 -700 4600 -700 {lab=CO_N}
N 4640 -760 4640 -730 {lab=VDD}
N 4640 -670 4640 -640 {lab=CO}
N 4640 -700 4720 -700 {lab=VDD}
N 4560 -400 4600 -400 {lab=CO_N}
N 4640 -460 4640 -430 {lab=CO}
N 4640 -370 4640 -340 {lab=VSS}
N 4640 -400 4720 -400 {lab=VSS}
N 4880 -700 4920 -700 {lab=S_N}
N 4960 -760 4960 -730 {lab=VDD}
N 4960 -670 4960 -640 {lab=S}
N 4960 -700 5040 -700 {lab=VDD}
N 4880 -400 4920 -400 {lab=S_N}
N 4960 -460 4960 -430 {lab=S}
N 4960 -370 4960 -340 {lab=VSS}
N 4960 -400 5040 -400 {lab=VSS}
C {devices/ipin.sym} -300 -700 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -660 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 -620 0 0 {name=p3 lab=C}
C {devices/opin.sym} -200 -700 0 0 {name=p4 lab=S}
C {devices/opin.sym} -200 -660 0 0 {name=p5 lab=CO}
C {devices/iopin.sym} -200 -620 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 -580 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -700 0 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 360 -760 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -640 0 1 {name=l3 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 440 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -400 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 360 -460 0 1 {name=l6 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 360 -340 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -700 0 0 {name=MP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -700 0 0 {name=l9 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 680 -760 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -640 0 1 {name=l11 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 760 -700 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -400 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 680 -460 0 1 {name=l14 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 680 -340 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -700 0 0 {name=MP3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l17 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1000 -760 0 1 {name=l18 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 1000 -640 0 1 {name=l19 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 1080 -700 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -400 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l21 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1000 -460 0 1 {name=l22 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 1000 -340 0 1 {name=l23 sig_type=std_logic lab=nc1}
C {devices/lab_pin.sym} 1080 -400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 0 {name=MP4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -700 0 0 {name=l25 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1320 -760 0 1 {name=l26 sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 1320 -640 0 1 {name=l27 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 1400 -700 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=MN4 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -400 0 0 {name=l29 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1320 -460 0 1 {name=l30 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 1320 -340 0 1 {name=l31 sig_type=std_logic lab=nc2}
C {devices/lab_pin.sym} 1400 -400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -700 0 0 {name=MP5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -700 0 0 {name=l33 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1640 -760 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1640 -640 0 1 {name=l35 sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 1720 -700 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -400 0 0 {name=MN5 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 -400 0 0 {name=l37 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1640 -460 0 1 {name=l38 sig_type=std_logic lab=nc2}
C {devices/lab_pin.sym} 1640 -340 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -700 0 0 {name=MP12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l41 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2160 -760 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2160 -640 0 1 {name=l43 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 2240 -700 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -400 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l45 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2160 -460 0 1 {name=l46 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 2160 -340 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 -400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -700 0 0 {name=MP13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -700 0 0 {name=l49 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2480 -760 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 -640 0 1 {name=l51 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 2560 -700 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 -400 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -400 0 0 {name=l53 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 2480 -460 0 1 {name=l54 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 2480 -340 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2560 -400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -700 0 0 {name=MP14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -700 0 0 {name=l57 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 2800 -760 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 -640 0 1 {name=l59 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 2880 -700 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -400 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -400 0 0 {name=l61 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 2800 -460 0 1 {name=l62 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 2800 -340 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 -400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -700 0 0 {name=MP11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3040 -700 0 0 {name=l65 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 3120 -760 0 1 {name=l66 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 3120 -640 0 1 {name=l67 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 3200 -700 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -400 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3040 -400 0 0 {name=l69 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 3120 -460 0 1 {name=l70 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 3120 -340 0 1 {name=l71 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 3200 -400 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 -700 0 0 {name=MP10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3360 -700 0 0 {name=l73 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 3440 -760 0 1 {name=l74 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 3440 -640 0 1 {name=l75 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 3520 -700 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 -400 0 0 {name=MN10 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3360 -400 0 0 {name=l77 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 3440 -460 0 1 {name=l78 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 3440 -340 0 1 {name=l79 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 3520 -400 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -700 0 0 {name=MP9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3680 -700 0 0 {name=l81 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 3760 -760 0 1 {name=l82 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 3760 -640 0 1 {name=l83 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 3840 -700 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 -400 0 0 {name=MN9 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3680 -400 0 0 {name=l85 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 3760 -460 0 1 {name=l86 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 3760 -340 0 1 {name=l87 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 3840 -400 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 -700 0 0 {name=MP8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4000 -700 0 0 {name=l89 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 4080 -760 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4080 -640 0 1 {name=l91 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 4160 -700 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 -400 0 0 {name=MN8 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4000 -400 0 0 {name=l93 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 4080 -460 0 1 {name=l94 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 4080 -340 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4160 -400 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 -700 0 0 {name=MP6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4560 -700 0 0 {name=l97 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 4640 -760 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4640 -640 0 1 {name=l99 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 4720 -700 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -400 0 0 {name=MN6 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4560 -400 0 0 {name=l101 sig_type=std_logic lab=CO_N}
C {devices/lab_pin.sym} 4640 -460 0 1 {name=l102 sig_type=std_logic lab=CO}
C {devices/lab_pin.sym} 4640 -340 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4720 -400 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 -700 0 0 {name=MP7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 -700 0 0 {name=l105 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 4960 -760 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4960 -640 0 1 {name=l107 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 5040 -700 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 -400 0 0 {name=MN7 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 -400 0 0 {name=l109 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 4960 -460 0 1 {name=l110 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 4960 -340 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 5040 -400 0 1 {name=l112 sig_type=std_logic lab=VSS}
