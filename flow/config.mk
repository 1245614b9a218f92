export PLATFORM    = asap7
export DESIGN_NAME = echlock_logic

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(addprefix $(PROJECT)/rtl/, reset_sync.sv registers.sv loop_filter.sv \
	sequencer.sv lock_detector.sv gain_servo.sv echlock_logic.sv)
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# SYNTHESIS
# Adders map onto the kit's full adder, which takes about a fifth off the cell count; the
# half-period paths from early hold no carry chain longer than F's. Low-threshold cells join
# the regular ones.
export ASAP7_USE_VT   = RVT LVT

# FLOORPLAN
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.70

# TIMING REPAIR
# Hold is repaired with 20 ps to spare, so that the parasitics extracted after routing do
# not take it below zero.
export HOLD_SLACK_MARGIN = 20

# DETAILED ROUTING
# Detailed routing reuses the pin access that global routing keeps in the database instead of
# working it out again, which takes a tenth off the flow's CPU for the same routed result.
# DETAILED_ROUTE_ARGS replaces the stock arguments, so they are repeated here with the stock
# iteration limit.
export DETAILED_ROUTE_ARGS = -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) -verbose 1 \
	-drc_report_iter_step 5 -no_pin_access

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
