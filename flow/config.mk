# flow/config.mk: ORFS design configuration of the SAR calibration logic (rtl/sar_cal.sv) on
# sg13g2_stdcell, platform ihp-sg13g2. Read by the stock flow ($FLOW_HOME/Makefile) through
# flow/run_flow.sh, which sets FLOW_DIR (this folder) and RTL_FILE.
# The settings follow `signoff help closing` (every kit, and the ihp-sg13g2 notes).

export DESIGN_NAME     = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM        = ihp-sg13g2

# SystemVerilog (typedef enum, always_ff): yosys's built-in slang front end
export VERILOG_FILES       = $(RTL_FILE)
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same path under a name of our own
export SAR_SDC             = $(FLOW_DIR)/constraint.sdc

# Two Liberty corners in one session, so that the flow repairs slow setup and fast hold
# (the platform's defaults: slow 1p08V_125C, fast 1p32V_m40C stdcell views)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold is repaired to +0.1 ns, so that the one-corner judgement keeps a margin
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# Floorplan: 111 cells, 1775 um2 (flow run of 2026-12-22 23:53 UTC). A fixed 150 um square
# die gives the core (inside the stock 17.5 um CORE_MARGIN for the TopMetal rings) room for
# one TopMetal stripe pair at 75.6 um pitch; a low density keeps routing short.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 22.5 22.5 127.5 127.5
export PLACE_DENSITY = 0.40

# Clock tree: Liberty's fanout limit of 8 binds the tree too (closing, ihp-sg13g2)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Port budgets follow the tree: the stock repair after CTS is replaced by POST_CTS_TCL,
# which marks the tree built, re-reads the SDC (propagated clock), repairs and re-legalises
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a
# global-route layer adjustment of 0.3 (closing, ihp-sg13g2)
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler without decaps, placed before detailed routing (the stock step after routing then
# finds no gap left)
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_detail_route.tcl

# no metal fill: the GDS is not the product here, the routed database and its timing are
export USE_FILL = 0
