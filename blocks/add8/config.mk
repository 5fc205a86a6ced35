# add8 on the own platform, from the generator's netlist
export DESIGN_NAME = add8
export PLATFORM = oscvsl
export PLATFORM_DIR = $(OSCVSL_BLOCK_ROOT)/platform/oscvsl

export SYNTH_NETLIST_FILES = $(WORK_HOME)/add8.v
export SDC_FILE = $(OSCVSL_BLOCK_ROOT)/blocks/add8/constraint.sdc

export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 0.5
export PLACE_DENSITY = 0.60
export OR_SEED = 1
