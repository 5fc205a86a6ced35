# Signal nets are held before the supplies exist, and instances only after
# global_connect, which skips a net or an instance marked dont_touch.
set_dont_touch [get_nets *]
source $::env(PLATFORM_DIR)/global_connect.tcl
set_dont_touch [get_cells *]
