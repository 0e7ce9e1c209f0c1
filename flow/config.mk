export DESIGN_NAME     = sar10_logic
export DESIGN_NICKNAME = sar10_logic
export PLATFORM        = ihp-sg13g2

SAR10_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SAR10_ROOT := $(abspath $(SAR10_FLOW)/..)

export VERILOG_FILES      = $(SAR10_ROOT)/rtl/sar10_logic.sv
export SDC_FILE           = $(SAR10_FLOW)/sar10_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Timing is repaired at both corners, not at the typical one alone.
export CORNERS = slow fast

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(SAR10_FLOW)/make_tracks.tcl

# CLOCK TREE
# The kit's fanout limit of 8 applies to the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# ROUTING AND FILL
export FASTROUTE_TCL = $(SAR10_FLOW)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
