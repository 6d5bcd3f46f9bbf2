# Flecal sequencer flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = flecal_seq
export DESIGN_NICKNAME = flecal_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/flecal_seq.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# The SDC is sourced again after the tree is built, when SDC_FILE is no longer set.
export FLECAL_SDC = $(SDC_FILE)

# Repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Small die
export CORE_UTILIZATION  = 65
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.7

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Tracks on the cells' grid, and a layer adjustment of 0.3
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers only, since decap cells placed after routing can break spacing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
