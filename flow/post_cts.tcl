# POST_CTS_TCL of sspll_ctrl: the timing repair after the clock tree, in place of the stock one
# (SKIP_CTS_REPAIR_TIMING = 1). The stock CTS step repairs timing with the SDC as it stood before
# the tree; here the SDC is read again with ::clock_tree_built set, so that the clock is propagated
# through the built tree (and the reset tree's buffers) before setup and hold are repaired at both
# corners (CORNERS = slow fast). The flow has unset SDC_FILE by this step, so config.mk passes the
# SDC's path as SSPLL_FLOW_SDC.
if { ![info exists ::env(SSPLL_FLOW_SDC)] || ![file readable $::env(SSPLL_FLOW_SDC)] } {
  error "post_cts.tcl: SSPLL_FLOW_SDC is not set or not readable"
}
set ::clock_tree_built 1
source $::env(SSPLL_FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
set result [catch { detailed_placement } msg]
if { $result != 0 } {
  error "post_cts.tcl: detailed placement after the repair failed: $msg"
}
check_placement -verbose
estimate_parasitics -placement
report_worst_slack -max
report_worst_slack -min
