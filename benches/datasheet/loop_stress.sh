#!/usr/bin/env bash
# loop_stress: device stress of the whole macro in a short closed-loop run (a development bench
# for the datasheet; not a sign-off bench).
#   benches/datasheet/loop_stress.sh [CORNER] [PUMP] [RUNDIR]     (default fast, off)
# What it runs: the loop bench's deck (benches/loop.sp with the header, cells and levels that
# benches/loop.sh gives it, sspd as its extracted layout build/extracted/sspd.spice; helper off,
# no hold, no pd) from the corner's presets (benches/corners.sh: band code, vctl, first reference
# edge; no phase step), CYCLES reference cycles (default 10) at the bench's 1.25 ps trap step,
# with the sub-sampling pump PUMP = off (ss_en = 0: vctl stays at the preset, the free-running
# oscillator at the preset's 16 GHz) or on (ss_en = vdd: the pump's pair and switches working,
# the loop pulling in from the bench's starting error). In both the loop runs near its preset,
# not at the band or vctl ends: those are the oscillator's (benches/datasheet/osc_stress.sh).
# HELPER=on powers the frequency-locked helper as well (fll_en = vdd: hdiv4, cml2cmos, tspc4, pfd,
# retime and the dead-zone pump on, as in the band search's pull-in; default off, as in the loop
# bench); the run folder's default name then ends in -helper.
# Two ngspice passes: the first parses the deck and writes the flattened instance list (ngspice
# `listing expand`); benches/datasheet/stress.py turns it into a .save of every node that an
# sg13_lv or npn13G2 terminal sits on; the second runs with those nodes saved and
# `.option warn=1` (npn13G2's safe-operating-area lines), and stress.py prints, for each block
# of the macro and terminal pair, the worst |V| with its instance, over the whole run and from
# 4 ns on (after the oscillator's start and the first reference edges), and counts the SOA lines.
# Cost: 311 CPU s (pump off) and 370 s (on) for 10 cycles, plus under 2 s for the listing pass.
# Current figures (fast, sspd extracted, schematic blocks with the macro's wire estimates; runs
# build/datasheet/loop-stress-fast-off and -on): no sg13_lv pair reaches 1.6 V (worst: the
# reference divider's first TSPC stage, xdut.xrdiv.x1.xpex drain to source 1.565 V with the pump
# on, its dynamic node undershooting the ground; the varactors' gate to bulk 1.503 V); npn13G2
# Vce over 1.6 V in both runs for the same 20 instances: both hdiv4's tails with en = 0 up to
# 2.181 V, the vco core 2.001 V, the cmlbuf tails 1.694 V; ngspice's SOA lines (297311 / 297783,
# all |Vce|) flag exactly those 20. HELPER=on failed in the operating point (singular matrix at
# fllcp's R1, build/datasheet/loop-stress-fast-off-helper). Tables: notes/device-stress.md.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
. "$root/benches/datasheet/lib.sh"
helper=${HELPER:-off}
case $helper in on|off) ;; *) echo "error: HELPER is on or off" >&2; exit 1 ;; esac
corner=${1:-fast}; pump=${2:-off}; run=${3:-$root/build/datasheet/loop-stress-$corner-$pump$([ "$helper" = on ] && echo -helper)}
cycles=${CYCLES:-10}
py=$root/build/pyenv/bin/python; [ -x "$py" ] || py=python3
case $pump in on) ssen='{vdd}' ;; off) ssen=0 ;; *) echo "error: PUMP is on or off" >&2; exit 1 ;; esac
mkdir -p "$run"; run=$(readlink -f "$run")
corner_set "$corner"
ds_loop_setup "$corner" "$run"
ds_loop_ref "$run" "$corner_delay_ps" "$cycles"
tstop=$((corner_delay_ps + cycles * 2000 + 100))
deck() {  # $1: the control block's file
  echo "* loop_stress at $corner, pump $pump, helper $helper: code $corner_code, vctl $corner_vctl V, first reference edge at $corner_delay_ps ps (sspd: $ds_sspd_cell)"
  echo ".include $run/header.spice"
  echo ".include $run/cells.spice"
  for level in tspc4 refdiv4 sspll; do echo ".include $root/circuits/$level.spice"; done
  echo ".include $run/ref.spice"
  ds_loop_body "$corner_code" "$corner_vctl" "$tstop" "$ssen" |
    if [ "$helper" = on ]; then sed 's/^vfllen fll_en 0 0$/vfllen fll_en 0 {vdd}/'; else cat; fi |
    awk '/^\.save / { print ".include save.sp"; skip = 1; next }
         skip && /^\+/ { next } { skip = 0 }
         /^\.control/ { exit } { print }'
  cat "$1"
  echo ".end"
}
cat > "$run/list.ctl" <<'EOC'
.control
listing expand > listing.txt
echo "listing_done = 1"
quit 0
.endc
EOC
cat > "$run/run.ctl" <<'EOC'
* warn=1: the built-in VBIC (npn13G2) prints a line at each time point where |Vbe|, |Vbc| or |Vce|
* passes its limit; the counters are one per kind for the whole run, capped by maxwarns
.option warn=1 maxwarns=10000000
.control
run
write stress.raw
echo "loop_stress_done = 1"
rusage all
.endc
EOC
: > "$run/save.sp"
deck "$run/list.ctl" > "$run/list.sp"
ngs_run --mark '^listing_done = 1' "$run" list
"$py" "$root/benches/datasheet/stress.py" nodes "$run/listing.txt" > "$run/save.sp"
deck "$run/run.ctl" > "$run/stress.sp"
grep -q '^\.include save.sp' "$run/stress.sp" || { echo "error: no .save line in benches/loop.sp to replace" >&2; exit 1; }
[ "$helper" = off ] || grep -q '^vfllen fll_en 0 {vdd}$' "$run/stress.sp" || { echo "error: no fll_en source in benches/loop.sp to set" >&2; exit 1; }
ngs_run --mark '^loop_stress_done = 1' "$run" stress
"$py" "$root/benches/datasheet/stress.py" measure "$run/listing.txt" "$run/stress.raw" --depth 2 --soa "$run/stress.log" --out "$run/stress-all" > /dev/null
"$py" "$root/benches/datasheet/stress.py" measure "$run/listing.txt" "$run/stress.raw" --depth 2 --from 4e-9 --out "$run/stress-4ns" > /dev/null
rm -f "$run/stress.raw"
echo "# CPU s (user sys wall): list $(cat "$run/list.cpu" | tail -1), run $(tail -1 "$run/stress.cpu")"
grep -E '^#|OVER' "$run/stress-all.txt"
