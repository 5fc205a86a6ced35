* inv_1 with a drain-less device line
.subckt inv_1 A Y VDD VSS
MMP1 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MMN1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
