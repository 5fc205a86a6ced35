* written for the counts tests: m=2 counts two devices, ng=2 counts one, and an HV device counts as MOS
.subckt fa_x A B VDD VSS
X0 A B n0 VDD sg13_lv_pmos w=0.5u l=0.13u m=2
MMN1 A B n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=2 m=1
X2 A B n2 VSS sg13_hv_nmos w=0.6u l=0.45u
Cw0 A B 2.0e-16
.ends fa_x
