* inv_1 netlisted without lvs_netlist, subcircuit commented out
**.subckt inv_1 A Y VDD VSS
*.ipin A
*.opin Y
*.iopin VDD
*.iopin VSS
XMP1 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
**.ends
.end
