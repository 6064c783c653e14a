export DESIGN_NAME = jh_sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/jh_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/jh_sequencer.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# A utilization-sized core leaves no room for the TopMetal2 straps (PDN-0185), so the die is fixed.
export DIE_AREA    = 0 0 120 120
export CORE_AREA   = 17.5 17.5 102.5 102.5
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FILL_CELLS  = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1
