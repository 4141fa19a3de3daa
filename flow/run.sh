#!/usr/bin/env bash
# Bench `flow` (HEADER TO COME)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
fail() { echo "flow: $*" >&2; exit 1; }

out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
case "$out/" in "$root"/build/*) ;; *) fail "the run folder $out is not under $root/build" ;; esac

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
