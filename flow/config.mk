export PLATFORM       = asap7
export DESIGN_NAME    = rx_digital
export DESIGN_NICKNAME = narvo

export NARVO_FLOW     := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES  = $(sort $(wildcard $(NARVO_FLOW)../rtl/*.sv))
export SDC_FILE       = $(NARVO_FLOW)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner, repair at slow and fast
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 30
export SETUP_SLACK_MARGIN = 40

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN    = 2
export PLACE_DENSITY  = 0.50

# Adders go to ABC as gates, which times them against the clock, because the
# kit's full-adder cells ripple and miss 1 GHz at the slow corner.
export ADDER_MAP_FILE =

# timing repair after the tree, with the word clock in place
export SKIP_CTS_REPAIR_TIMING = 1
export NARVO_SDC      = $(NARVO_FLOW)constraint.sdc
export POST_CTS_TCL   = $(NARVO_FLOW)post_cts.tcl

# The bench reads its own reports, so the flow's per-stage metrics are skipped
# to keep it inside CI's half hour.
export SKIP_REPORT_METRICS = 1
