# Wake sequencer ORFS configuration

export DESIGN_NAME = wake_sequencer
export PLATFORM = ihp-sg13g2

# Read the RTL and constraints under FLOWSENSE_ROOT, which flow/run.sh sets
export VERILOG_FILES = $(FLOWSENSE_ROOT)/rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOWSENSE_ROOT)/flow/constraint.sdc

# Time both corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Make the core wide enough for the stock grid's TopMetal1 straps
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.6

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing grid on the cells' pitch
export MAKE_TRACKS = $(FLOWSENSE_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOWSENSE_ROOT)/flow/fastroute.tcl

# Fill with plain filler cells. The kit's decap cells are a known DRC trap in
# fill on this machine, although on this block both lists pass the kit's deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
