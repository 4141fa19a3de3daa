#!/usr/bin/env bash
# Bench `loop`: the closed sub-sampling loop on transistors at one corner.
#
# It writes the corner's whole transistor deck in $SIGNOFF_DIR from $SIGNOFF_HEADER (the kit's
# models for the corner, .temp, vdd and vddh), $SIGNOFF_NETLIST (every leaf block) and the levels
# above the leaves (tspc4, refdiv4, sspll), then benches/loop.sp (sources, loads, the run), runs
# ngspice, and measures the final 20 reference cycles with build/bin/sspll-measure:
#   lock_ppm  |f_osc / (32 f_ref) - 1| from the oscillator's and the reference's crossing times
#   spur_dbc  the larger reference sideband of the differential tank voltage, relative to the carrier
#   power_mw  both supplies, helper off (fll_en = 0, ss_en = 1), the four phases into 30 fF
# The loop starts from a preset band code and a preset control voltage (what the band search
# and the helper's pull-in leave: see the table below) and a phase error: the oscillator starts
# from a kick at t = 0 and the reference's first edge comes REF_DELAY_PS later, a delay chosen so
# that the oscillator's crossing at that edge lies at least 10 ps from where the loop settles.
# The measurement prints that starting error (phase_err0_ps), the error left over the final 20
# reference cycles (phase_dev_ps) and the time from the first edge to the last edge more than
# 1 ps off lock (settle_ns); the bench fails if the starting error is under 10 ps, since such a
# run would not show the loop settling. Any failure of ngspice or of the measurement exits non-zero.
#
# Run outside signoff with: scripts/loop-by-hand CORNER [RUNDIR] (it sets what signoff would set).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
measure=$root/build/bin/sspll-measure
[ -x "$measure" ] || { echo "error: $measure is not built (make all)" >&2; exit 1; }

# Preset band code and control voltage at each corner, with the reference delay that sets the
# starting phase error, all made at the bench's own step of 1.25 ps (trap's phase error at that
# step lowers the free-running frequency by about 1400 ppm against 0.3125 ps, so presets made at
# another step are wrong; notes/loop-step-presets.md). The band is the one that holds 16.0 GHz
# nearest the middle of the control range with the loop's own loads (notes/loop-preset-band.md).
# The voltage is the mean vctl over the final 40 ns of a settled closed-loop run of this bench
# (typ 0.736 V and slow 0.612 V after 50 cycles; fast 0.648 V after 24 cycles, still within
# 0.1 ps a cycle of lock); the pump-off runs of scripts/loop-presets (4 cycles, two control
# voltages) gave 0.7336 / 0.6124 / 0.6446 V at 16.0 GHz with 657 / 695 / 555 MHz/V.
# The delay: the oscillator's timing at the first reference edge (from its mid-level at the ref
# node to the next rising crossing of tp - tn) falls 1 ps for each ps of delay, 32.05 / 32.32 /
# 30.61 ps at a delay of 470 ps (pump-off runs of 2 cycles at delays 470 to 530 ps, at the presets
# above); the lock timing, the same time once settled, is 50.74 / 37.76 / 17.02 ps at 1.25 ps
# (closed-loop runs above). The delays 464 / 477 / 496 ps put the oscillator 12.5 ps early of its
# lock timing at the first edge at each corner, 2.5 ps more than the 10 ps that the check below
# asks for.
case $corner in
  typ)  code=${LOOP_CODE:-8};  vctl0=${LOOP_VCTL:-0.736}; delay_ps=${REF_DELAY_PS:-464} ;;
  slow) code=${LOOP_CODE:-4};  vctl0=${LOOP_VCTL:-0.612}; delay_ps=${REF_DELAY_PS:-477} ;;
  fast) code=${LOOP_CODE:-12}; vctl0=${LOOP_VCTL:-0.648}; delay_ps=${REF_DELAY_PS:-496} ;;
  *) echo "error: no preset for corner $corner" >&2; exit 1 ;;
esac
# Run length by count: reference cycles in all; the measurement takes the final 20.
cycles=${LOOP_CYCLES:-50}
tref_ps=2000
# Time step: 1.25 ps, 50 steps a 16 GHz cycle (lock_ppm and spur_dbc are frequency figures);
# `make loop-fine` runs the same deck at 0.3125 ps (200 steps a cycle) to check the spur.
step_ps=${LOOP_STEP_PS:-1.25}
# Pump: on (ss_en = vdd) for the bench; scripts/loop-presets runs the deck with it off.
case ${LOOP_PUMP:-on} in on) ssen='{vdd}' ;; off) ssen=0 ;; *) echo "error: LOOP_PUMP is on or off" >&2; exit 1 ;; esac
# The levels above the leaf blocks, in the order they are included.
levels="tspc4 refdiv4 sspll"

bits() { local c=$1 i out=""; for i in 3 2 1 0; do out+=" $([ $(( (c >> i) & 1 )) = 1 ] && echo vdd || echo vss)"; done; echo "$out"; }

# Reference: 1.2 V square wave with 50 ps edges, through 50 ohm (in loop.sp), first edge at delay_ps.
awk -v n="$cycles" -v d0="$delay_ps" -v tr="$tref_ps" 'BEGIN {
  printf "vref refsrc 0 PWL(0 0"
  for (k = 0; k < n + 1; k++) {
    t0 = d0 + k * tr
    printf " %.3fp 0 %.3fp {vdd} %.3fp {vdd} %.3fp 0", t0, t0 + 50, t0 + tr/2, t0 + tr/2 + 50
    if (k % 4 == 3) printf "\n+"
  }
  printf ")\n"
}' > "$dir/ref.spice"

tstop_ps=$((delay_ps + cycles * tref_ps + 100))
{
  echo "* closed sub-sampling loop at $corner: code $code, vctl $vctl0 V, first reference edge at $delay_ps ps"
  echo ".include $header"
  echo ".include $netlist"
  for level in $levels; do echo ".include $root/circuits/$level.spice"; done
  echo ".include $dir/ref.spice"
  sed -e "s/@BITS@/$(bits "$code")/" -e "s/@VCTL0@/$vctl0/g" -e "s/@TSTOP@/${tstop_ps}p/" \
      -e "s/@STEP@/${step_ps}p/g" -e "s/@SSEN@/$ssen/" "$root/benches/loop.sp"
  echo ".end"
} > "$dir/loop.sp"

( cd "$dir" && ngspice -b loop.sp > loop.log 2>&1 ) || { echo "error: ngspice failed, see $dir/loop.log" >&2; tail -20 "$dir/loop.log" >&2; exit 1; }
if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|no such vector' "$dir/loop.log"; then
  echo "error: ngspice reported an error, see $dir/loop.log" >&2; grep -E '^(Error|ERROR)|Timestep too small|aborted' "$dir/loop.log" | head -5 >&2; exit 1
fi
if [ "${LOOP_PUMP:-on}" = off ]; then
  # Preset run (scripts/loop-presets): the free-running frequency over the final reference cycles.
  "$measure" loop "$dir/loop.txt" --osc 'v(xdut.tp),v(xdut.tn)' --ref 'v(ref)' --n 32 \
    --cycles "${LOOP_WINDOW:-2}" > "$dir/figures.txt"
  cat "$dir/figures.txt"
  exit 0
fi
"$measure" loop "$dir/loop.txt" --osc 'v(xdut.tp),v(xdut.tn)' --ref 'v(ref)' --n 32 --cycles 20 \
  --supply 'v(vdd):i(vvdd)' --supply 'v(vddh):i(vvddh)' --phase 1 > "$dir/figures.txt"
cat "$dir/figures.txt"
awk '$1 == "phase_err0_ps" { found = 1; if ($3 + 0 < 10) bad = $3 }
     END { if (!found) { print "error: no phase_err0_ps figure" > "/dev/stderr"; exit 1 }
           if (bad != "") { print "error: the starting phase error is " bad " ps, under 10 ps" > "/dev/stderr"; exit 1 } }' \
  "$dir/figures.txt"
