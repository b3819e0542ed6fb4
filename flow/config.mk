# ============================================================================
# config.mk     OpenROAD flow settings for the sequencer
# ============================================================================
export LOGIC_ROOT ?= $(realpath $(dir $(DESIGN_CONFIG))/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(LOGIC_ROOT)/rtl/clock_gate.sv \
                            $(LOGIC_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(LOGIC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The platform gives SLOW_LIB_FILES (1.08 V, 125 C) and FAST_LIB_FILES
# (1.32 V, -40 C).
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Setup repair after global routing otherwise takes out the hold buffers of
# the ECLR inputs, and the hold repair that follows cannot put them back.
export SKIP_BUFFER_REMOVAL = 1

# CEN and ECLR have a window of about 1 ns at the slow corner between their
# setup and hold. The two longer delay cells take 0.6 ns or more each there,
# so hold is repaired with the short one and buffers.
export DONT_USE_CELLS     = sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# The stock hold repair after global routing leaves the ECLR paths short.
export POST_GLOBAL_ROUTE_TCL = $(LOGIC_ROOT)/flow/post_global_route.tcl

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(LOGIC_ROOT)/flow/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too. The tree builder takes the
# capture clock gate for a macro and would delay every free-running register
# to match its subtree. That costs BYP its output budget, so no delay buffers
# are inserted, and the skew between the two domains is timed like any other.
# Strong tree buffers keep the free-running latency short for the same reason.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -distance_between_buffers 100 \
                            -sink_clustering_size 8 \
                            -root_buf sg13g2_buf_16 -buf_list sg13g2_buf_8 \
                            -delay_buffer_derate 0 -no_insertion_delay

# ----------------------------------------------------------------------------
# Routing and finishing
# ----------------------------------------------------------------------------
export FASTROUTE_TCL      = $(LOGIC_ROOT)/flow/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export NUM_CORES          = 2
