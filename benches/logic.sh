#!/usr/bin/env bash
# Bench `logic` (a command bench with no corners: the logic is digital). Runs, in $SIGNOFF_DIR:
#  1. the Icarus reset test of rtl/sspll_ctrl.sv (tests/logic/reset-test.sh, with
#     RESET_TEST_FIGURES=1), which prints
#       reset_unknowns      output bits of sspll_ctrl that are x or z at any clk edge after reset
#                           release (row logic_reset)
#       reset_value_errors  reads while rst_n is low (three of them) at which an output is off its
#                           reset value (row logic_reset_values)
#       reset_leave_pd_off  how many edges the sequencer's exit from PD lies off the 11th rising edge
#                           after release (row logic_reset_leave_pd)
#     whatever their values (the rows judge them), and fails the bench only if iverilog or vvp
#     fails, a result line is missing, or its negative control (an output forced to x) reads no
#     unknown;
#  2. the logic's self-checking bench with the loops closed around the loop model
#     (tests/logic/closed_bench.cpp, build/bin/logic_bench) on the model's parameters measured on
#     transistors at each corner (tests/cases/model/params-typ.txt, -slow.txt, -fast.txt, made by
#     benches/model-params.sh inside the bench `model`; their first lines name the run): every case
#     runs on each file, and the figures below are the sums over the three,
#     whose lines
#       failures        failed checks over every case (row logic_bench)
#       cal_fail_cases  cases where calibration can't succeed that ended in cal_fail (row logic_cal_fail)
#     are printed as they come. The binary is brought up to date by `make build/bin/logic_bench`
#     (one job; Verilator's C++ of the RTL through scripts/build-vl.sh), so the figures are those of
#     the RTL in the tree. A failed build, a missing binary, a case that could not run (the bench's
#     exit status) or a result line that is missing or not a whole number fails this bench.
# Figures (logic; the closed-loop bench's are the loop model's, not a circuit run):
#   the clean-clone CI run of commit 7b3088d (this bench in `signoff run signoff/sspll.toml`):
#     reset_unknowns = 0, reset_value_errors = 0, reset_leave_pd_off = 0; on the parameter files
#     then committed (typ and fast from the CI run of commit 29307d3, slow from before the lock
#     detector) failures = 1 of 3966 cases (grid_493.30 at slow), cal_fail_cases = 15.
#   The last run of the closed-loop bench, `build/bin/logic_bench` on the present files (those of
#     commit 568e942, which the bench model of that CI run made; the RTL and src/model/ as at
#     commit 098b9f7, unchanged since but for comments): failures = 111 in 110 of 3981 cases
#     (typ 1, slow 109, fast 0), cal_fail_cases = 15; the misses, the band search at slow, are in
#     tests/logic/closed_bench.cpp's header and notes/logic-search-slow-dummy.md.
# Cost: the closed-loop bench about 4 CPU-minutes in that CI run (3966 cases); 216.2 s user +
#   5.9 s sys (3.7 CPU-minutes) serial for 3945 cases on the files of commit 098b9f7; the run on
#   the present files not timed; the reset test's own time not logged.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
RESET_TEST_FIGURES=1 "$root/tests/logic/reset-test.sh" "$dir/reset-test" > "$dir/reset-test.out" ||
  { cat "$dir/reset-test.out" >&2; echo "logic: the reset test could not run" >&2; exit 1; }
for n in reset_unknowns reset_value_errors reset_leave_pd_off; do
  grep -qE "^$n = [0-9]+\$" "$dir/reset-test.out" || { cat "$dir/reset-test.out" >&2; echo "logic: no $n line from the reset test" >&2; exit 1; }
done
grep -E '^(reset_unknowns|reset_value_errors|reset_leave_pd_off) = ' "$dir/reset-test.out"

bin="$root/build/bin/logic_bench"
if ! make -s -j1 -C "$root" build/bin/logic_bench >"$dir/logic-bench-build.log" 2>&1; then
  cat "$dir/logic-bench-build.log" >&2
  echo "logic: building build/bin/logic_bench failed" >&2
  exit 1
fi
[ -x "$bin" ] || { echo "logic: $bin is missing" >&2; exit 1; }
rc=0
params=()
for c in typ slow fast; do
  f="$root/tests/cases/model/params-$c.txt"
  [ -r "$f" ] || { echo "logic: $f is missing" >&2; exit 1; }
  params+=("$f")
done
"$bin" "${params[@]}" >"$dir/logic-bench.log" 2>&1 || rc=$?
if [ "$rc" -ne 0 ]; then
  tail -20 "$dir/logic-bench.log" >&2
  echo "logic: logic_bench exited $rc (a case could not run)" >&2
  exit 1
fi
f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$dir/logic-bench.log")
c=$(sed -n 's/^cal_fail_cases = \([0-9][0-9]*\)$/\1/p' "$dir/logic-bench.log")
if [ -z "$f" ] || [ -z "$c" ]; then
  tail -20 "$dir/logic-bench.log" >&2
  echo "logic: a result line of logic_bench is missing" >&2
  exit 1
fi
grep -E '^(FAIL|miss:)' "$dir/logic-bench.log" >&2 || true
echo "failures = $f"
echo "cal_fail_cases = $c"
