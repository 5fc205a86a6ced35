* written for the counts tests: an extracted-style netlist of 23 devices, one past the 22 of fa_cvsl_1
.subckt fa_x A B VDD VSS
X0 A B n0 VDD sg13_lv_pmos w=0.5u l=0.13u
X1 A B n1 VDD sg13_lv_pmos w=0.5u l=0.13u
X2 A B n2 VDD sg13_lv_pmos w=0.5u l=0.13u
X3 A B n3 VDD sg13_lv_pmos w=0.5u l=0.13u
X4 A B n4 VSS sg13_lv_nmos w=0.5u l=0.13u
X5 A B n5 VSS sg13_lv_nmos w=0.5u l=0.13u
X6 A B n6 VSS sg13_lv_nmos w=0.5u l=0.13u
X7 A B n7 VSS sg13_lv_nmos w=0.5u l=0.13u
X8 A B n8 VSS sg13_lv_nmos w=0.5u l=0.13u
X9 A B n9 VSS sg13_lv_nmos w=0.5u l=0.13u
X10 A B n10 VSS sg13_lv_nmos w=0.5u l=0.13u
X11 A B n11 VSS sg13_lv_nmos w=0.5u l=0.13u
X12 A B n12 VSS sg13_lv_nmos w=0.5u l=0.13u
X13 A B n13 VSS sg13_lv_nmos w=0.5u l=0.13u
X14 A B n14 VSS sg13_lv_nmos w=0.5u l=0.13u
X15 A B n15 VSS sg13_lv_nmos w=0.5u l=0.13u
X16 A B n16 VSS sg13_lv_nmos w=0.5u l=0.13u
X17 A B n17 VSS sg13_lv_nmos w=0.5u l=0.13u
X18 A B n18 VSS sg13_lv_nmos w=0.5u l=0.13u
X19 A B n19 VSS sg13_lv_nmos w=0.5u l=0.13u
X20 A B n20 VSS sg13_lv_nmos w=0.5u l=0.13u
X21 A B n21 VSS sg13_lv_nmos w=0.5u l=0.13u
X22 A B n22 VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 A VDD 1.5e-17
Cw1 A B 2.0e-16
.ends fa_x
