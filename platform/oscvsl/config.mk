# OpenROAD-flow-scripts platform of the oscvsl row cells
export PROCESS = ihp-sg13g2
OSCVSL_ROOT := $(abspath $(PLATFORM_DIR)/../..)
STOCK_DIR := $(FLOW_HOME)/platforms/ihp-sg13g2

# VIEWS
export TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export OSCVSL_CELLS = inv_1 tap_1 fill_1 fa_cvsl_1 fa_lscvsl_1 fa_mirror_1 buf_2 tiehi_1 tielo_1
# the flow reads one SC_LEF: the site, with every cell an additional LEF
export SC_LEF = $(OSCVSL_ROOT)/lef/site.lef
export ADDITIONAL_LEFS = $(OSCVSL_CELLS:%=$(OSCVSL_ROOT)/lef/%.lef)
export TYP_LIB_FILES = $(OSCVSL_ROOT)/lib/oscvsl_tt_1p20V_25C.lib
export SLOW_LIB_FILES = $(OSCVSL_ROOT)/lib/oscvsl_ss_1p08V_125C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(OSCVSL_CELLS:%=$(OSCVSL_ROOT)/build/gds/%.gds)

# tap_1 and fill_1 are placed by the flow only
export DONT_USE_CELLS = tap_1 fill_1

# FIXED NETLIST
# The netlist comes from the project's generator. Resizing could turn one
# adder into another with the same pins, and a pin swap of A and B without
# A_N and B_N leaves a dual-rail adder in an illegal state.
export MATCH_CELL_FOOTPRINT = 1
export DONT_BUFFER_PORTS = 1
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export POST_SYNTH_TCL = $(PLATFORM_DIR)/fixed_netlist.tcl
export PRE_RESIZE_TCL = $(PLATFORM_DIR)/no_repair.tcl
export PRE_CTS_TCL = $(PLATFORM_DIR)/no_cts.tcl

# FLOORPLAN
export PLACE_SITE = oscvsl_site
export OSCVSL_TAP_DISTANCE = 39.84
export OSCVSL_RAIL_WIDTH = 0.30
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export CORE_MARGIN ?= 6.72

# PLACEMENT
# timing-driven placement rebuffers nets, and the library has no buffer
export GPL_TIMING_DRIVEN = 0
export PLACE_DENSITY ?= 0.60
export FILL_CELLS = fill_1

# ROUTING
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(STOCK_DIR)/fastroute.tcl
export SET_RC_TCL = $(STOCK_DIR)/setRC.tcl
export RCX_RULES = $(STOCK_DIR)/rcx_patterns.rules

# GDS
export KLAYOUT_TECH_FILE = $(STOCK_DIR)/sg13g2.lyt
export GDS_LAYER_MAP = $(STOCK_DIR)/sg13g2.map
export FILL_CONFIG = $(STOCK_DIR)/fill.json

# POWER
export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
