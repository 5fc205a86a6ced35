* written for the counts tests: a line that is neither a device nor wiring
.subckt fa_x A B VDD VSS
X0 A B n0 VSS sg13_lv_nmos w=0.5u l=0.13u
L1 A B 1n
.ends fa_x
