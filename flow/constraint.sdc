# Constraints of sspll_ctrl (rtl/sspll_ctrl.sv) for the stock OpenROAD flow (flow/run.sh).
# clk is clk125, the reference divided by 4 in the analog macro: 125 MHz, 8 ns.
current_design sspll_ctrl

set clk_name clk
set clk_port_name clk
set clk_period 8.0
# Ports: 20 % of the period outside the block on each side, as in the platform's example design.
# The inputs come from flops on the same clock (dec_up and dec_dn from the macro's retiming flop,
# the register bus from its master) and the outputs go to the macro's switches and to the bus.
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]
create_clock -name $clk_name -period $clk_period $clk_port

# After the clock tree is built (::clock_tree_built, set by flow/post_cts.tcl before it reads this
# file again), the clock is timed through the tree; 6_final.sdc carries the propagated clock too.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# Derate: 5 % on every cell and net delay, late paths slower and early paths faster, at each
# Liberty corner (the specification's "5% derate"); write_sdc carries it into 6_final.sdc.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The outside: inputs driven by a kit buffer (drive 4), outputs loaded by 10 fF (the macro's
# switch gates and a short wire; the Liberty's unit is pF).
set non_clock_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $non_clock_inputs
set_load 0.010 [all_outputs]

# Input ports, rst_n too: -max 20 % of the period. -min 0: an outside flop on the same clock may
# change its output right at the edge, so hold at the input flops is repaired against the clock
# tree's latency rather than assumed by a budget. rst_n gets the same budget so that every path
# from it is timed, and the exception below then removes only its paths into the synchroniser.
set_input_delay -max [expr {$clk_period * $clk_io_pct}] -clock $clk_name $non_clock_inputs
set_input_delay -min 0.0 -clock $clk_name $non_clock_inputs
set_output_delay -max [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
set_output_delay -min 0.0 -clock $clk_name [all_outputs]

# --- Reset ------------------------------------------------------------------------------------
# rst_n is asynchronous to clk: it asserts at once and is released through the two-flop
# synchroniser rst_sync[1:0], whose output rst_i_n clears every other flop (about 160 clears).
#
# (1) The port rst_n reaches only the clears of the synchroniser's two flops. Its release there
#     may fall anywhere in the clock cycle, so no recovery or removal check from the port can be
#     met or means anything: the first stage (D = 1) may go metastable and has a full cycle to
#     settle before the second stage samples it, and the second stage's D is the first stage's
#     output, still 0 at release, so its own clear's release can't change its output. Hence a
#     false path from rst_n to those two flops alone (both take rst_n on their clears, so "the
#     synchroniser" is both stages). A path from rst_n to any other flop (an RTL change that used
#     rst_n directly) stays timed against the port's budget above.
#     The two clear pins are named by the flops' instances (rst_sync[0], rst_sync[1] after
#     synthesis; a tie cell for the first stage's D shares the prefix and has no RESET_B).
set rst_sync_clears [get_pins {rst_sync*/RESET_B}]
if { [llength $rst_sync_clears] != 2 } {
  error "constraint.sdc: [llength $rst_sync_clears] pins match rst_sync*/RESET_B, not the synchroniser's two clears"
}
# Exception: rst_n's release into the synchroniser is resolved by the synchroniser itself.
set_false_path -from [get_ports rst_n] -to $rst_sync_clears
#
# (2) rst_i_n, the synchroniser's output, is released on a clock edge (a flop's clock-to-Q), so
#     its recovery and removal at the ~160 clears are timed like data (OpenSTA's recovery/removal
#     checks, on by default): recovery like setup and removal like hold, at each corner. No exception is set on it: the flow's repair_design buffers
#     the net into a tree (the Liberty's fanout limit of 8) and repair_timing fixes its recovery
#     and removal like any setup and hold path.
