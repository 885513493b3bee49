# jelcol_seq in the kit's stock OpenROAD flow
export DESIGN_NAME = jelcol_seq
export DESIGN_NICKNAME = jelcol_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(JELCOL_ROOT)/rtl/jelcol_seq.sv
export SDC_FILE = $(JELCOL_ROOT)/flow/jelcol_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS = $(JELCOL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(JELCOL_ROOT)/flow/fastroute.tcl

# Fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
