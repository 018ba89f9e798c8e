export DESIGN_NAME = tagclock_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/tagclock_cal.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# ORFS drops SDC_FILE from the environment before CTS, so the post-CTS hook reads this copy of the name
export TAGCLOCK_SDC = $(SDC_FILE)

# CORNERS
export KIT_LIB_DIR    = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(DESIGN_DIR)/tracks.tcl

# CLOCK TREE AND REPAIR
# Liberty's fanout limit of 8 binds the clock tree too, at the leaves and at the root.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# The output budgets count from the built tree, so timing is repaired in the hook after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# The flow places fillers after routing, and the decap cells carry Metal1 across the row, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
