# Per-corner read-back of sspll_ctrl's finished layout (flow/run.sh runs it once a corner).
# The flow's finish report gives the worst slack over its two loaded corners only; this pass loads
# ONE corner's Liberty (SSPLL_LIBS), the final database (6_final.odb), the final SDC (6_final.sdc,
# with the 5 % derate and the propagated clock) and the flow's extracted parasitics (6_final.spef,
# OpenRCX with the platform's rules), and prints that corner's worst setup and hold slack (recovery
# and removal included) as "readback NAME = VALUE" lines for run.sh.
foreach var {SSPLL_CORNER SSPLL_LIBS SSPLL_ODB SSPLL_SDC SSPLL_SPEF} {
  if { ![info exists ::env($var)] || $::env($var) eq "" } {
    error "corner.tcl: $var is not set"
  }
}
foreach f [concat $::env(SSPLL_LIBS) [list $::env(SSPLL_ODB) $::env(SSPLL_SDC) $::env(SSPLL_SPEF)]] {
  if { ![file readable $f] } { error "corner.tcl: $f is not readable" }
}
foreach lib $::env(SSPLL_LIBS) { read_liberty $lib }
read_db $::env(SSPLL_ODB)
read_sdc $::env(SSPLL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SSPLL_SPEF)

puts "# corner $::env(SSPLL_CORNER): [llength $::env(SSPLL_LIBS)] Liberty file(s)"
report_parasitic_annotation
# Constraint checks (unconstrained endpoints, unclocked registers, loops) for the log.
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
foreach {name value} [list setup $setup hold $hold] {
  # No path at all leaves the worst slack at the timer's infinity: that is a failure, not a pass.
  if { abs($value) > 1e-3 } { error "corner.tcl: no $name path was timed (slack $value s)" }
}
puts [format "readback setup_slack_ns = %.4f" [expr {$setup * 1e9}]]
puts [format "readback hold_slack_ns = %.4f" [expr {$hold * 1e9}]]
