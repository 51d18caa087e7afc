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
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.45

# Signals route on M2 to M5 and leave M6 and M7 to the slice's top level. Global route put nothing
# on them anyway, and the detailed router then searches two layers fewer.
export MAX_ROUTING_LAYER = M5

# repair
export HOLD_SLACK_MARGIN = 10
export SKIP_LAST_GASP    = 1

# routing: 4 iterations reach 0 violations; the bound stops a layout that will not converge
export DETAILED_ROUTE_END_ITERATION = 10

# The router reuses the access points that global route computed, because nothing moves a cell
# in between once the repair after global route is skipped (it found nothing to repair).
export SKIP_INCREMENTAL_REPAIR = 1
export DETAILED_ROUTE_ARGS = -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) -no_pin_access -verbose 1 -drc_report_iter_step 5

# the stock metrics reports are not read, and each stage would time both corners again for them
export SKIP_REPORT_METRICS = 1

# per-corner slack, cell and flop counts for flow/run.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_figures.tcl

# timing repair after the tree, once port budgets follow it and the trees are balanced
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(FLOW_DIR)/post_cts.tcl
export RX_SDC_FILE      = $(FLOW_DIR)/constraint.sdc
