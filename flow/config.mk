# ORFS design configuration of the sequencer, run by scripts/flow.tcl

export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Sources
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The kit's own Liberty, one revision newer than the platform's copies.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Clock tree
# Timing is repaired once, after the tree, against the SDC read again with
# the tree's latencies (post_cts.tcl).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# Finish
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
