# PRE_DETAIL_ROUTE_TCL of sspll_ctrl: the fillers (FILL_CELLS) placed before detailed routing, so
# that the detailed router routes around them and its DRC report (5_route_drc.rpt, which flow/run.sh
# counts) covers them. The stock flow (scripts/detail_route.tcl, left unedited) sources this hook
# after loading 5_1_grt.odb; its own fill step (scripts/fillcell.tcl) runs after routing as always
# and then finds no gap left to fill. global_connect ties the new fillers' VDD and VSS pins to the
# supply nets (the rules of the platform's pdn.tcl, stored in the database), as the stock final
# report does for fillers placed after routing.
if { ![info exists ::env(FILL_CELLS)] || [string trim $::env(FILL_CELLS)] eq "" } {
  error "pre_route_fill.tcl: FILL_CELLS is not set"
}
set block [ord::get_db_block]
set before [llength [$block getInsts]]
filler_placement $::env(FILL_CELLS)
global_connect
check_placement
set added [expr {[llength [$block getInsts]] - $before}]
if { $added <= 0 } {
  error "pre_route_fill.tcl: filler_placement placed no filler"
}
# Every filler must have its supply pins on the supply nets.
foreach inst [$block getInsts] {
  if { [lsearch -exact $::env(FILL_CELLS) [[$inst getMaster] getName]] < 0 } { continue }
  foreach it [$inst getITerms] {
    if { [$it getNet] eq "NULL" } {
      error "pre_route_fill.tcl: [$inst getName]/[[$it getMTerm] getName] is on no net"
    }
  }
}
puts "pre_route_fill: $added fillers placed before detailed routing ($::env(FILL_CELLS))"
