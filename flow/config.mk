# ==========================================================================
# config.mk    ORFS settings for ondac_seq on ihp-sg13g2
# ==========================================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------
export DESIGN_NAME        = ondac_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ondac_seq.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The output decodes rely on the Gray codes of the count, so the FSM
# passes must not recode it.
export SYNTH_ARGS         = -nofsm

# Slow and fast corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired to 0.1 ns, which leaves room for the 5 % derate that
# run.sh applies at the fast corner.
export HOLD_SLACK_MARGIN  = 0.1

# --------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------
# The core must span a whole pitch of the TopMetal stripes, and the power
# ring sits in the margin.
export DIE_AREA           = 0 0 120 120
export CORE_AREA          = 20 20 100 100
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl

# --------------------------------------------------------------------------
# Clock tree and routing
# --------------------------------------------------------------------------
# Clusters of 8 keep the Liberty fanout limit on the tree. Dummy loads are
# left out because their open outputs stop the final report's worst-path
# image, which then waits for ever.
export CTS_ARGS           = -sink_clustering_enable -sink_clustering_size 8 \
                            -distance_between_buffers 100 -repair_clock_nets \
                            -dont_use_dummy_load

# The fill goes in after routing, and the decap cells carry Metal1 inside
# the row, which the router has not seen. Only plain fillers are used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
