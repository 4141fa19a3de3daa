#!/usr/bin/env bash
# Icarus reset test of rtl/sspll_ctrl.sv: compiles tests/logic/reset_test.sv with iverilog -g2012,
# runs it with vvp and prints "reset_unknowns = N" (output bits of sspll_ctrl that are x or z at
# any clk edge after a reset asserted from an all-x start and released), "reset_value_errors = N"
# and "reset_leave_pd_cycles = N" (the rising edge after the release at which pd falls: the
# sequencer has left PD; the test's header says why 11). Exits non-zero if iverilog or vvp fails,
# if a line of the test's result is missing, if the test's own negative control (pd forced to x)
# does not read a non-zero count, if N or the reset-value errors are not 0, or if the sequencer
# leaves PD at another edge than the test's expected one.
# Build and run files go to build/logic/reset-test/ (or $1 if given). $2, if given, is the RTL
# file to test in place of rtl/sspll_ctrl.sv (a scratch copy, to show that the test fails).
# With RESET_TEST_FIGURES=1 (the sign-off bench `logic`) it prints the same lines and
# "reset_leave_pd_off = N" (|leave-PD edge - expected edge|) and exits 0 once all of them are
# measured, whatever they are: there the rows judge the figures, and only a test that could not
# run (a tool failure, a missing line, a negative control that reads nothing) exits non-zero.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/logic/reset-test}
mkdir -p "$out" || { echo "reset-test: cannot make $out" >&2; exit 1; }
rtl=${2:-$root/rtl/sspll_ctrl.sv}
tb=$root/tests/logic/reset_test.sv

command -v iverilog >/dev/null || { echo "reset-test: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null || { echo "reset-test: vvp not found" >&2; exit 1; }

run_one() {  # name, extra iverilog flags...
  local name=$1; shift
  if ! iverilog -g2012 -Wall "$@" -o "$out/$name.vvp" "$tb" "$rtl" >"$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log" >&2
    echo "reset-test: iverilog failed ($name)" >&2
    return 1
  fi
  if ! vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1; then
    cat "$out/$name.log" >&2
    echo "reset-test: vvp failed ($name)" >&2
    return 1
  fi
}

run_one reset || exit 1
run_one negative -DNEGATIVE_CONTROL || exit 1

u=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
v=$(sed -n 's/^reset_value_errors = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
l=$(sed -n 's/^reset_leave_pd_cycles = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
le=$(sed -n 's/^reset_leave_pd_expected = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
c=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$out/negative.log")
if [ -z "$u" ] || [ -z "$v" ] || [ -z "$l" ] || [ -z "$le" ]; then
  cat "$out/reset.log" >&2
  echo "reset-test: result line missing" >&2
  exit 1
fi
if [ -z "$c" ] || [ "$c" -eq 0 ]; then
  echo "reset-test: negative control read ${c:-no line}; the count does not see an unknown output" >&2
  exit 1
fi
grep '^reset value error' "$out/reset.log" >&2
echo "reset_unknowns = $u"
echo "reset_value_errors = $v"
echo "reset_leave_pd_cycles = $l (expected $le)"
echo "negative_control_unknowns = $c"
echo "reset_leave_pd_off = $(( l > le ? l - le : le - l ))"
[ "${RESET_TEST_FIGURES:-0}" = 1 ] && exit 0
[ "$u" -eq 0 ] && [ "$v" -eq 0 ] && [ "$l" -eq "$le" ] && exit 0
# a failed test says so in words (the planted fault logic_state_reset runs this script as its
# command and looks for this line) and exits non-zero
echo "reset-test: FAILED: $u unknown outputs, $v reset value errors, PD left at edge $l (expected $le)"
exit 1
