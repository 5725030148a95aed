# Doolga control logic, stock flow settings
# DOOLGA_ROOT is given on the make command line by flow/flow.py.

export DESIGN_NAME = doolga_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DOOLGA_ROOT)/rtl/doolga_ctrl.sv
export SDC_FILE      = $(DOOLGA_ROOT)/flow/doolga_ctrl.sdc

# slow and fast corners, repaired together
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# floorplan
export CORE_UTILIZATION = 12
export PLACE_DENSITY    = 0.6

# clock tree within the kit's fanout limit of 8
# No delay buffers balance the gated branch against the synchroniser, because
# they would toggle in power-down. Hold repair pads the few paths between them.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -buf_list sg13g2_buf_1 -clk_nets gated_clk -dont_use_dummy_load

# The ports face the analog core inside the macro, so they get no buffers.
export DONT_BUFFER_PORTS = 1

# routing tracks on the cells' grid
export MAKE_TRACKS   = $(DOOLGA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(DOOLGA_ROOT)/flow/fastroute.tcl

# Fill without decaps, which would leak in power-down.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
