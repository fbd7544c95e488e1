# wo_chain in OpenROAD-flow-scripts

export DESIGN_NAME = wo_chain
export PLATFORM = wo-sg13g2
export PLATFORM_DIR = $(WO_ROOT)/block/platform/wo-sg13g2

export SYNTH_NETLIST_FILES = $(WO_ROOT)/build/study_chain/wo_chain.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(WO_ROOT)/studies/chain/constraint.sdc

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
export CORE_MARGIN = 2

# Run plain: no clock tree, and no timing repair after it. The repair after
# global routing is the one that would add hold buffers, so it goes too.
ifeq ($(FLOW_VARIANT),plain)
export PRE_CTS_TCL = $(WO_ROOT)/studies/chain/no_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
endif
