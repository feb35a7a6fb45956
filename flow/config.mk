# gigtick logic on the stock ihp-sg13g2 platform
# GT_ROOT and GT_TOP come from flow/run.sh.
export DESIGN_NAME     = $(GT_TOP)
export DESIGN_NICKNAME = gigtick_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(GT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GT_ROOT)/flow/constraint.sdc

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair at both corners, so hold is fixed against the fast Liberty and setup against the slow.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid: Metal1 to Metal5 on 0.48 by 0.42.
export MAKE_TRACKS   = $(GT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(GT_ROOT)/flow/fastroute.tcl

# Decap cells left out of the fill: they leak in power-down.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 0

# The post-route-estimate repair crashed in incremental global routing (DRT-9419 on an
# inserted buffer), so timing is repaired after the clock tree only; routed STA judges the rest.
export SKIP_INCREMENTAL_REPAIR = 1
