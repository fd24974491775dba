export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/seq.sv
export SDC_FILE           = $(FLOW_DIR)/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(FLOW_DIR)/tracks.tcl

# CORNERS
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.02
export HOLD_SLACK_MARGIN  = 0.05

# The output budgets count from the built tree, so timing is repaired after it with the SDC read
# again. The stage forgets SDC_FILE, hence a name of its own.
export SEQ_SDC                = $(FLOW_DIR)/seq.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too, so leaves are clustered by 8 at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# No decap cells in the fill, because they are clean only when placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
