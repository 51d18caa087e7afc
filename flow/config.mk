# rx_digital on the stock ORFS flow for asap7; flow/run.py passes DESIGN_CONFIG and WORK_HOME
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM         = asap7
export DESIGN_NAME      = rx_digital
export DESIGN_NICKNAME  = rx_digital
export VERILOG_FILES    = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE         = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner, timing and repair at both
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# repair
export HOLD_SLACK_MARGIN = 10
export SKIP_LAST_GASP    = 1

# routing: 6 iterations reach 0 violations; the bound stops a layout that will not converge
export DETAILED_ROUTE_END_ITERATION = 10

# per-corner slack, cell and flop counts for flow/run.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_figures.tcl

# timing repair after the tree, once port budgets follow it and the trees are balanced
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(FLOW_DIR)/post_cts.tcl
export RX_SDC_FILE      = $(FLOW_DIR)/constraint.sdc
