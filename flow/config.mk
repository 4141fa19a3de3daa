# ORFS design configuration of sspll_ctrl on ihp-sg13g2, in the shape of the platform's example
# ($FLOW_HOME/designs/ihp-sg13g2/gcd/config.mk). flow/run.sh passes it as DESIGN_CONFIG, with
# WORK_HOME under build/; each setting's reason is given beside it and in flow/run.sh's header.
SSPLL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SSPLL_ROOT := $(patsubst %/,%,$(dir $(SSPLL_FLOW_DIR)))

export DESIGN_NAME     = sspll_ctrl
export DESIGN_NICKNAME = sspll_ctrl
export PLATFORM        = ihp-sg13g2

# The RTL is SystemVerilog: yosys reads it through its built-in slang frontend.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(SSPLL_ROOT)/rtl/sspll_ctrl.sv
export SDC_FILE           = $(SSPLL_FLOW_DIR)/constraint.sdc
# The same SDC under a name of the project's own: the flow unsets SDC_FILE before POST_CTS_TCL.
export SSPLL_FLOW_SDC     = $(SSPLL_FLOW_DIR)/constraint.sdc

# Both Liberty corners in every OpenROAD step (the platform's SLOW_LIB_FILES, 1.08 V 125 C, and
# FAST_LIB_FILES, 1.32 V -40 C), so that setup is repaired at slow and hold at fast together.
export CORNERS = slow fast

# Floorplan and placement: a small block (2,197 cells from synthesis, 160 of them flops; about
# 2,130 placed, 28,000 um2, after the flow's buffer removal and repairs); 35 % of the core leaves
# room for the reset tree's and the hold repair's buffers and keeps routing easy. A placement
# density of 0.45 in place of 0.60 (a run by hand) left the router as many violations to clean
# (1,067 after its first pass against 922) at the same cost a pass, so 0.60 stays.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

# Routing tracks on the cells' grid (signoff help closing, ihp-sg13g2): the core's origin is snapped
# to the site (0.48) and the row (3.78 = 9 x 0.42), so tracks from the die's origin at 0.48 in x and
# 0.42 in y pass through the cells' pin columns and rows. Layer adjustment in flow/fastroute.tcl:
# 30 % on Metal3 to Metal5 and 80 % on Metal2, whose vertical tracks over the rows the pins' Via1
# stubs take; the long vertical wires go to Metal4, and the detailed router's first pass met 349
# violations in place of 829 on the same RTL (runs A and B0, notes/flow-route-cost.md).
export MAKE_TRACKS   = $(SSPLL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SSPLL_FLOW_DIR)/fastroute.tcl

# Clock tree: the Liberty's max fanout of 8 binds the tree's buffers too, so at most 8 sinks a
# cluster, and a buffer distance for the root's wire.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree in flow/post_cts.tcl (the SDC read again with the tree built), in
# place of the stock CTS repair; a hold margin so that the extracted result keeps positive hold.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SSPLL_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# Fillers without the platform's decap cells (sg13g2_decap_4, _8), as `signoff help closing` gives
# for ihp-sg13g2; in the LEF, fill_1 and fill_2 hold only the rows' Metal1 rails. The stock flow
# places them after detailed routing (scripts/fillcell.tcl); its PRE_DETAIL_ROUTE_TCL hook places
# them here before the router (flow/pre_route_fill.tcl), so that the router's DRC report covers
# them; the stock fill step then finds no gap and places none.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SSPLL_FLOW_DIR)/pre_route_fill.tcl
