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
#   5.9 s sys (3.7 CPU-minutes) serial for 3945 cases on the files of commit 098b9f7; on the
#   present files, the three files side by side (one logic_bench a file, this script by hand in
#   build/meas/logic2 on a machine of 8 cores loaded 10 to 15): 490.3 s user + 8.7 s sys (8.3
#   CPU-minutes, the reset test and the build included) in 594 s of wall time, failures 1 / 110 / 0
#   on the typ / slow / fast files (111 in all, the same as the serial run on the three at once),
#   cal_fail_cases 5 a file. The bench prints its own CPU time as cpu_s.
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
# The three corners' files side by side, one logic_bench a file (each case on a file depends on
# that file alone: its seeds are fixed per case, never drawn from the order), so the bench's wall
# time is a third of the serial run's and its CPU time the same; the failures and cal_fail cases
# are summed over the three runs, and each run's own lines are kept in logic-bench-CORNER.log.
pids=()
for c in typ slow fast; do
  f="$root/tests/cases/model/params-$c.txt"
  [ -r "$f" ] || { echo "logic: $f is missing" >&2; exit 1; }
  "$bin" "$f" >"$dir/logic-bench-$c.log" 2>&1 &
  pids+=($!)
done
rc=0
for k in 0 1 2; do wait "${pids[k]}" || rc=$?; done
fsum=0; csum=0; nsum=0
for c in typ slow fast; do
  log=$dir/logic-bench-$c.log
  if [ "$rc" -ne 0 ]; then tail -20 "$log" >&2; fi
  f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  k=$(sed -n 's/^cal_fail_cases = \([0-9][0-9]*\)$/\1/p' "$log")
  n=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$log")
  if [ -z "$f" ] || [ -z "$k" ] || [ -z "$n" ]; then
    tail -20 "$log" >&2
    echo "logic: a result line of logic_bench on the $c file is missing" >&2
    exit 1
  fi
  grep -E '^(FAIL|miss:)' "$log" | sed "s/^/$c: /" >&2 || true
  echo "# logic_bench on the $c file: failures = $f, cal_fail_cases = $k, cases = $n" >&2
  fsum=$((fsum + f)); csum=$((csum + k)); nsum=$((nsum + n))
done
[ "$rc" -eq 0 ] || { echo "logic: logic_bench exited $rc (a case could not run)" >&2; exit 1; }
echo "# logic_bench in all: $nsum cases" >&2
echo "failures = $fsum"
echo "cal_fail_cases = $csum"
# This bench's own CPU time (the reset test, the build and the three logic_bench runs: user and
# system time of every program it waited for, from bash's times)
# (times written to a file first: in a pipe it would run in a subshell, which has no children)
times > "$dir/times.txt"
awk '{ for (i = 1; i <= NF; i++) { split($i, t, /[ms]/); s += t[1] * 60 + t[2] } } END { printf "cpu_s = %.1f\n", s }' "$dir/times.txt"
