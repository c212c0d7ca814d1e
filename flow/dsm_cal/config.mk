export DESIGN_NAME = dsm_cal
export PLATFORM = ihp-sg13g2

design_dir := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(design_dir)/../../rtl/dsm_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(design_dir)/constraint.sdc

# The flow clears SDC_FILE before clock tree synthesis, so post_cts.tcl reads
# the constraints under a name of their own.
export DSM_CAL_SDC = $(SDC_FILE)

# timing at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid, so tracks are laid on the
# 0.48 by 0.42 grid and the routing adjustment is raised to 0.3.
export MAKE_TRACKS = $(design_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(design_dir)/fastroute.tcl

# clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays follow the built tree, so timing repair after the tree runs
# in post_cts.tcl once the constraints have been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(design_dir)/post_cts.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
