export DESIGN_NAME     = trim_reg
export DESIGN_NICKNAME = trim_reg
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/trim_reg.sdc

# slow and fast corners, both repaired
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# small die
export DIE_AREA      = 0 0 96 94.5
export CORE_AREA     = 17.76 17.64 78.24 76.86
export PLACE_DENSITY = 0.4
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl
# Keep pins 2 um apart. On neighbouring tracks the router needed five more passes for Metal3 spacing.
export PLACE_PINS_ARGS = -min_distance 2

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree in the hook, with the constraints read again and the clock propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export TRIM_REG_SDC           = $(SDC_FILE)

# Tracks on the cells' grid, 0.48 um across and 0.42 um up.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill without decaps, placed before detailed routing.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl
