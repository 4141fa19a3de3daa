#!/usr/bin/env bash
# Test of the log order of benches/lib/ngspice.sh's ngs_run: a deck that prints 3000 numbered lines
# and then has a `shell` child print one line of its own into the same log (as the oscillator
# bench's deck does with scripts/ngspice-cpu.awk) must leave every numbered line whole and in order
# and the child's line after the last of them. With ngspice's output in blocks (no stdbuf -oL) the
# child's line landed inside a numbered line (notes/osc-log-split.md). Usage:
# tests/lib/log-order-test.sh WORK_FOLDER (emptied first). Prints "log-order-test: passed" or
# "log-order-test: FAILED ..." and exits non-zero on failure.
set -euo pipefail
work=${1:?usage: tests/lib/log-order-test.sh WORK_FOLDER}
root=$(cd "$(dirname "$0")/../.." && pwd)
rm -rf "$work"; mkdir -p "$work/r"
work=$(cd "$work" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
source "$root/benches/lib/ngspice.sh"
fail() { echo "log-order-test: FAILED: $*"; exit 1; }
# the child's step, a script of its own (ngspice's control lines take ';' as a comment)
printf 'echo "child_done = 1"\n' > "$work/child.sh"
cat > "$work/r/t.sp" <<EOD
log order test
v1 a 0 1
r1 a 0 1k
.control
let k = 0
while k lt 3000
  echo "line \$&k of the deck, padded to a length of about forty"
  let k = k + 1
end
op
shell sh $work/child.sh
.endc
.end
EOD
ngs_spiceinit "$work/r"
ngs_run "$work/r" t > "$work/r/run.out" 2>&1 || fail "the run failed: $(head -3 "$work/r/run.out")"
awk 'BEGIN { want = 0 }
  /^line [0-9]+ of the deck/ { if ($0 != "line " want " of the deck, padded to a length of about forty") { print "line " NR ": " $0; bad = 1; exit } want++; next }
  /^child_done = 1$/ { if (want != 3000) { print "the child line came after " want " numbered lines"; bad = 1; exit } seen = 1; next }
  /line|child|forty/ { print "line " NR ": " $0; bad = 1; exit }
  END { if (!bad && !seen) { print "no child line"; bad = 1 } exit bad }' "$work/r/t.log" > "$work/r/check.txt" ||
  fail "$(cat "$work/r/check.txt")"
echo "log-order-test: passed"
