#!/usr/bin/env bash
# Directed bench of rtl/sspll_ctrl.sv around the crude behavioural macro model written in
# tests/logic/ctrl_tb.sv: compiles with iverilog -g2012, runs with vvp, prints
# "directed_failures = N" and "directed_cal_fail_cases = N", with each failed check listed (a
# failed check is a listed miss: it is printed and does not fail the script). Exits non-zero if
# iverilog or vvp fails or either result line is missing, since then the bench did not run.
# (The rows logic_bench and logic_cal_fail judge the bench with the loops closed around the loop
# model, tests/logic/closed_bench.cpp, built as build/bin/logic_bench and run by the bench `logic`,
# benches/logic.sh, on the three corner parameter files; these directed counts are not theirs.)
# Build and run files go to build/logic/ctrl-tb/ (or $1 if given).
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/logic/ctrl-tb}
mkdir -p "$out" || { echo "ctrl-tb: cannot make $out" >&2; exit 1; }
command -v iverilog >/dev/null || { echo "ctrl-tb: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "ctrl-tb: vvp not found" >&2; exit 1; }
if ! iverilog -g2012 -Wall -o "$out/ctrl_tb.vvp" "$root/tests/logic/ctrl_tb.sv" \
     "$root/rtl/sspll_ctrl.sv" >"$out/compile.log" 2>&1; then
  cat "$out/compile.log" >&2
  echo "ctrl-tb: iverilog failed" >&2
  exit 1
fi
if ! vvp -n "$out/ctrl_tb.vvp" >"$out/run.log" 2>&1; then
  cat "$out/run.log" >&2
  echo "ctrl-tb: vvp failed" >&2
  exit 1
fi
f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/run.log")
c=$(sed -n 's/^cal_fail_cases = \([0-9][0-9]*\)$/\1/p' "$out/run.log")
if [ -z "$f" ] || [ -z "$c" ]; then
  cat "$out/run.log" >&2
  echo "ctrl-tb: result line missing" >&2
  exit 1
fi
grep '^FAIL' "$out/run.log" || true
echo "directed_failures = $f"
echo "directed_cal_fail_cases = $c"
