#!/usr/bin/env bash
# Bench `flow` (a command bench with no corners): the control logic rtl/sspll_ctrl.sv through the
# kit's stock OpenROAD flow (ORFS under $FLOW_HOME, which must be set; nothing under it is
# edited), then each Liberty corner's own slack read back from the finished layout. It runs, in
# $SIGNOFF_DIR (RUN below; build/flow without it; always under build/):
#  1. `make -f $FLOW_HOME/Makefile finish` with DESIGN_CONFIG = flow/config.mk and WORK_HOME =
#     RUN/orfs, emptied first: yosys (slang) synthesis, floorplan, placement, clock tree, global
#     routing, fillers (through the stock PRE_DETAIL_ROUTE_TCL hook, flow/pre_route_fill.tcl),
#     detailed routing, finish (extraction with OpenRCX, 6_final.odb, .sdc, .spef, .gds).
#     `make lvs` fails as installed and is not run.
#  2. flow/corner.tcl once for slow and once for fast: OpenROAD with that corner's Liberty alone
#     (the flow's own SLOW_LIB_FILES, FAST_LIB_FILES), 6_final.odb, 6_final.sdc (which carries the
#     5 % derate; checked) and 6_final.spef; the worst setup and hold slack, recovery and removal
#     included (logs RUN/readback-CORNER.log). The flow's finish report and 6_report.json give only
#     the worst over both loaded corners, hence this pass.
#  3. the violations: the detailed router's DRC report plus the antenna check after routing
#     (files below, at the end). The fillers (fill_1, fill_2: the rows' Metal1 rails alone) are
#     placed before detailed routing, so the router's report covers them (the stock flow would
#     place them after it); the flow's KLayout DRC (`make drc`) is not run.
# and prints
#   setup_slack_slow_ns, hold_slack_slow_ns    slow corner, 1.08 V 125 C (rows flow_setup_slow, flow_hold_slow)
#   setup_slack_fast_ns, hold_slack_fast_ns    fast corner, 1.32 V -40 C (rows flow_setup_fast, flow_hold_fast)
#   violations                                 routing DRC + antenna nets (row flow_routed)
# A missing tool (make, openroad, yosys, klayout) or platform, a failed flow step, a missing or
# unread report, an unparsed number or a disagreement between a report and the flow's metrics fails
# the bench (exit 1) before any figure is printed.
#
# Settings (flow/config.mk, flow/constraint.sdc; reasons there too):
#   SYNTH_HDL_FRONTEND = slang      the RTL is SystemVerilog
#   CORNERS = slow fast             the flow repairs one corner otherwise: setup at slow and hold at
#                                   fast are repaired in the same session
#   CORE_UTILIZATION 35, PLACE_DENSITY 0.60   room for the reset tree and hold buffers; a density of
#                                   0.45 did not ease routing (notes/flow-route-cost.md)
#   MAKE_TRACKS (flow/make_tracks.tcl)   tracks on the cells' grid, 0.48 in x and 0.42 in y on Metal1
#                                   to Metal5 (the platform's miss it; the core's origin is snapped
#                                   to the site and the row, so the pins' columns fall on them)
#   FASTROUTE_TCL (flow/fastroute.tcl)   layer adjustment 0.3 on Metal3 to Metal5 and 0.8 on Metal2:
#                                   the pins' Via1 stubs take many of Metal2's vertical tracks over
#                                   the rows, and the long vertical wires then go to Metal4; the
#                                   router's first pass met 349 violations in place of 829 and its
#                                   passes cost 474 CPU s in place of 891 (runs A, B0 on the same
#                                   RTL, notes/flow-route-cost.md)
#   PRE_DETAIL_ROUTE_TCL (flow/pre_route_fill.tcl)   the fillers placed before detailed routing, so
#                                   that its DRC report covers them (signoff help closing); the
#                                   router then costs about 125 CPU s more (runs A and F3)
#   CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100   the Liberty's fanout limit of 8 binds the tree too
#   SKIP_CTS_REPAIR_TIMING 1, POST_CTS_TCL (flow/post_cts.tcl)   repair after the tree with the SDC
#                                   read again and the clock propagated (SSPLL_FLOW_SDC: the flow has
#                                   unset SDC_FILE by then)
#   HOLD_SLACK_MARGIN 0.1, SETUP_SLACK_MARGIN 0.1   margins so that the extracted result stays positive
#   FILL_CELLS sg13g2_fill_1 sg13g2_fill_2   no decap cells (signoff help closing, ihp-sg13g2)
#   NUM_CORES 2 (FLOW_CORES)        the project's cap on OpenROAD and ABC threads
#   SDC: clk 8 ns; 5 % derate (-early 0.95 -late 1.05); data ports 20 % of the period (-max), -min 0;
#   rst_n a false path into the two synchroniser flops only; the synchronised reset's recovery and
#   removal at its ~160 clears timed like data, its net buffered by the flow.
#
# Figures (run F3: `signoff sim signoff/sspll.toml flow -j 1 --out build/flow-final` at commit
# 0071062, folder build/flow-final/spec/flow/typ; the flow's routed layout with its OpenRCX
# parasitics, 5 % derate, 125 MHz; every row met):
#   setup_slack_slow_ns = 1.7706   at code[3]/D from net[0] (the reset's worst recovery 5.398 at
#                                  band_ovr[3])
#   hold_slack_slow_ns  = 0.2948   at rst_sync[1]/D (worst removal 0.925)
#   setup_slack_fast_ns = 3.6136   at the port reg_rdata[4] from reg_addr[2] (the read mux)
#   hold_slack_fast_ns  = 0.1233   at dn_q/D from the port dec_dn, -min 0 (the flow's hold margin
#                                  is 0.1; worst removal 0.356)
#   violations          = 0        0 routing (fillers included), 0 antenna nets
# The block: 2,097 cells from synthesis (160 flops); 26,035 um2 of cells placed at 35 % of the
# core, and 13,734 fillers.
# Cost of run F3: 1095 CPU seconds (user 1044 + sys 50 of the whole tree, /usr/bin/time around
# signoff sim), 673 s of wall time; detailed routing 740 CPU s of it (pin access 164, six passes
# 612: 349, 141, 98, 1, 1, 0 violations), global routing 148.
# Before (notes/flow-route-cost.md): run B0 (flow/run.sh with the settings of 220fb1c, Metal2 at
# 0.3 and the fillers after routing, on the same RTL; build/base0) cost 1338 CPU s, its router's
# passes 891 s (829, 483, 350, 6, 0 violations), with setup slow 1.6617, hold slow 0.2947, setup
# fast 3.5853, hold fast 0.1244 ns, violations 0. Runs F1 and F2 (an older RTL of 2,197 cells)
# cost 1485 and 1373 CPU s.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
fail() { echo "flow: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set (the stock OpenROAD flow's folder)"

out=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
case "$out/" in "$root"/build/*) ;; *) fail "the run folder $out is not under $root/build" ;; esac
mkdir -p "$out"

for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || fail "no ihp-sg13g2 platform under FLOW_HOME=$FLOW_HOME"
[ -r "$FLOW_HOME/Makefile" ] || fail "no stock flow Makefile under FLOW_HOME=$FLOW_HOME"

# The flow, fresh: WORK_HOME (logs, objects, reports, results) under the run folder, make run from
# there (OpenRCX writes a scratch file into the current folder), 2 threads for OpenROAD and ABC.
work="$out/orfs"
rm -rf "$work"
mkdir -p "$work"
orfs=(make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}"
      OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)")
echo "# flow: ${orfs[*]} finish (log: $out/flow.log)"
if ! (cd "$work" && "${orfs[@]}" finish) >"$out/flow.log" 2>&1; then
  tail -40 "$out/flow.log" >&2
  fail "the stock flow failed (log: $out/flow.log)"
fi
logs="$work/logs/ihp-sg13g2/sspll_ctrl/base"
reports="$work/reports/ihp-sg13g2/sspll_ctrl/base"
results="$work/results/ihp-sg13g2/sspll_ctrl/base"
for f in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$results/6_final.gds"; do
  [ -s "$f" ] || fail "the flow left no $f"
done
# The derate must have reached the final SDC that the read-back times with.
grep -q 'set_timing_derate' "$results/6_final.sdc" || fail "6_final.sdc carries no set_timing_derate"
grep -E 'set_timing_derate' "$results/6_final.sdc" | sed 's/^/# 6_final.sdc: /'

# Each corner's own slack: one OpenROAD pass a corner with that corner's Liberty alone, the
# Liberty files named by the flow's own variables (SLOW_LIB_FILES, FAST_LIB_FILES).
libs_of() {
  (cd "$work" && "${orfs[@]}" --no-print-directory "print-$1") 2>/dev/null |
    sed -n "s/^$1: *//p" | sed 's/ *$//'
}
declare -A setup hold
for corner in slow fast; do
  var=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  libs=$(libs_of "$var")
  [ -n "${libs// /}" ] || fail "the flow names no $var"
  log="$out/readback-$corner.log"
  if ! SSPLL_CORNER=$corner SSPLL_LIBS="$libs" SSPLL_ODB="$results/6_final.odb" \
       SSPLL_SDC="$results/6_final.sdc" SSPLL_SPEF="$results/6_final.spef" \
       openroad -no_init -threads "${FLOW_CORES:-2}" -exit "$root/flow/corner.tcl" >"$log" 2>&1; then
    tail -20 "$log" >&2
    fail "the $corner read-back failed (log: $log)"
  fi
  s=$(sed -n 's/^readback setup_slack_ns = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "$log")
  h=$(sed -n 's/^readback hold_slack_ns = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "$log")
  [ -n "$s" ] && [ -n "$h" ] || fail "no slack figure in $log"
  setup[$corner]=$s
  hold[$corner]=$h
  echo "# $corner: $libs"
done

# Violations: the detailed router's final DRC report (reports/.../5_route_drc.rpt, one
# "violation type:" line each) and the antenna check after routing (check_antennas, which writes
# reports/.../drt_antennas.log and records detailedroute__antenna__violating__nets in
# logs/.../5_2_route.json; the route step checks twice, and the last record is that final check).
# The report's DRC count must equal the metric detailedroute__route__drc_errors, and an antenna
# report with content must not come with a count of 0: a disagreement fails the bench.
drc="$reports/5_route_drc.rpt"
ant="$reports/drt_antennas.log"
metrics="$logs/5_2_route.json"
[ -f "$drc" ] || fail "no routing DRC report $drc"
[ -f "$ant" ] || fail "no antenna report $ant"
[ -s "$metrics" ] || fail "no route metrics $metrics"
metric() {
  local v
  v=$(sed -n "s/^[[:space:]]*\"$1\": *\([0-9][0-9]*\),\{0,1\}[[:space:]]*\$/\1/p" "$metrics" | tail -1)
  [[ $v =~ ^[0-9]+$ ]] || fail "no whole number for $1 in $metrics"
  echo "$v"
}
is_count() { [[ $1 =~ ^[0-9]+$ ]]; }
ndrc=$(grep -c '^violation type:' "$drc" || true)
mdrc=$(metric detailedroute__route__drc_errors)
nant=$(metric detailedroute__antenna__violating__nets)
is_count "$ndrc" && is_count "$mdrc" && is_count "$nant" || fail "a violation count was not read"
[ "$ndrc" -eq "$mdrc" ] || fail "$drc lists $ndrc violations, $metrics counts $mdrc"
if [ "$nant" -eq 0 ] && [ -s "$ant" ]; then fail "$ant is not empty, but $metrics counts 0 antenna nets"; fi
echo "# violations: $ndrc routing (5_route_drc.rpt), $nant antenna nets (drt_antennas.log, 5_2_route.json)"

echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "violations = $((ndrc + nant))"
# This bench's own CPU time: user and system time of every program it waited for (the stock flow's
# make and all it ran, and the two corner passes), from bash's times
# (times written to a file first: in a pipe it would run in a subshell, which has no children)
times > "$out/times.txt"
awk '{ for (i = 1; i <= NF; i++) { split($i, t, /[ms]/); s += t[1] * 60 + t[2] } } END { printf "cpu_s = %.1f\n", s }' "$out/times.txt"
