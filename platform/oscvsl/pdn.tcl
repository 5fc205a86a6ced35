# GLOBAL CONNECTIONS
source $::env(PLATFORM_DIR)/global_connect.tcl

# GRID
# Metal1 followpins on the rails and TopMetal1 straps with their via stacks.
# A block has no core ring or pads of its own.
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer Metal1 -width $::env(OSCVSL_RAIL_WIDTH) -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch 20.0 -offset 4.0
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
