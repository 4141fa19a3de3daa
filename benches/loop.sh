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
# Agreement with the loop model (row agreement, figure step_err_pct): while the transistor run goes,
# benches/model-params.sh writes the corner's parameter file in $SIGNOFF_DIR/agree/ with the
# preset band alone (--bands CODE: that band's table from the oscillator bench's deck, and the
# sampler's entries from benches/sspd-char.sh; it runs its ngspice decks one at a time, so the
# bench has at most 2 ngspice processes at once). After the transistor measurement, which also
# writes the oscillator's timing at each reference edge (sspll-measure loop --edges, edges.txt),
# build/bin/sspll-model step runs the model from the same band code and the same vctl relative to
# lock with the sub-sampling pump alone (ss_en = 1, fll_en = 0, hold = 0): the model starts at its
# own lock voltage (where the band's table gives 32 f_ref) plus the preset's offset from the
# transistors' settled vctl (the mean over the measurement's window), since the oscillator bench's
# table comes from a 1 ps step and this bench's 1.25 ps step lowers the frequency (at typ band 8
# reaches 16 GHz at 0.7049 V on the oscillator bench and near 0.736 V here: run from the preset
# vctl itself the model would start some 1300 ppm fast; that figure is printed as context),
# started at the transistors' measured first error,
# for the same count of reference edges, with the sampler's start-up from its operating point
# (benches/sspdchar/startup.sh, run after the parameters: the fractions of the settled current
# that one sampler copy delivers in its first 6 cycles from the operating point, with its first
# edge at this bench's delay and its timing 12.5 ps early of lock; this bench starts every block
# from its operating point too), and prints
#   step_err_pct  the largest |e_model - e_transistors| over the run's reference edges, as a
#                 percentage of the transistors' starting error; at each edge each side's error is
#                 its timing (edge to the next rising crossing) less its own settled lock timing
#                 (the circular mean over the final 20 edges, the window of lock_ppm), wrapped into
#                 one carrier period, so a fixed difference of lock timing does not count
# with its context (the model's own lock timing, settling and starting frequency, the largest
# difference's edge, the figure from the preset vctl itself and the figure with a sampler settled
# from the first edge) on stderr and per edge in model-step*.txt. Cost: the parameter run (one
# band) and the start-up run run beside the transistor run, which takes longer, so the bench's
# wall time grows only by the model runs (under a second); their own time is printed on stderr.
# Measured (schematic): typ, 50 cycles, `signoff sim ... loop --corner typ -j 1` (run
# build/h2-agree/signoff-loop-typ, 2497 s wall on a shared machine, 3125 s of CPU for the loop, the
# parameter run and the start-up run; the parameters were ready before the transistor run ended):
# lock_ppm 2.808, spur_dbc -46.502, power_mw 33.889, phase_err0_ps 12.744. That run used this
# script before the model started from its own lock voltage and printed step_err_pct = 44.28 (the
# model from the preset vctl itself, 1273 ppm fast); the same commands as below on that run's own
# files give step_err_pct = 17.02 (largest difference 2.17 ps at edge 4, transistors slower), 47.88
# with a sampler settled from the first edge (notes/agreement-sampler-startup.md). Not rerun
# since at typ. fast, this script, LOOP_CYCLES=16 (a short run: window of 8 cycles, the loop not
# yet settled; run build/h2-agree/loop-fast-c16, 959 s wall): step_err_pct = 16.71 (largest
# difference 2.37 ps at edge 4), 75.60 from the preset vctl itself (1716 ppm fast), 39.59 with a
# settled sampler. No 50-cycle run at slow or fast with the agreement.
# With LOOP_CYCLES under 22 (short development runs only) the window is half the run.
#
# Run outside signoff with: scripts/loop-by-hand CORNER [RUNDIR] (it sets what signoff would set).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
measure=$root/build/bin/sspll-measure
model=$root/build/bin/sspll-model
[ -x "$measure" ] || { echo "error: $measure is not built (make all)" >&2; exit 1; }

# Preset band code and control voltage at each corner, with the reference delay that sets the
# starting phase error, all made at the bench's own step of 1.25 ps (trap's phase error at that
# step lowers the free-running frequency by about 1400 ppm against 0.3125 ps, so presets made at
# another step are wrong; notes/loop-step-presets.md). The band is the one that holds 16.0 GHz
# nearest the middle of the control range with the loop's own loads (notes/loop-preset-band.md).
# The voltage: with the drawn sampler (its extracted layout), the control voltage at which the
# preset band reaches 16.0 GHz in the pump-off runs of scripts/loop-presets (4 cycles, two control
# voltages, the sampler clocked): 0.8207 / 0.6956 / 0.7331 V with 573 / 647 / 587 MHz/V at typ /
# slow / fast (run folders build/sim/presets-x-CORNER). The drawn sampler loads the tank more than
# the schematic's estimates did: at the earlier presets 0.736 / 0.612 / 0.648 V (which were the
# mean vctl of settled closed-loop runs on the schematic and matched its pump-off runs within
# 3 mV) the bands ran 48 / 54 / 52 MHz low. The band codes were not chosen again: at typ band 8
# now reaches 16 GHz at 0.82 V, still inside the control range of 0.25 to 0.95 V.
# The delay: the oscillator's timing at the first reference edge (from its mid-level at the ref
# node to the next rising crossing of tp - tn) falls 1 ps for each ps of delay; the pump-off runs
# above give 40.05 / 27.22 / 6.40 ps at delays 464 / 477 / 496 ps at the earlier voltages, about
# 1.5 ps less at the new ones (the higher frequency over the 0.47 to 0.5 ns before the first edge,
# computed). The lock timing, the same time once settled, was 50.74 / 37.76 / 17.02 ps on the
# schematic (closed-loop runs at 1.25 ps); the drawn sampler moves the detector's lock point by
# -1.28 / -1.13 / -1.35 ps on its own bench (bench sspd, schematic with estimated wire loads
# against the extracted layout; notes/sspd-extraction.md), so 49.5 / 36.6 / 15.7 ps, an estimate.
# The delays 466 / 478 / 498 ps were to put the oscillator about 12.5 / 12.0 / 12.8 ps early of
# that lock timing at the first edge. The bench measures the starting error itself
# (phase_err0_ps): its runs on the drawn sampler (signoff sim, by hand, on the working tree of the
# commit that brought it in) read 14.54 / 14.83 / 15.96 ps, since the settled lock timing came out
# later than the estimate (52.35 / 40.69 / 17.56 ps), still 4.5 ps or more above the
# 10 ps that the check below asks for, and each locked (9.4 / 7.8 / 3.1 ppm).
# lock_ps: the lock timing above, for the sampler's start-up run of the agreement (below).
case $corner in
  typ)  code=${LOOP_CODE:-8};  vctl0=${LOOP_VCTL:-0.821}; delay_ps=${REF_DELAY_PS:-466}; lock_ps=49.46 ;;
  slow) code=${LOOP_CODE:-4};  vctl0=${LOOP_VCTL:-0.696}; delay_ps=${REF_DELAY_PS:-478}; lock_ps=36.63 ;;
  fast) code=${LOOP_CODE:-12}; vctl0=${LOOP_VCTL:-0.733}; delay_ps=${REF_DELAY_PS:-498}; lock_ps=15.67 ;;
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

# The model's parameters for the agreement, beside the transistor run (in its own session, so
# that an early exit of the bench ends it and its ngspice).
agree=$dir/agree
mp_pid=
if [ "${LOOP_PUMP:-on}" = on ]; then
  [ -x "$model" ] || { echo "error: $model is not built (make all)" >&2; exit 1; }
  [ -f "$root/benches/model-params.sh" ] || { echo "error: benches/model-params.sh is not there" >&2; exit 1; }
  [ -f "$root/benches/sspdchar/startup.sh" ] || { echo "error: benches/sspdchar/startup.sh is not there" >&2; exit 1; }
  mkdir -p "$agree"
  t_mp0=$(date +%s)
  dt0_ps=$(awk -v l="$lock_ps" 'BEGIN { printf "%.2f", l - 12.5 }')
  SIGNOFF_DIR=$agree setsid bash -c 'bash "$1"/benches/model-params.sh "$2"/model.params --bands "$3" &&
    SIGNOFF_DIR="$2"/startup bash "$1"/benches/sspdchar/startup.sh "$2"/startup.txt "$4" "$5"' \
    agree "$root" "$agree" "$code" "$delay_ps" "$dt0_ps" > "$agree/model-params.out" 2> "$agree/model-params.err" &
  mp_pid=$!
  trap '[ -n "$mp_pid" ] && kill -- -"$mp_pid" 2>/dev/null || true' EXIT
fi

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
win=20
[ "$cycles" -ge 22 ] || win=$((cycles / 2))
"$measure" loop "$dir/loop.txt" --osc 'v(xdut.tp),v(xdut.tn)' --ref 'v(ref)' --n 32 --cycles "$win" \
  --supply 'v(vdd):i(vvdd)' --supply 'v(vddh):i(vvddh)' --phase 1 --edges "$dir/edges.txt" > "$dir/figures.txt" \
  2> "$dir/measure.err" || { cat "$dir/measure.err" >&2; exit 1; }
cat "$dir/measure.err" >&2
cat "$dir/figures.txt"
awk '$1 == "phase_err0_ps" { found = 1; if ($3 + 0 < 10) bad = $3 }
     END { if (!found) { print "error: no phase_err0_ps figure" > "/dev/stderr"; exit 1 }
           if (bad != "") { print "error: the starting phase error is " bad " ps, under 10 ps" > "/dev/stderr"; exit 1 } }' \
  "$dir/figures.txt"

# Agreement: the parameter run, then the model from the same preset and starting error.
t_w0=$(date +%s)
if ! wait "$mp_pid"; then
  mp_pid=
  echo "error: benches/model-params.sh failed, see $agree/model-params.err" >&2; tail -5 "$agree/model-params.err" >&2; exit 1
fi
mp_pid=
echo "# agreement: model parameters in $agree/model.params ($(( $(date +%s) - t_mp0 )) s from their start, $(( $(date +%s) - t_w0 )) s waited after the transistor run)" >&2
# The transistors' settled vctl: the mean over the measurement's window (its "# window A .. B s").
dv=$(awk -v vp="$vctl0" 'FNR == NR { if ($1 == "#" && $2 == "window") { a = $3; b = $5 }; next }
  FNR == 1 { if (a == "" || b == "") exit 1; next }
  $1 >= a && $1 <= b { if (n > 0) s += 0.5 * ($5 + v) * ($1 - t); else t0 = $1; t = $1; v = $5; n++ }
  END { if (n < 2 || t <= t0) exit 1; printf "%.6f", vp - s / (t - t0) }' "$dir/measure.err" "$dir/loop.txt") ||
  { echo "error: no window or vctl column for the transistors' settled vctl" >&2; exit 1; }
step() { "$model" step "$agree/model.params" --band "$code" --tran "$dir/edges.txt" --window "$win" "$@"; }
step --vctl-from-lock "$dv" --sspd-startup-file "$agree/startup.txt" --out "$dir/model-step.txt" > "$dir/step.txt" ||
  { echo "error: sspll-model step failed" >&2; exit 1; }
grep '^#' "$dir/step.txt" >&2 || true
# context: the model at the preset vctl itself, and with a sampler settled from the first edge
step --vctl "$vctl0" --sspd-startup-file "$agree/startup.txt" --out "$dir/model-step-preset.txt" > "$dir/step-preset.txt" ||
  { echo "error: sspll-model step failed" >&2; exit 1; }
step --vctl-from-lock "$dv" --out "$dir/model-step-settled.txt" > "$dir/step-settled.txt" ||
  { echo "error: sspll-model step failed" >&2; exit 1; }
echo "# the model started at the preset vctl $vctl0 V itself: $(grep '^step_err_pct' "$dir/step-preset.txt") ($(grep 'oscillator at vctl' "$dir/step-preset.txt" | sed 's/^# model: //'))" >&2
echo "# with the sampler settled from the first edge (no start-up): $(grep '^step_err_pct' "$dir/step-settled.txt")" >&2
grep -Eq '^step_err_pct = -?[0-9.]+$' "$dir/step.txt" || { echo "error: sspll-model step printed no step_err_pct" >&2; exit 1; }
grep '^step_err_pct = ' "$dir/step.txt"
