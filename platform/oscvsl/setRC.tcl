# wire RC of the kit's metal stack, as the stock platform sets it
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
