# wo-sg13g2 platform for OpenROAD-flow-scripts

export PROCESS = ihp-sg13g2
KIT_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2

# Kit technology, wo cells from build/
export TECH_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF = $(WO_ROOT)/build/lef/wo.lef
export TYP_LIB_FILES = $(WO_ROOT)/build/lib/wo_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(WO_ROOT)/build/lib/wo_slow_1p08V_125C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(sort $(wildcard $(WO_ROOT)/build/gds/*.gds))

# Rows, tracks, taps, power and fill
export PLACE_SITE = dense7
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export FILL_CELLS = fill_4 fill_2 fill_1
export DONT_USE_CELLS = tap_1 fill_1 fill_2 fill_4 cfgpor_1
export PRE_GLOBAL_ROUTE_TCL = $(PLATFORM_DIR)/sub_tie.tcl

# Buffers for the clock tree, design repair and the ports, and ties
export MIN_BUF_CELL_AND_PORTS = buf_1 A Y
export CTS_BUF_LIST = buf_1 buf_4
export TIEHI_CELL_AND_PORT = tie_1 HI
export TIELO_CELL_AND_PORT = tie_1 LO

# Timing repair never swaps pins. A multiplexer's data pin and its select
# are equivalent in its function, and a swap would put a routing input on a
# transmission gate's gate.
export SKIP_PIN_SWAP = 1

# The library has no diode, so antenna repair stays off
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# Pins and routing. The detailed router stops after eight iterations: the
# tile's own run is clean after two, and a layout that can't be cleaned, such
# as the wide_followpins fault, would otherwise run all 64.
export DETAILED_ROUTE_END_ITERATION = 8
export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal2
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5

# Parasitics and stream-out from the kit's platform in ORFS
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sg13g2.lyt

export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
