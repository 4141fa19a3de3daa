#!/usr/bin/env bash
# Bench `logic` (a command bench with no corners: the logic is digital): the Icarus reset test of
# rtl/sspll_ctrl.sv (tests/logic/reset-test.sh, run in $SIGNOFF_DIR), which prints
#   reset_unknowns  output bits of sspll_ctrl that are x or z at any clk edge after reset release
# and exits non-zero if iverilog or vvp fails, a result line is missing, or its negative control
# (an output forced to x) reads no unknown. The self-checking bench with the loops closed around
# the loop model (failures, cal_fail_cases) is not built yet: the directed Icarus bench
# tests/logic/ctrl-tb.sh, whose oscillator is a rough model written into the testbench, runs in
# `make test` and prints its counts under other names, which no row judges.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
"$root/tests/logic/reset-test.sh" "$dir/reset-test" | grep -E '^(reset_unknowns|reset_value_errors) = '
