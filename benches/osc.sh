#!/usr/bin/env bash
# Bench `osc` (a command bench): the oscillator on the loop's own tank loads, its 16 band codes at
# benches/osc.sp's points (each code's band edges, 0.25 and 0.95 V, and up to three more points for
# a code that reaches 16 GHz between them), in three ngspice runs side by side.
#   benches/osc.sh   (with the sign-off environment: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
#                     SIGNOFF_CORNER; by hand, one deck at a time: benches/vco/osc_bands.sh)
# What it runs: benches/osc.sp, whole (its header gives the circuit, the loads, each point's start
# and window and the rule of its points), cut into the three streams of benches/lib/oscdecks.sh
# (codes 0 3 6 9 12 15, 1 4 7 10 13 and 2 5 8 11 14: the bands that reach 16 GHz lie next to each
# other and so fall into different streams), each an ngspice run of its own through
# benches/lib/ngspice.sh (one thread, the kit's OSDI models, a run slot where NGS_SLOTS is set) in
# $SIGNOFF_DIR/osc-K. Every point starts from the circuit's own operating point, so a code reads
# the same in any stream: the three runs print the oscpt lines that one run of the whole deck
# printed, to the digit (below). The lines go to $SIGNOFF_DIR/run.log in code order, and
# build/bin/sspll-measure osc reads them and prints the bench's figures (f_low_ghz, f_high_ghz,
# overlap_mhz, the 16 GHz bands and their slopes, amp_min_v, points).
# Why three runs and not one: the planted fault vco_bank_units reruns this bench at typ alone after
# the rest of the sign-off, where one run of the whole deck (about 600 CPU-s) was the CI run's tail
# with seven cores idle; three take about a third of its wall time.
# cpu_s: the three runs' CPU seconds (ngspice's user + sys, benches/lib/ngspice.sh) and the
# measurement's.
# Figures: those of benches/osc.sp's header, to the digit. The clean-clone CI run of commit de78cad
# read f_low_ghz 14.597 / 13.981 / 15.284, f_high_ghz 17.361 / 16.710 / 18.011 and overlap_mhz
# 164.6 / 113.4 / 191.4 at typ / slow / fast, as the CI runs of commits f6fa595 and 5554fab (the
# deck whole, one ngspice run); cpu_s 727.3 / 771.5 / 805.7 (849.7 / 903 / 978.6 then, the machine
# faster at this run's hour: README, "What the sign-off costs"); its planted fault's rerun at typ
# 585 CPU-s in about 3.7 minutes. Before it, at typ by hand (`signoff sim signoff/sspll.toml osc
# --corner typ`, run folder build/h-osc4): the 36 oscpt lines those of the CI run of commit
# 5554fab, diff empty; 753.6 CPU-s, 286 s of wall time, nothing else running.
# (The first CI run of this bench, commit 6b57d3e, failed at slow on a split log line:
# notes/osc-log-split.md.)
# Any failure of a stream, a stream with no oscpt line, or a failure of sspll-measure exits
# non-zero.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/lib/ngspice.sh"
ngs_signoff_env
source "$root/benches/lib/oscdecks.sh"
start=$(date +%s)
TIMEFORMAT='%3U %3S %3R'
codes="0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15"
mapfile -t slist < <(osc_streams "$codes")
[ "${#slist[@]}" -eq "$OSC_STREAMS" ] || { echo "error: expected $OSC_STREAMS streams of codes, got ${#slist[@]}" >&2; exit 1; }
pids=()
kill_streams() {
  local p
  for p in "${pids[@]+"${pids[@]}"}"; do kill -- -"$p" 2>/dev/null || kill "$p" 2>/dev/null || true; done
}
trap kill_streams EXIT
trap 'exit 143' TERM INT
for ((k = 1; k <= ${#slist[@]}; k++)); do
  sd=$dir/osc-$k
  mkdir -p "$sd"
  ngs_spiceinit "$sd"
  oscsp "$sd/osc.sp" "${slist[k-1]}" bench
  # each stream in a session of its own, so that an early exit ends it and its ngspice
  setsid bash -c 'source "$1"; ngs_run --errors "singular matrix.*tran|doAnalyses" "$2" osc' osc-stream \
    "$root/benches/lib/ngspice.sh" "$sd" > "$sd/stream.out" 2> "$sd/stream.err" &
  pids+=("$!")
done
rc=0
for ((k = 1; k <= ${#pids[@]}; k++)); do
  src=0; wait "${pids[k-1]}" || src=$?
  if [ "$src" -ne 0 ]; then
    echo "error: stream $k (codes ${slist[k-1]}, $dir/osc-$k) failed (exit $src):" >&2; cat "$dir/osc-$k/stream.err" >&2; rc=1
  fi
done
pids=()
trap - EXIT
[ "$rc" -eq 0 ] || exit 1
cpu=0
for ((k = 1; k <= ${#slist[@]}; k++)); do
  sd=$dir/osc-$k
  grep -q '^oscpt ' "$sd/osc.log" || { echo "error: stream $k ($sd/osc.log) printed no oscpt line" >&2; exit 1; }
  t=$(ngs_cpu "$sd" osc)
  echo "# stream $k (codes ${slist[k-1]}): ${t} CPU-s" >&2
  cpu=$(awk -v a="$cpu" -v b="$t" 'BEGIN { printf "%.3f", a + b }')
done
# the points in code order (within a code, in the order run)
cat "$dir"/osc-[0-9]*/osc.log | grep '^oscpt ' |
  awk '{ c = $2; sub(/^code=/, "", c); printf "%06d %06d %s\n", c, NR, $0 }' | sort | cut -d' ' -f3- > "$dir/run.log"
{ time "$root/build/bin/sspll-measure" osc "$dir/run.log" > "$dir/measure.txt" 2> "$dir/measure.err" ; } 2> "$dir/measure.cpu" ||
  { echo "error: sspll-measure osc failed on $dir/run.log:" >&2; cat "$dir/measure.err" >&2; exit 1; }
grep -v '^cpu_s = ' "$dir/measure.txt"
cm=$(ngs_cpu "$dir" measure)
echo "# wall $(( $(date +%s) - start )) s" >&2
awk -v a="$cpu" -v b="$cm" 'BEGIN { printf "cpu_s = %.1f\n", a + b }'
