# wo_tile in OpenROAD-flow-scripts

export DESIGN_NAME = wo_tile
export PLATFORM = wo-sg13g2
export PLATFORM_DIR = $(WO_ROOT)/block/platform/wo-sg13g2

export SYNTH_NETLIST_FILES = $(WO_ROOT)/block/wo_tile/wo_tile.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(WO_ROOT)/block/wo_tile/constraint.sdc

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
export CORE_MARGIN = 2

# The structural instances stay as written
export PRE_FLOORPLAN_TCL = $(WO_ROOT)/block/wo_tile/dont_touch.tcl
