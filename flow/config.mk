# cal_fsm on the stock flow

export DESIGN_NAME     = cal_fsm
export DESIGN_NICKNAME = cal_fsm
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(LISTUNE_ROOT)/rtl/cal_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LISTUNE_ROOT)/flow/constraint.sdc

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Repair and time both ends of the kit's Liberty
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Repair after the clock tree in a step of our own
# The SDC is read again there with the tree marked as built, so that the clock
# is propagated during the repair. SDC_FILE is no longer set at that point.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LISTUNE_ROOT)/flow/post_cts.tcl
export LISTUNE_SDC            = $(SDC_FILE)

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
