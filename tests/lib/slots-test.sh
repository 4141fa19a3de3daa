#!/usr/bin/env bash
# Test of the run slots of benches/lib/ngspice.sh (NGS_SLOTS=FOLDER:N): six runs of a tiny deck
# started at once under N = 2 must never be more than 2 at a time, each must finish with its .cpu
# line, and a malformed NGS_SLOTS must fail the run. Each deck, inside its ngspice run, counts the
# runs in a shared folder of markers (its own among them), records that count, holds for 1 s and
# takes its marker away; the largest recorded count is the most runs that were inside ngspice at
# once. Usage: tests/lib/slots-test.sh WORK_FOLDER (emptied first). Prints "slots-test: passed" or
# "slots-test: FAILED ..." and exits non-zero on failure.
set -euo pipefail
work=${1:?usage: tests/lib/slots-test.sh WORK_FOLDER}
root=$(cd "$(dirname "$0")/../.." && pwd)
rm -rf "$work"; mkdir -p "$work/active"
work=$(cd "$work" && pwd)
# the marker step, a script of its own (ngspice's control lines take ';' as a comment)
cat > "$work/mark.sh" <<'EOD'
touch "$1/active/$2"
ls "$1/active" | wc -l >> "$1/counts"
sleep 1
rm -f "$1/active/$2"
EOD
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
source "$root/benches/lib/ngspice.sh"
fail() { echo "slots-test: FAILED: $*"; exit 1; }
for k in 1 2 3 4 5 6; do
  mkdir -p "$work/r$k"
  cat > "$work/r$k/t.sp" <<EOD
slots test run $k
v1 a 0 1
r1 a 0 1k
.control
shell sh $work/mark.sh $work $k
op
print v(a)
.endc
.end
EOD
  ngs_spiceinit "$work/r$k"
done
export NGS_SLOTS="$work/slots:2"
pids=()
for k in 1 2 3 4 5 6; do ngs_run "$work/r$k" t > "$work/r$k/run.out" 2>&1 & pids+=($!); done
rc=0; for p in "${pids[@]}"; do wait "$p" || rc=1; done
[ "$rc" -eq 0 ] || fail "a run under NGS_SLOTS=...:2 failed ($(cat "$work"/r*/run.out | head -3))"
[ "$(wc -l < "$work/counts")" -eq 6 ] || fail "expected 6 recorded counts, got $(wc -l < "$work/counts")"
most=$(sort -n "$work/counts" | tail -1)
[ "$most" -le 2 ] || fail "$most runs were inside ngspice at once with 2 slots"
for k in 1 2 3 4 5 6; do
  grep -qE '^[0-9.]+ [0-9.]+ [0-9.]+$' "$work/r$k/t.cpu" || fail "run $k has no .cpu line"
done
for bad in "$work/slots" "$work/slots:0" "$work/slots:x"; do
  if NGS_SLOTS=$bad ngs_run "$work/r1" t > "$work/bad.out" 2>&1; then fail "NGS_SLOTS='$bad' did not fail the run"; fi
  grep -q "error: NGS_SLOTS=" "$work/bad.out" || fail "NGS_SLOTS='$bad' failed without saying why"
done
echo "slots-test: passed (at most $most of 6 runs at once with 2 slots)"
