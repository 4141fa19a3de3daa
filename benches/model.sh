#!/usr/bin/env bash
# Bench `model`: the loop model's figures at one corner, from block figures measured on their
# transistors at that corner. It prints:
#   fb_fmax_ghz  the highest of the fixed 8 GHz phase frequencies 12.0, 10.5, 9.0 and 8.0 GHz (the
#                divider points below; 8.0 GHz only where none above it passes) at which the
#                helper's divider chain (div2 -> hdiv4 -> cml2cmos -> tspc4 -> pfd fb) divides the
#                phase by 16 correctly on transistors, below the lowest point at which it does not
#   lock_us      cold start of the loop model around the Verilated control logic, from reset
#                release to lock, band search included, vctl starting at mid-rail (sspll-model cold):
#                the largest of three cold starts, at 500 MHz and at both ends of the reference
#                range that the oscillator's 15.6 to 16.4 GHz serves (31.2 to 32.8 times the
#                reference: 487.5 and 512.5 MHz); each one's figure is a # line on stderr. If any
#                of the three does not lock, no lock_us is printed
#   bw_mhz, pm_deg  unity-gain frequency and phase margin of the sampled open-loop gain at the band
#                and the loop-gain code that the cold start at 500 MHz locked in (its "# band at
#                lock" and "# gain code at lock" lines: the code that the logic's calibration set
#                from the gain sensor's count; sspll-model openloop's own choice of band and the
#                logic's code when the cold start did not lock)
#   bw_range_lo_mhz, bw_range_hi_mhz, pm_range_lo_deg  the least and the largest bandwidth and the
#                least phase margin over the reference range: a cold start at each of the eleven
#                references 487.5 to 512.5 MHz in 2.5 MHz steps, then the open loop at each
#                reference at the band and gain code where its cold start locked (a # range line
#                each); not printed if one of them does not lock
#   jitter_ps    integrated rms jitter of an 8 GHz phase, 10 kHz to 100 MHz, an estimate, with each
#                source's share (sspll-model jitter, on the noise figures of benches/model-noise.sh,
#                at the band that openloop's own rule picks: the band whose lock point lies nearest
#                the middle of its control range)
#   cpu_s        the bench's own CPU time, s (user + sys of every ngspice run, script and program it
#                started and waited for: bash's times at its end), a cost, not a design figure
# Its steps, each in $SIGNOFF_DIR (with MODEL_JOBS = 1 one after another in this order, one ngspice
# at a time; what runs beside what otherwise: "Parallel streams" below):
#   1. the divider points (below), in model-F10.sp / .log: 12.0 GHz, 10.5 and 9.0 GHz only if
#      12.0 GHz fails, 8.0 GHz only if all three fail;
#   2. benches/model-params.sh: the model's parameter file params.txt, every entry measured at the
#      corner (the oscillator's 16 band tables on its real loads from benches/params/bands.sp, the sampler's mean current
#      against timing with the real pulser, the filter, fllcp, pfd, refdiv4, retime and the lock
#      detector's window, benches/params/lockdet.sh; the divider chain's delay from its own chain
#      deck, benches/params/chain.sp);
#   3. sspll-model cold params.txt (cold.txt), openloop (openloop.txt);
#   4. benches/model-noise.sh: the noise figures noise.txt; sspll-model jitter (jitter.txt).
# Every ngspice run logs its CPU time in cpu.txt (benches/lib/ngspice.sh); the last # lines on
# stderr sum it by part and in all (cpu_s).
# A cold start that does not lock within its run prints no lock_us (the row then has no figure and
# fails); any failure of ngspice, a script or a program that leaves a figure unmade exits non-zero,
# after the figures made so far are printed.
# The detector's decision margins run under `make decisions` only (notes/pfd-blind-share-decisions.md).
# Parallel streams. MODEL_JOBS (default 4) is the most ngspice runs at once of this bench's own
# lines (one thread each; a count, never the machine's load); MODEL_JOBS = 1 runs the steps one
# after another with the same decks, inputs and figures (every entry and figure the same both
# ways: runs build/hm-par-serial-typ, build/hm-modelpar-j4-typ). With N > 1, from the start:
# model-params.sh --jobs N (min(N - 1, 16) band streams), its lock detector's walk and latency
# runs, one line of the other decks (block decks, chain, sspd-char; MODEL_DECKS_AFTER) and the line
# of divider points (12.0 GHz, then 10.5 and 9.0 GHz side by side if it fails); once params.txt
# is made, model-noise.sh, cold and openloop, then jitter. So at most N + 3 ngspice at once (N + 4
# while 10.5 and 9.0 GHz run); with NGS_SLOTS set, as in CI, each takes a run slot first. Why: the
# wall time of CI's 120 minutes (the runs behind it: notes/model-bench-header-history.md).
#
# The divider points (benches/model.sp says why each load and stand-in; the check by counts, the
# points' order and why: notes/model-divider-points.md): fb_fmax_ghz is the highest pass below the
# lowest fail. Figures (schematic with the extracted sampler, the clean-clone CI run of commit
# aafe562, run folders build/signoff/sspll/spec/model/CORNER, command.log): fb_fmax_ghz 12.0 /
# 10.5 / 12.0 GHz at typ / slow / fast (at slow 12.0 GHz misses: a late start, not the chain's
# speed, notes/model-divider-points.md).
# Its other figures in that run: lock_us 2.9128 / 3.5122 / 3.0605 (the worst of the three
# references: at 487.5 MHz at typ and fast, at 512.5 MHz at slow), bw_mhz 40.290 / 40.061 /
# 35.674 and pm_deg 60.90 / 56.66 / 62.53 at the bands and gain codes the cold start at 500 MHz
# locked in, bands 6 / 3 / 10, codes 3 / 6 / 4; over the reference range bw_range_lo_mhz 38.438
# / 37.014 / 35.674, bw_range_hi_mhz 41.545 / 42.890 / 46.348, pm_range_lo_deg 60.66 / 55.28 /
# 60.75; jitter_ps 0.1101 / 0.1102 / 0.1089.
#
# The bench's CPU in that run (cpu_s; its parts from cpu.txt, s; 8 cores, the bench scripts'
# ngspice runs in 5 run slots):
#                  divider  lock detector  block decks  sspd-char  osc (tables)  noise   in all
#   typ            70       265            154          119        902           93      1633
#   slow           204      288            132          114        1033          102     1906
#   fast           79       276            157          108        1007          97      1753
# The band tables' first phase has five points a band; the block decks hold the gain sensor's.
# Former tables: notes/model-bench-header-history.md, notes/model-bench-cost.md.
# The script is one brace group that ends in exit, so an edit during a run cannot reach that run.
set -euo pipefail
# Priority: none of its own (notes/ci-autogroup.md); the figures do not depend on it.
{
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/lib/ngspice.sh"
ngs_signoff_env || exit 1
ngs_spiceinit "$dir"
# Every ngspice run of the bench (its scripts' too) adds a line "PART NAME user sys wall DIR" here.
export NGS_CPU_LOG=$dir/cpu.txt
: > "$NGS_CPU_LOG"
# cost: the CPU time of the bench's ngspice runs by part, a # line on stderr (each divider point a
# part of its own); then the CPU time of the whole bench, every ngspice run and program that it
# started and waited for (bash's times: user + sys of the shell and its ended children), as the
# figure cpu_s on stdout
cost() {
  awk '{ c = $3 + $4; all += c
         if ($1 == "divider") { f = $2; sub(/^model-/, "", f); dv = dv sprintf("%s%.1f GHz %.0f", dv == "" ? "" : ", ", f / 10, c); s["divider"] += c; next }
         if ($1 == "lockdet") { s["lockdet"] += c; n["lockdet"]++; next }
         if ($1 == "params" && $2 == "osc") p = "osc"; else if ($1 == "params") p = "blocks"; else p = $1
         s[p] += c; n[p]++ }
    END { printf "# CPU of the ngspice runs, s: divider points %.0f (%s), lock detector %.0f (%d run), block decks %.0f, sspd-char %.0f, osc %.0f, noise %.0f (%d runs); in all %.0f\n",
            s["divider"], dv == "" ? "none run" : dv, s["lockdet"], n["lockdet"], s["blocks"], s["sspd"], s["osc"], s["noise"], n["noise"], all }' "$NGS_CPU_LOG" >&2
  local tb
  # (times in this shell itself, not in a pipe's subshell, which would count only its own)
  times > "$dir/times.txt"
  tb=$(awk 'function sec(x) { split(x, a, "m"); sub(/s$/, "", a[2]); return a[1] * 60 + a[2] }
    { t += sec($1) + sec($2) } END { printf "%.0f", t }' "$dir/times.txt")
  echo "# CPU of the whole bench (its ngspice runs, scripts and programs): $tb s" >&2
  echo "cpu_s = $tb"
}

# Counts of the check (see above) and the points, in tenths of a GHz.
nset=5
nset80=1    # the 8.0 GHz point's own settling count (the header says why)
nedge=6
lo10=80          # the first point; its traces give div_delay
bound10=120      # the highest point
mid10s="105 90"  # run (in this order) only when the highest point fails
low10s="70 60 50 40"  # run in turn, down to the first that passes, only when 8.0 GHz fails

ghz() { awk -v f="$1" 'BEGIN { printf "%.1f", f / 10 }'; }

# point F10: run one point (phase frequency F10/10 GHz); prints "pass" or "fail" on stdout,
# exits non-zero if the simulation did not give a result.
point() {
  local f10=$1 fsrc deck log line
  fsrc=$(awk -v f="$f10" 'BEGIN { printf "%.6e", 2 * f / 10 * 1e9 }')
  deck=$dir/model-$f10.sp
  log=$dir/model-$f10.log
  {
    echo "* bench model at $corner: helper chain, phase $(ghz "$f10") GHz"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/circuits/tspc4.spice"
    sed -e "s/@FSRC@/$fsrc/g" -e "s/@NSET@/$([ "$f10" = "$lo10" ] && echo $nset80 || echo $nset)/g" -e "s/@NEDGE@/$nedge/g" -e "s/@NPER@/$((nedge - 1))/g" \
      -e "s/@TRACE@/$([ "$f10" = "$lo10" ] && echo 1 || echo 0)/g" -e "s/@TRACEFILE@/model-$f10-chain.txt/g" \
      "$root/benches/model.sp"
    echo ".end"
  } > "$deck"
  # benches/lib/ngspice.sh: stderr apart, error lines fail the run; a measure that finds no
  # crossing is a failed point (the deck reports it), not a failed run
  NGS_PART=divider ngs_run --allow '^\s*error: measure ' "$dir" "model-$f10" ||
    { echo "error: ngspice failed at $(ghz "$f10") GHz" >&2; return 1; }
  line=$(grep -E '^model_point ' "$log" | tail -1)
  [ -n "$line" ] || { echo "error: no model_point line in $log" >&2; return 1; }
  grep -E '^model_fail ' "$log" | sed "s|^|# $(ghz "$f10") GHz: |" >&2 || true
  echo "# $corner, phase $(ghz "$f10") GHz: $line" >&2
  case $line in
    *" ok = 1 "*) echo pass ;;
    *" ok = 0 "*) echo fail ;;
    *) echo "error: garbled model_point line in $log: $line" >&2; return 1 ;;
  esac
}

# 1. The divider points. The first, 8.0 GHz, also writes the chain's traces (model-80-chain.txt),
# from which benches/model-params.sh takes div_delay instead of running its own chain deck (the
# same circuit, drive and step: model-params.sh's header). upper_line runs the points above it
# (12.0 GHz, and only if that fails 10.5 and 9.0 GHz, side by side with MODEL_JOBS > 1), each
# appending "F10 pass|fail" to fmax-upper.txt; fmax_decide takes the figure from all of them (the
# header's rule). The figure and
# the points' lines are printed after step 2's figures have been made.
model=$root/build/bin/sspll-model
[ -x "$model" ] || { echo "error: $model is not built (make all)" >&2; exit 1; }
# MODEL_JOBS = N: model-params.sh's --jobs (N - 1 band streams); the header says what runs beside
# them (at most N + 2 or N + 3 ngspice at once); 1 runs every step one at a time, in the order of
# the header's list.
jobs=${MODEL_JOBS:-4}
[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "error: MODEL_JOBS='$jobs' is not a whole number of 1 or more" >&2; exit 2; }
params=$dir/params.txt
: > "$dir/fmax.err"
: > "$dir/fmax-upper.txt"
: > "$dir/fmax-upper.err"
r80rc=0
urc=0
# upper_line [side]: with "side", the points below 12.0 GHz run side by side (MODEL_JOBS > 1)
upper_line() {
  local r f10 p rc=0 pids=()
  r=$(point $bound10) || return 1
  echo "$bound10 $r" >> "$dir/fmax-upper.txt"
  [ "$r" = fail ] || return 0
  if [ "${1:-}" = side ]; then
    for f10 in $mid10s; do
      ( r=$(point "$f10") || exit 1; echo "$r" > "$dir/fmax-$f10.res" ) & pids+=("$!")
    done
    for p in "${pids[@]}"; do wait "$p" || rc=1; done
    [ "$rc" -eq 0 ] || return 1
    for f10 in $mid10s; do echo "$f10 $(cat "$dir/fmax-$f10.res")" >> "$dir/fmax-upper.txt"; done
  else
    for f10 in $mid10s; do
      r=$(point "$f10") || return 1
      echo "$f10 $r" >> "$dir/fmax-upper.txt"
    done
  fi
}
fmax_decide() {
  local pts f10 r lf fmax10 line
  [ "$urc" -eq 0 ] || { echo "error: a divider point above 8.0 GHz did not run (exit $urc), see fmax-upper.err" >&2; exit 1; }
  pts=$(cat "$dir/fmax-upper.txt")
  # 8.0 GHz runs only where no point above it passes (then its own settling count, nset80)
  r80=skip
  if ! grep -q ' pass$' <<< "$pts"; then
    r80=$(point $lo10) || exit 1
    pts="$pts"$'\n'"$lo10 $r80"
  fi
  if [ "$r80" = fail ]; then
    for f10 in $low10s; do
      r=$(point "$f10") || exit 1
      pts="$pts"$'\n'"$f10 $r"
      [ "$r" = pass ] && break
    done
  fi
  # lf: the lowest point that fails; fmax10: the highest pass below it (any pass if none fails)
  line=$(sort -n <<< "$pts" | awk 'NF == 2 { f[++n] = $1; r[n] = $2 } END {
      lf = ""; for (i = 1; i <= n; i++) if (r[i] == "fail" && lf == "") lf = f[i]
      fm = ""; for (i = 1; i <= n; i++) if (r[i] == "pass" && (lf == "" || f[i] < lf)) fm = f[i]
      s = ""; for (i = 1; i <= n; i++) s = s sprintf("%s%.1f GHz %s", i > 1 ? ", " : "", f[i] / 10, r[i])
      print (lf == "" ? "-" : lf), (fm == "" ? "-" : fm), s }')
  read -r lf fmax10 line <<< "$line"
  echo "# fb_fmax_ghz points: $line" >&2
  if [ "$lf" != - ]; then
    while read -r f10 r; do
      [ -n "$f10" ] && [ "$r" = pass ] && [ "$f10" -gt "$lf" ] &&
        echo "# $(ghz "$f10") GHz passes above the fail at $(ghz "$lf") GHz: not counted (the figure is the highest pass below the lowest fail)" >&2
    done <<< "$pts"
  fi
  [ "$fmax10" != - ] || { echo "error: no point passes below the lowest fail ($(ghz "$lf") GHz): no fb_fmax_ghz" >&2; exit 1; }
  if [ "$fmax10" = "$bound10" ]; then
    echo "# fb_fmax_ghz is the highest point, $(ghz $bound10) GHz: the chain passed there and was not run above (10.5 and 9.0 GHz run only when it fails)" >&2
  elif [ "$r80" = fail ]; then
    echo "# fb_fmax_ghz: fails at 8.0 GHz; $(ghz "$fmax10") GHz is the highest of the points below it that passes" >&2
  else
    echo "# fb_fmax_ghz: the highest pass below the lowest fail ($(ghz "$lf") GHz) is $(ghz "$fmax10") GHz" >&2
  fi
  echo "fb_fmax_ghz = $(ghz "$fmax10")"
}
# the background runs of MODEL_JOBS > 1, ended if the bench exits before it has waited for them
bg_pids=()
bg_kill() {
  local p
  for p in "${bg_pids[@]+"${bg_pids[@]}"}"; do [ -n "$p" ] && kill "$p" 2>/dev/null || true; done
}
frc=0
prc=0
if [ "$jobs" -eq 1 ]; then
  # (in subshells: their errors end the points' line or the figure, not the bench)
  ( upper_line ) 2>> "$dir/fmax-upper.err" || urc=$?
  cat "$dir/fmax-upper.err" >> "$dir/fmax.err"
  ( fmax_decide ) > "$dir/fmax.out" 2>> "$dir/fmax.err" || frc=$?
  # 2. The model's parameters at this corner (div_delay from model-params.sh's own chain deck).
  bash "$root/benches/model-params.sh" "$params" > "$dir/params.log" 2>&1 || prc=$?
else
  # Steps 1 and 2 side by side: benches/model-params.sh with --jobs starts its band streams
  # (MODEL_JOBS - 1 of them) and the lock detector's deck at once and holds its other decks until
  # the 8.0 GHz point has ended (MODEL_DECKS_AFTER); the points above 8.0 GHz run in a line of
  # their own from the start, beside all of these.
  trap bg_kill EXIT
  ready=$dir/model-$lo10.ready
  rm -f "$ready" "$ready.tmp"
  MODEL_DECKS_AFTER=$ready MODEL_DECKS_AFTER_PID=$$ bash "$root/benches/model-params.sh" "$params" --jobs "$jobs" > "$dir/params.log" 2>&1 &
  mp_pid=$!; bg_pids+=("$mp_pid")
  ( upper_line side ) 2>> "$dir/fmax-upper.err" &
  up_pid=$!; bg_pids+=("$up_pid")
  # no traces for div_delay: model-params.sh runs its own chain deck (about 37 s at typ) at once,
  # where the 8.0 GHz point (about 380 s) held its block decks back before
  : > "$ready.tmp"
  mv "$ready.tmp" "$ready"
  wait "$mp_pid" || prc=$?
  bg_pids=("$up_pid")
  # the noise decks (they need the whole parameter file) beside what is left of the points' line
  if [ "$prc" -eq 0 ]; then
    bash "$root/benches/model-noise.sh" "$dir/noise.txt" "$params" > "$dir/noise.log" 2>&1 &
    nz_pid=$!; bg_pids+=("$nz_pid")
  fi
  wait "$up_pid" || urc=$?
  cat "$dir/fmax-upper.err" >> "$dir/fmax.err"
  # (if 8.0 GHz failed, fmax_decide runs the points below it, one at a time, beside the noise decks)
  ( fmax_decide ) > "$dir/fmax.out" 2>> "$dir/fmax.err" || frc=$?
  bg_pids=("${nz_pid:-}")
fi
cat "$dir/fmax.err" >&2
if [ "$frc" -ne 0 ]; then
  echo "error: the divider points gave no figure (exit $frc), see $dir/fmax.err" >&2
else
  grep -E '^fb_fmax_ghz = ' "$dir/fmax.out" || { echo "error: the divider points printed no fb_fmax_ghz" >&2; frc=1; }
fi
if [ "$prc" -ne 0 ]; then
  echo "error: benches/model-params.sh failed, see $dir/params.log" >&2; tail -20 "$dir/params.log" >&2; cost; exit 1
fi
status=$frc
# 3. Cold start around the logic, then the open loop at the band it locked in.
band_opt=()
if "$model" cold "$params" --fref 500e6 --fref 487.5e6 --fref 512.5e6 > "$dir/cold.txt" 2> "$dir/cold.err"; then
  grep -E '^lock_us = ' "$dir/cold.txt" || { echo "error: sspll-model cold printed no lock_us" >&2; status=1; }
  lb=$(sed -nE 's/^# band at lock = ([0-9]+)$/\1/p' "$dir/cold.txt" | tail -1)
  [ -n "$lb" ] && band_opt=(--band "$lb")
  lk=$(sed -nE 's/^# gain code at lock = ([0-7])$/\1/p' "$dir/cold.txt" | tail -1)
  [ -n "$lb" ] && [ -n "$lk" ] && band_opt+=(--code "$lk")
else
  echo "# a cold start did not lock (no lock_us), see $dir/cold.txt and $dir/cold.err:" >&2
  tail -5 "$dir/cold.err" >&2
fi
grep -E '^#' "$dir/cold.txt" >&2 || true
if "$model" openloop "$params" "${band_opt[@]}" > "$dir/openloop.txt" 2>&1; then
  grep -E '^(bw_mhz|pm_deg) = ' "$dir/openloop.txt"
  grep -E '^#' "$dir/openloop.txt" >&2 || true
else
  echo "error: sspll-model openloop failed, see $dir/openloop.txt" >&2; tail -5 "$dir/openloop.txt" >&2; status=1
fi
# 3b. The bandwidth over the reference range: a cold start at each of the eleven references from
# 487.5 to 512.5 MHz in steps of 2.5 MHz (range.txt), then the open loop at each reference at the
# band that its cold start locked in and the gain code that the logic picked there
# (range-REF.txt): bw_range_lo_mhz and bw_range_hi_mhz, the least and the largest bandwidth, and
# pm_range_lo_deg, the least phase margin. A reference that does not lock leaves the three unmade.
range_refs="487.5e6 490e6 492.5e6 495e6 497.5e6 500e6 502.5e6 505e6 507.5e6 510e6 512.5e6"
rargs=(); for r in $range_refs; do rargs+=(--fref "$r"); done
"$model" cold "$params" "${rargs[@]}" > "$dir/range.txt" 2> "$dir/range.err" || true
rrc=0; rlines=""
for r in $range_refs; do
  fr=$(awk -v r="$r" 'BEGIN { printf "%g", r }')
  rb=$(awk -v f="$fr" '$2 == "band" && $3 == "at" && $4 == "lock" && $6 == "f_ref" && $7 == f && $8 == "Hz" && $10 ~ /^[0-9]+$/ { print $10 }' "$dir/range.txt")
  rk=$(awk -v f="$fr" '$2 == "gain" && $3 == "code" && $5 == "lock" && $7 == "f_ref" && $8 == f && $9 == "Hz" && $11 ~ /^[0-7]$/ { print $11 }' "$dir/range.txt")
  if [ -z "$rb" ] || [ -z "$rk" ]; then
    echo "error: the cold start at $r Hz gave no band or gain code at lock (see $dir/range.txt, $dir/range.err)" >&2; rrc=1; continue
  fi
  if ! "$model" openloop "$params" --fref "$r" --band "$rb" --code "$rk" > "$dir/range-$r.txt" 2>&1; then
    echo "error: sspll-model openloop failed at $r Hz, band $rb, code $rk (see $dir/range-$r.txt)" >&2; rrc=1; continue
  fi
  rbw=$(sed -nE 's/^bw_mhz = ([-+0-9.eE]+)$/\1/p' "$dir/range-$r.txt"); rpm=$(sed -nE 's/^pm_deg = ([-+0-9.eE]+)$/\1/p' "$dir/range-$r.txt")
  [ -n "$rbw" ] && [ -n "$rpm" ] || { echo "error: openloop at $r Hz printed no bw_mhz or pm_deg" >&2; rrc=1; continue; }
  echo "# range: f_ref $r Hz, band $rb, gain code $rk: bw_mhz $rbw, pm_deg $rpm" >&2
  rlines="$rlines$rbw $rpm"$'\n'
done
if [ "$rrc" -eq 0 ]; then
  printf '%s' "$rlines" | awk 'NF == 2 { n++; if (n == 1 || $1 < lo) lo = $1; if (n == 1 || $1 > hi) hi = $1; if (n == 1 || $2 < pm) pm = $2 }
    END { if (n != 11) exit 1; printf "bw_range_lo_mhz = %.3f\nbw_range_hi_mhz = %.3f\npm_range_lo_deg = %.2f\n", lo, hi, pm }' ||
    { echo "error: the reference range gave no figures" >&2; status=1; }
else
  status=1
fi
# 4. Noise figures and the jitter estimate (with MODEL_JOBS > 1 the noise decks started above).
nrc=0
if [ "$jobs" -eq 1 ]; then
  bash "$root/benches/model-noise.sh" "$dir/noise.txt" "$params" > "$dir/noise.log" 2>&1 || nrc=$?
else
  wait "$nz_pid" || nrc=$?
  bg_pids=()
fi
if [ "$nrc" -eq 0 ]; then
  # The band of the noise file (model-noise.sh takes it by openloop's own rule), not --band.
  if "$model" jitter "$params" "$dir/noise.txt" > "$dir/jitter.txt" 2>&1; then
    grep -E '^jitter[a-z_]* = ' "$dir/jitter.txt"
    grep -E '^#' "$dir/jitter.txt" >&2 || true
  else
    echo "error: sspll-model jitter failed, see $dir/jitter.txt" >&2; tail -5 "$dir/jitter.txt" >&2; status=1
  fi
else
  echo "error: benches/model-noise.sh failed, see $dir/noise.log" >&2; tail -20 "$dir/noise.log" >&2; status=1
fi
cost
exit $status
}
