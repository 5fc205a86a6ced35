BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = add8_kit
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/add8_kit.v
export SDC_FILE = $(ROOT)/blocks/add8/constraint.sdc
export WORK_HOME ?= $(ROOT)/build/add8_kit

JOBS ?= 1
export NUM_CORES = $(JOBS)

# The stock power grid stopped the flow at 40 % and 25 % (PDN-0185: a 45.1 and a 52.9 um core leave no room
# for its TopMetal straps at offset 13.6 um). 20 % gives a 63.8 by 60.5 um core and a 99.3 um die.
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.65
