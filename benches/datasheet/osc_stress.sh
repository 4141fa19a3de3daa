#!/usr/bin/env bash
# osc_stress: device stress of the oscillator and the blocks on its tank at the ends of its
# tuning (a development bench for the datasheet; not a sign-off bench).
#   benches/datasheet/osc_stress.sh [CORNER] [RUNDIR]        (default fast, build/datasheet/osc-stress-CORNER)
# What it runs: the oscillator bench's netlist (benches/osc.sp before its .control: vco, coil, bias,
# pulser, sspd as its extracted layout build/extracted/sspd.spice or SSPD_CELL, div2, both cmlbuf
# into 30 fF, both hdiv4, cml2cmos, lockdet's front end, the macro's wire estimates; through
# benches/vco/osc_dev.sh) at the four points band code 0 and 15 by vctl 0.25 and 0.95 V (the bench's
# band edges), each its own ngspice (JOBS at once, default 2), from the circuit's operating point
# and the bench's 24 mA, 10 ps kick, then TSTOP (default 3 ns) of trap at a 1 ps step with every
# node saved (benches/datasheet/osc_stress.ctl). benches/datasheet/stress.py then reads the
# flattened instance list (ngspice `listing expand`) and the node voltages, and prints for each
# block and terminal pair of sg13_lv (d g s b) and npn13G2 (c b e substrate) the worst |V| with its
# instance, over the whole run and from 1 ns on (after the kick), and ngspice's own npn13G2
# safe-operating-area lines (.option warn=1), counted and checked against the node figures; then the
# worst over the four points (RUNDIR/combined-all.txt, .md). Cost: 62 to 122 CPU s a point in the
# runs below (the operating point with gmin stepping is a good part).
# Current figures (runs of 2026-12-23 on commit 5f3fd36, JOBS=4, sspd as the extracted netlist of
# the clean-clone CI run of commit 0431199 through SSPD_CELL; 496 instances a point, 382 sg13_lv
# and 114 npn13G2; 62 to 76 CPU s a point at typ and slow, 115 to 122 at fast): npn13G2 Vce over
# 1.6 V at every point of every corner in the vco core xv.xq1/xq2 (1.973 / 1.987 / 2.013 V at
# typ / slow / fast, code 15, vctl 0.95 V) and both hdiv4's tail devices with en = 0 (xqb3/xqb4
# 2.150 / 2.147 / 2.213 V), and at fast alone in the cmlbuf tails xqta-c (1.571 / 1.466 / 1.720 V);
# 18 / 18 / 24 (instance, pair) over; no sg13_lv pair reaches 1.6 V (worst: the varactor's gate to
# bulk, 1.486 / 1.434 / 1.572 V); ngspice's SOA lines (all |Vce|) flag exactly the same pairs and
# agree with the node figures within 0.01 mV. Tables, the former run at fast and what the design
# could do: notes/device-stress.md.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:-fast}; out=${2:-$root/build/datasheet/osc-stress-$corner}
tstop=${TSTOP:-3n}
py=$root/build/pyenv/bin/python; [ -x "$py" ] || py=python3
mkdir -p "$out"; out=$(readlink -f "$out")
. "$root/benches/corners.sh"; corner_set "$corner"
point() {
  local code=$1 vctl=$2 dir=$out/c$1-v$2 b3 b2 b1 b0
  b3=$(( (code >> 3) & 1 )); b2=$(( (code >> 2) & 1 )); b1=$(( (code >> 1) & 1 )); b0=$(( code & 1 ))
  mkdir -p "$dir"
  sed -e "s/@B3@/$(awk -v b=$b3 -v v=$corner_vdd 'BEGIN{print b*v}')/" -e "s/@B2@/$(awk -v b=$b2 -v v=$corner_vdd 'BEGIN{print b*v}')/" \
      -e "s/@B1@/$(awk -v b=$b1 -v v=$corner_vdd 'BEGIN{print b*v}')/" -e "s/@B0@/$(awk -v b=$b0 -v v=$corner_vdd 'BEGIN{print b*v}')/" \
      -e "s/@VCTL@/$vctl/" -e "s/@TSTOP@/$tstop/" "$root/benches/datasheet/osc_stress.ctl" > "$dir/point.ctl"
  bash "$root/benches/vco/osc_dev.sh" "$dir/point.ctl" "$corner" "$dir" || true
  grep -q '^osc_stress_done = 1' "$dir/run.log" || { echo "error: point code $code vctl $vctl did not finish (see $dir/run.log, run.err)" >&2; return 1; }
  if grep -Eiq '^\s*(error|fatal)\b|Timestep too small|aborted' "$dir/run.log" "$dir/run.err"; then
    echo "error: ngspice reported an error at code $code vctl $vctl (see $dir/run.err)" >&2; return 1
  fi
  "$py" "$root/benches/datasheet/stress.py" measure "$dir/listing.txt" "$dir/stress.raw" --soa "$dir/run.log" --out "$dir/stress-all" > /dev/null
  "$py" "$root/benches/datasheet/stress.py" measure "$dir/listing.txt" "$dir/stress.raw" --from 1e-9 --out "$dir/stress-1ns" > /dev/null
  rm -f "$dir/stress.raw"
  echo "point code $code vctl $vctl: $(awk '{print $1 + $2}' "$dir/time") CPU s" >&2
}
# JOBS points at once (default 2; JOBS=1 runs them one after another)
jobs_max=${JOBS:-2}
pids=(); rc=0
for p in "0 0.25" "0 0.95" "15 0.25" "15 0.95"; do
  point $p & pids+=($!)
  if [ ${#pids[@]} -ge "$jobs_max" ]; then for q in "${pids[@]}"; do wait "$q" || rc=1; done; pids=(); fi
done
for q in "${pids[@]}"; do wait "$q" || rc=1; done
[ $rc = 0 ] || exit 1
for d in "$out"/c*-v*; do echo "== $(basename "$d")"; grep -E '^(worst|#)' "$d/stress-all.txt" | grep -E 'OVER|^#' ; done
# the worst per block and pair over the four points (code/vctl), as text and as Markdown tables
args=(); for d in "$out"/c*-v*; do b=$(basename "$d"); l=${b%%-v*}; args+=("$l/${b#*-v}=$d/stress-all.tsv"); done
"$py" "$root/benches/datasheet/stress.py" combine "${args[@]}" > "$out/combined-all.txt"
"$py" "$root/benches/datasheet/stress.py" combine --md "${args[@]}" > "$out/combined-all.md"
grep -E '^(#|over)' "$out/combined-all.txt"
