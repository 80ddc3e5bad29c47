#-------------------------------------------------------------------------------
# config.mk   stock flow settings of the control logic
#-------------------------------------------------------------------------------

#---- design -------------------------------------------------------------------
export DESIGN_NAME        = sumloc_ctrl
export DESIGN_NICKNAME    = sumloc_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(SUMLOC_ROOT)/rtl/*.sv))
export SDC_FILE           = $(SUMLOC_ROOT)/flow/sumloc_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

#---- corners ------------------------------------------------------------------
# The flow repairs the slow and the fast corner together, with a hold margin
# for the gap between its estimate and the routed extraction.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.10

#---- floorplan and placement --------------------------------------------------
# Padding and a low density keep the Via1 landings of neighbouring pins apart
# on Metal2, where detailed routing otherwise spent six minutes a pass.
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS        = $(SUMLOC_ROOT)/flow/tracks.tcl

#---- clock tree ---------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

#---- routing ------------------------------------------------------------------
export FASTROUTE_TCL      = $(SUMLOC_ROOT)/flow/fastroute.tcl

# plain fillers, no decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

#---- reports ------------------------------------------------------------------
# flow.py times the routed layout itself, so the stages' own reports are skipped.
export SKIP_REPORT_METRICS = 1
