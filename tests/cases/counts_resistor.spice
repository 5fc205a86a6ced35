* written for the counts tests: a resistor subcircuit of the kit beside one MOS device
.subckt fa_x A B VDD VSS
X0 A B n0 VSS sg13_lv_nmos w=0.5u l=0.13u
X1 A n0 VSS rppd w=0.5u l=2u
.ends fa_x
