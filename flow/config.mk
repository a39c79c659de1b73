export DESIGN_NAME = config_matrix
export DESIGN_NICKNAME = config_matrix
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pixel_config.sv $(PROJECT_ROOT)/rtl/config_matrix.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/config_matrix.sdc
export CONSTRAINTS = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 70
export PLACE_DENSITY = 0.80
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl

# The kit's decap cells break the rules once routed, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree, its leaves and its root alike.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
