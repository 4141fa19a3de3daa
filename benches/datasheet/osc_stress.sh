#!/usr/bin/env bash
# osc_stress: device stress of the oscillator and the blocks on its tank at the ends of its
# tuning (a development bench for the datasheet; not a sign-off bench).
#   benches/datasheet/osc_stress.sh [CORNER] [RUNDIR]        (default fast, build/datasheet/osc-stress-CORNER)
# What it runs: the oscillator bench's netlist (benches/osc.sp before its .control: vco, coil,
# bias, pulser, sspd as its extracted layout build/extracted/sspd.spice, div2, both cmlbuf into
# 30 fF, both hdiv4, cml2cmos, the macro's wire estimates; through benches/vco/osc_dev.sh) at the
# four points band code 0 and 15 by vctl 0.25 and 0.95 V (the bench's band edges), each its own
# ngspice (JOBS at once, default 2), from the circuit's operating point and the bench's 24 mA, 10 ps kick,
# then TSTOP (default 3 ns) of trap at a 1 ps step with every node saved
# (benches/datasheet/osc_stress.ctl). benches/datasheet/stress.py then reads the flattened
# instance list (ngspice `listing expand`) and the node voltages, and prints for each block and
# terminal pair of sg13_lv (d g s b) and npn13G2 (c b e substrate) the worst |V| with its
# instance, over the whole run and from 1 ns on (after the kick), and ngspice's own npn13G2
# safe-operating-area lines (.option warn=1), counted and checked against the node figures; then the
# worst over the four points (RUNDIR/combined-all.txt, .md).
# Cost: 24 to 41 CPU s a point (the operating point with gmin stepping is a good part), some
# 100 to 170 CPU s for the four.
# Current figures (fast, sspd extracted, schematic blocks with the macro's wire estimates; run
# build/datasheet/osc-stress-fast, JOBS=1, 27.1 / 27.2 / 24.2 / 24.5 CPU s for c0/0.25, c0/0.95,
# c15/0.25, c15/0.95): no sg13_lv pair reaches 1.6 V (worst: the varactor's gate to bulk, xv.xv2
# 1.580 V at code 0, vctl 0.95 V; 1.501 V at vctl 0.25 V); npn13G2 Vce over 1.6 V at every point
# for the same 24 instances: the vco core xv.xq1/xq2 2.013 V (code 15, 0.95 V), both hdiv4's tail
# devices with en = 0 up to 2.213 V (xqb3/xqb4), the cmlbuf tails xqta-c 1.721 V; ngspice's SOA
# lines (65043 / 64801 / 65767 / 65542, all |Vce|) flag exactly those 24 and agree with the node
# figures within 0.01 mV. Tables and what the design could do: notes/device-stress.md.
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
