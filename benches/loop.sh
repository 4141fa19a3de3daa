#!/usr/bin/env bash
# Bench `loop`: the closed sub-sampling loop on transistors at one corner, and the loop model's
# agreement with it on a reference phase step.
#
# It writes the corner's transistor deck in $SIGNOFF_DIR from $SIGNOFF_HEADER, $SIGNOFF_NETLIST
# and the levels above the leaves (tspc4, refdiv4, a copy of sspll, sspll-loop.spice), then
# benches/loop.sp (sources, loads, the run), runs ngspice (KLU; the default solver where KLU's
# operating point fails) and measures with build/bin/sspll-measure. In the copy of the macro nine
# instances take the views of benches/views.spice, each of which says what it stands for: pfd_off,
# fcount_off (the idle helper's pfd and counter), cml2cmos_off, tspc4_off (powered down),
# retime_off (its inputs still; its pins' measured loads), lockdet_reads (the lock detector's
# front end and first flops on transistors), hdiv4_off on both hdiv4 (powered down: their input
# followers, wire and output loads) and fllcp_off (the pump off: every device on vctl on
# transistors). Those blocks run whole in the bench model's decks and their own benches; every
# block on the tank, on vctl, on the reference path and on the four phases (bias, pulser, sspd,
# lpf, vco, coil, div2, both cmlbuf, refdiv4) is its transistor netlist here. Why views: the deck's
# cost goes with its devices (notes/loop-views.md, notes/loop-cost-cut.md, notes/loop-cost-cut-2.md).
#
# The run, by counts of reference cycles (2 ns each, 1.25 ps trap step, 50 steps a 16 GHz cycle):
# the loop starts near lock from a preset band and vctl (benches/corners.sh), the oscillator from
# a kick at t = 0 and the reference's first edge corner_loop_delay_ps later; at edge 6
# (LOOP_STEP_EDGE) every later reference edge comes 12 ps (LOOP_REF_STEP_PS) earlier; 24 cycles
# (LOOP_AFTER) of the step's response, then the window of 20 (LOOP_WINDOW): 50 in all. Why: the
# cost is devices times time points, so the run is as short as the rows' windows allow; the 20
# cycles are the rows' definition, the 24 before them the step's response, whose slow tail
# lock_ppm reads (the model's own response drifts 11 / 13 / 4 ppm over a window 24 cycles after a
# 12 ps step at typ / slow / fast) and over which lockdet_step counts; 6 cycles before the step
# are the sampler's and the oscillator's start-up (notes/loop-cost-cut.md).
# Figures (at each edge e = edge to the next rising crossing of tp - tn, less the settled lock
# timing over the window, wrapped into one carrier period):
#   lock_ppm, spur_dbc, power_mw, phase_dev_ps  over the window: |f_osc / (32 f_ref) - 1|, the
#             larger reference sideband of the tank voltage, both supplies (helper off, phases into
#             30 fF; about 0.1 mW of the views' blocks left out, benches/views.spice), the largest |e|
#   phase_err0_ps, settle_ns  the starting error (the bench fails over 4 ps) and the time to the
#             last edge before the step more than 1 ps off lock
#   phase_step_ps, pre_step_dev_ps, step_settle_ns  the error's jump at the step edge (the bench
#             fails under 10 ps), the largest |e| over the 4 edges before it, the time to settle
#   ld_reads_final, ld_out_final, ld_reads_step, ld_out_step  the lock detector's retimed reads
#             (benches/loop-reads.awk: the OR of four edges, as its back end makes it, at each
#             clk125 edge) over the window and over the 24 cycles from the step, and how many were
#             out of the window (rows lockdet_reads, lockdet_locked, lockdet_step)
#   step_err_pct  row agreement: a side run makes the corner's model parameters in agree/
#             (benches/model-params.sh --bands CODE --step-only --points: the preset band's table
#             at the three points the step's model reads, the sampler's and the filter's entries,
#             the gain sensor's frequency) before the transistor run, and the vctl load deck
#             (benches/params/vctl-load.sp: the load on vctl besides C2) beside it;
#             build/bin/sspll-model step runs the same band and gain code from the transistors'
#             settled state and the same step; the largest |e_model - e_transistors| from the step
#             on, in % of the step, each side counted from its own lock timing
#   cpu_s     the bench's own CPU time (every program it ran; bash's times); not a row
# The gain code k2..k0 is the logic's pick: sspll-model calcode on the side run's parameter file
# (the gain sensor measured here); the deck and the model's step take it (a # line prints it).
# Any failure of ngspice or of the measurement exits non-zero; a failed side run or model leaves
# step_err_pct unmade (row agreement then fails as not measured). The side run goes beside the
# transistor run (2 ngspice at once); LOOP_SIDE=after runs it after it (the same figures).
#
# Figures (schematic with the extracted sampler; presets 6 / 3 / 11, gain codes 3 / 6 / 4 as the
# logic picks them; the clean-clone CI run of commit aafe562, run folders
# build/signoff/sspll/spec/loop/CORNER, command.log, typ / slow / fast): phase_err0_ps 0.059 /
# 0.065 / 0.387, settle_ns 10 / 10 / 0, pre_step_dev_ps 1.072 / 3.205 / 0.929, phase_step_ps
# 12.487 / 11.851 / 12.397 (step_ps 12; the first error after the step 13.559 / 14.718 / 12.090
# ps), step_settle_ns 12 / 12 / 20, phase_dev_ps 0.157 / 0.102 / 0.048, lock_ppm 6.5774 / 4.7285 /
# 1.7426 (f_osc_ghz 16.0001052 / 16.0000757 / 15.9999721), spur_dbc -47.372 / -44.219 / -47.601
# (the other sideband -49.488 / -60.176 / -53.475 dBc), power_mw 33.7292 / 31.6993 / 40.9983 (the
# row power reads typ's), ld_reads_final 5 and ld_out_final 0 at every corner, ld_reads_step 5 at
# every corner, ld_out_step 2 / 2 / 1, step_err_pct 21.09 / 52.31 / 9.60 % (over the 20 % limit at
# typ and slow): the largest difference 2.531 / 6.278 / 1.152 ps at edge 3 / 4 / 7 from the step,
# the transistors' error there 8.348 / 6.576 / -2.131 ps against the model's 5.817 / 0.299 /
# -0.979 ps, the transistors settling in 12 / 12 / 20 ns and the model in 10 / 18 / 8 ns; the vctl
# load 213.7 / 206.8 / 205.4 fF; as context, the model at its own lock voltage 21.09 / 52.58 /
# 9.75 % and with lpf_c2 alone on vctl 23.99 / 54.18 / 10.90 %. At slow the model's error falls
# faster over the first edges after the step; why was not traced. Cost in that run (8 cores, the
# bench scripts' ngspice runs in 5 run slots): cpu_s 1074.9 / 1088.0 / 1150.2 s, the transistor
# run's ngspice 767.0 / 790.9 / 856.6 s (KLU at every corner), the side run 307.0 / 296.3 / 292.9 s
# (its model parameters before the transistor run, its vctl load deck beside it).
# The figures of the CI runs of commits 72cbd79 (before the gain calibration) and 5554fab (the
# sampler before its own drivers, the RC pulser and the former filter) and the costs before:
# notes/loop-bench-header-history.md, notes/loop-cost-cut-2.md, notes/loop-cost-cut.md.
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
[ -f "$root/benches/corners.sh" ] || { echo "error: benches/corners.sh is not there" >&2; exit 1; }
. "$root/benches/corners.sh"
corner_set "$corner" || exit 1

# Presets (benches/corners.sh): band code, control voltage and first reference edge.
code=${LOOP_CODE:-$corner_code}; vctl0=${LOOP_VCTL:-$corner_vctl}; delay_ps=${REF_DELAY_PS:-$corner_loop_delay_ps}
# Counts (reference cycles; the header says why): the step at reference edge step_edge, the
# response's settling after it, then the measured window.
step_edge=${LOOP_STEP_EDGE:-6}
after=${LOOP_AFTER:-24}
win=${LOOP_WINDOW:-20}
cycles=$((step_edge + after + win))
# The reference's phase step: every edge from step_edge on comes ref_step_ps earlier, so that the
# oscillator's crossing lies ref_step_ps later against it (the start's error is early: the other way).
ref_step_ps=${LOOP_REF_STEP_PS:-12}
tref_ps=2000
# Time step: 1.25 ps, 50 steps a 16 GHz cycle (lock_ppm and spur_dbc are frequency figures);
# `make loop-fine` runs the same deck at 0.3125 ps (200 steps a cycle) to check the spur.
tstep_ps=${LOOP_STEP_PS:-1.25}
# Pump: on (ss_en = vdd) for the bench; scripts/loop-presets runs the deck with it off (and then
# LOOP_REF_STEP_PS=0 and LOOP_CYCLES set the run alone).
case ${LOOP_PUMP:-on} in on) ssen='{vdd}' ;; off) ssen=0 ;; *) echo "error: LOOP_PUMP is on or off" >&2; exit 1 ;; esac
if [ -n "${LOOP_CYCLES:-}" ]; then cycles=$LOOP_CYCLES; fi
for n in step_edge after win cycles; do
  [[ ${!n} =~ ^[0-9]+$ ]] || { echo "error: $n is not a whole number: ${!n}" >&2; exit 1; }
done
awk -v x="$ref_step_ps" 'BEGIN { exit !(x ~ /^[0-9.]+$/) }' || { echo "error: LOOP_REF_STEP_PS is not a number of ps" >&2; exit 1; }
if [ "${LOOP_PUMP:-on}" = on ]; then
  [ "$cycles" -eq $((step_edge + after + win)) ] || { echo "error: with the pump on the run is LOOP_STEP_EDGE + LOOP_AFTER + LOOP_WINDOW cycles" >&2; exit 1; }
  [ "$step_edge" -ge 2 ] && [ "$after" -ge 1 ] && [ "$win" -ge 2 ] || { echo "error: counts too small" >&2; exit 1; }
fi
# The side run's ngspice: beside the transistor run (default) or after it (LOOP_SIDE=after: one
# ngspice at a time, for a machine shared under a cap on ngspice runs; the figures are the same).
side=${LOOP_SIDE:-beside}
case $side in beside|after) ;; *) echo "error: LOOP_SIDE is beside or after" >&2; exit 1 ;; esac
echo "# loop at $corner: $cycles reference cycles (step at edge $step_edge, $after after it, window $win), side run $side the transistor run" >&2
# The levels above the leaf blocks, in the order they are included; the macro itself is a copy of
# circuits/sspll.spice in the run folder in which nine instances take their views (below).
levels="tspc4 refdiv4"
# The macro's copy for the loop's decks: the helper's idle blocks (the held-off hdiv4 and the idle
# pump among them) and the lock detector's back end by the views of benches/views.spice (its
# header says why and what each keeps); every other line as in circuits/sspll.spice. Each of the
# nine lines must be found once.
[ -f "$root/benches/views.spice" ] || { echo "error: benches/views.spice is not there" >&2; exit 1; }
# retime_off's pin loads at the corner (benches/retime/retime_cin.sp: clk, and up / dn each)
case $corner in typ) ret_loads="cclk=8.3f cud=10.1f" ;; slow) ret_loads="cclk=8.0f cud=9.9f" ;; fast) ret_loads="cclk=8.7f cud=10.3f" ;;
  *) echo "error: no retime_off loads for corner $corner" >&2; exit 1 ;; esac
views="xpfd:pfd:pfd_off xfcnt:fcount:fcount_off xld:lockdet:lockdet_reads xc2c:cml2cmos:cml2cmos_off xdiv4:tspc4:tspc4_off xret:retime:retime_off
  xhd4i:hdiv4:hdiv4_off xhd4q:hdiv4:hdiv4_off xfllcp:fllcp:fllcp_off"
sedargs=()
for v in $views; do
  IFS=: read -r inst cell view <<< "$v"
  n=$(grep -Ec "^$inst +.* $cell\$" "$root/circuits/sspll.spice" || true)
  [ "$n" = 1 ] || { echo "error: circuits/sspll.spice has $n lines '$inst ... $cell' (one expected) for the loop's views" >&2; exit 1; }
  args=""; [ "$view" = retime_off ] && args=" $ret_loads"
  sedargs+=(-e "s/^\($inst .*\) $cell\$/\1 $view$args/")
done
sed "${sedargs[@]}" "$root/circuits/sspll.spice" > "$dir/sspll-loop.spice"
[ "$(grep -Ec ' (pfd_off|fcount_off|lockdet_reads|cml2cmos_off|tspc4_off|hdiv4_off|fllcp_off|retime_off( [a-z]+=[0-9.]+f)*)$' "$dir/sspll-loop.spice")" = 9 ] ||
  { echo "error: the loop's copy of the macro does not carry the nine views" >&2; exit 1; }

# The bench's own CPU time (figure cpu_s): user + sys of this shell and of every program it ran and
# waited for (bash's times: ngspice, the side run with every run inside it, the measurement and the
# model), read into $cpu by cpu_read; cpu_report prints the figure and its parts (# line, stderr).
cpu=0; cpu_tr=0; cpu_side=0
# times_sum FILE: the sum of the four figures of a times output (the shell's and its children's)
times_sum() { awk 'function s(x, a) { split(x, a, "m"); sub(/s$/, "", a[2]); return a[1] * 60 + a[2] }
    NR <= 2 { t += s($1) + s($2) } END { if (NR < 2) exit 1; printf "%.1f", t }' "$1"; }
cpu_read() {
  times > "$dir/cpu-times.txt"
  cpu=$(times_sum "$dir/cpu-times.txt") ||
    { echo "error: no CPU times from bash's times" >&2; exit 1; }
}
cpu_report() {
  cpu_read
  echo "# cpu: ${cpu} s in all: the transistor run's ngspice ${cpu_tr} s, the side run ${cpu_side} s (model-params.sh and the vctl load deck), the rest $(awk -v a="$cpu" -v b="$cpu_tr" -v c="$cpu_side" 'BEGIN { printf "%.1f", a - b - c }') s (user + sys)" >&2
  echo "cpu_s = $cpu"
}

bits() { local c=$1 i out=""; for i in 3 2 1 0; do out+=" $([ $(( (c >> i) & 1 )) = 1 ] && echo vdd || echo vss)"; done; echo "$out"; }
# kbits C: the loop-gain code's bits k2 k1 k0 tied to the rails
kbits() { local c=$1 i out=""; for i in 2 1 0; do out+=" $([ $(( (c >> i) & 1 )) = 1 ] && echo vdd || echo vss)"; done; echo "${out# }"; }

# Reference: 1.2 V square wave with 50 ps edges, through 50 ohm (in loop.sp), first edge at
# delay_ps; edges step_edge and later ref_step_ps earlier (with the pump off: no step).
[ "${LOOP_PUMP:-on}" = on ] || ref_step_ps=0
awk -v n="$cycles" -v d0="$delay_ps" -v tr="$tref_ps" -v ks="$step_edge" -v xs="$ref_step_ps" 'BEGIN {
  printf "vref refsrc 0 PWL(0 0"
  for (k = 0; k < n + 1; k++) {
    t0 = d0 + k * tr - (k >= ks ? xs : 0)
    printf " %.3fp 0 %.3fp {vdd} %.3fp {vdd} %.3fp 0", t0, t0 + 50, t0 + tr/2, t0 + tr/2 + 50
    if (k % 4 == 3) printf "\n+"
  }
  printf ")\n"
}' > "$dir/ref.spice"

tstop_ps=$((delay_ps + cycles * tref_ps + 100))
# The deck's solver (@KLU@ in benches/loop.sp): KLU, which takes about a fifth less CPU than
# ngspice's default solver on this deck; where its operating point fails (it did at typ with the
# preset 2 mV off, notes/loop-op-klu.md) the run is made again with the default solver, which
# reached the operating point at every corner. Which one ran is printed on stderr.
loop_deck() {
  {
    echo "* closed sub-sampling loop at $corner: code $code, gain code $kcode, vctl $vctl0 V, first reference edge at $delay_ps ps, edges $step_edge on ${ref_step_ps} ps earlier"
    echo ".include $header"
    echo ".include $netlist"
    for level in $levels; do echo ".include $root/circuits/$level.spice"; done
    echo ".include $root/benches/views.spice"
    echo ".include $dir/sspll-loop.spice"
    echo ".include $dir/ref.spice"
    sed -e "s/@BITS@/$(bits "$code")/" -e "s/@KBITS@/$(kbits "$kcode")/" -e "s/@VCTL0@/$vctl0/g" -e "s/@TSTOP@/${tstop_ps}p/" \
        -e "s/@STEP@/${tstep_ps}p/g" -e "s/@SSEN@/$ssen/" -e "s/@KLU@/$1/" "$root/benches/loop.sp"
    echo ".end"
  } > "$dir/loop.sp"
}
# The side run for the agreement: the model's parameters with the preset band alone (first, in the
# foreground: the loop-gain code below comes from them), then the vctl load deck (in its own
# session, beside the transistor run, so that an early exit of the bench ends it and its ngspice).
# model-params.sh is read whole before it runs (its text as bash -c's command, its path as $0,
# from which it finds the project), so that an edit of the file while a run is going cannot make
# bash read part of one version and part of another (notes/loop-cost-cut.md).
agree=$dir/agree
mp_pid=
# The preset band's points (model-params.sh --points, 3 ns points of benches/params/bands.sp, as
# its rule runs them): the vctl values that the rule ran for the preset band in the clean-clone CI
# run of commit e861a4a, less the band edges (0.25 V, and 0.95 V at slow) outside the span that the
# step's three model runs read (their vctl from the shifted table's lock to the step's peak, and the
# table's own 32 f_ref crossing for the own-lock context): the table over that span is the rule's,
# segment for segment, so step_err_pct is the rule's to every digit (notes/loop-cost-cut-2.md).
# The bench checks after the model that every vctl of the three runs lies within the points' span
# and fails the agreement if not (the points are then to be set again from the rule's run, as
# benches/loopgain.sh's are). With LOOP_CODE on another band: the rule, every point.
case $corner in typ) band_pts=0.4013,0.5013,0.95 ;; slow) band_pts=0.6019,0.6069,0.7069 ;; fast) band_pts=0.6368,0.7368,0.95 ;;
  *) echo "error: no band points for corner $corner" >&2; exit 1 ;; esac
[ "$code" = "$corner_code" ] || band_pts=
# (LOOP_PARAMS=FILE, for short development runs only: that parameter file in place of
# model-params.sh's; LOOP_KCODE=N: the gain code N in place of the logic's pick; the bench then
# prints a # line saying so.)
# The loop-gain code k2..k0 (the filter's trim, circuits/ktrim.spice): the code that the logic
# picks at this corner. The side run's parameter file holds the gain sensor's frequency measured
# here (benches/params/ksens.sp: circuits/ksens.spice into fcount at the corner); sspll-model
# calcode runs the Verilated logic from reset through BIAS on it (the sensor's count, the logic's
# table, rtl/sspll_ctrl.sv) and prints the code, which the transistor deck's k2..k0 and the model's
# step (--code) then take. With the pump off (scripts/loop-presets' runs): LOOP_KCODE, or the
# logic's reset code 3.
side_run() {
  setsid bash -c 'cd "$1" && ngspice -b vctl-load.sp > vctl-load.log 2> vctl-load.err; rc=$?; times > side-cpu.txt; exit $rc' \
    agree "$agree" > "$agree/vctl-load.out" 2> "$agree/vctl-load.run.err" &
  mp_pid=$!
}
kcode=${LOOP_KCODE:-}
cpu_params=0
[ -z "${LOOP_PARAMS:-}" ] || echo "# development run: model parameters from $LOOP_PARAMS, not measured here" >&2
if [ "${LOOP_PUMP:-on}" = on ]; then
  [ -x "$model" ] || { echo "error: $model is not built (make all)" >&2; exit 1; }
  [ -f "$root/benches/model-params.sh" ] || { echo "error: benches/model-params.sh is not there" >&2; exit 1; }
  for f in vctl-load.sp vctl-load.awk; do
    [ -f "$root/benches/params/$f" ] || { echo "error: benches/params/$f is not there" >&2; exit 1; }
  done
  mkdir -p "$agree"
  t_mp0=$(date +%s)
  cpu_read; cp0=$cpu
  if [ -n "${LOOP_PARAMS:-}" ]; then
    cp "$LOOP_PARAMS" "$agree/model.params"
  else
    SIGNOFF_DIR=$agree bash -c "$(cat "$root/benches/model-params.sh")" "$root/benches/model-params.sh" "$agree/model.params" \
      --bands "$code" --step-only ${band_pts:+--points "$band_pts"} --jobs 2 > "$agree/model-params.out" 2> "$agree/model-params.err" ||
      { echo "error: the side run's benches/model-params.sh failed, see $agree/model-params.err" >&2; tail -5 "$agree/model-params.err" >&2; exit 1; }
  fi
  cpu_read; cpu_params=$(awk -v a="$cpu" -v b="$cp0" 'BEGIN { printf "%.1f", a - b }')
  echo "# side run: model parameters in $agree/model.params ($(( $(date +%s) - t_mp0 )) s, ${cpu_params} CPU-s)" >&2
  if [ -z "$kcode" ]; then
    "$model" calcode "$agree/model.params" > "$agree/calcode.txt" 2>&1 ||
      { cat "$agree/calcode.txt" >&2; echo "error: sspll-model calcode failed on $agree/model.params" >&2; exit 1; }
    kcode=$(sed -nE 's/^gain_code = ([0-7])$/\1/p' "$agree/calcode.txt")
    [ -n "$kcode" ] || { cat "$agree/calcode.txt" >&2; echo "error: sspll-model calcode printed no gain_code" >&2; exit 1; }
    echo "# gain code $kcode: the logic's pick at $corner (sspll-model calcode: $(sed -nE 's/^ksens_count = ([0-9]+)$/sensor count \1/p' "$agree/calcode.txt"), $agree/calcode.txt)" >&2
  else
    echo "# development run: gain code $kcode set by LOOP_KCODE, not the logic's pick" >&2
  fi
else
  kcode=${kcode:-3}
fi
[[ $kcode =~ ^[0-7]$ ]] || { echo "error: the gain code '$kcode' is not 0..7" >&2; exit 1; }
loop_deck klu
if [ "${LOOP_PUMP:-on}" = on ]; then
  # The vctl load deck: the same deck as the loop's with a source in place of the loop filter,
  # holding vctl at the preset and stepping it by vl_dv at vl_t ns (benches/params/vctl-load.sp).
  # 6.6 ns: the figure's last period ends by 6.53 ns (7 ns gave the same figure, notes/loop-cost-cut.md)
  vl_dv=0.02; vl_t=4; vl_stop=6.6
  sed 's/^xlpf .*/vload vctl vss PWL(0 '"$vctl0"' '"$vl_t"'n '"$vctl0"' '"$vl_t"'.02n '"$(awk -v v="$vctl0" -v d="$vl_dv" 'BEGIN { printf "%.4f", v + d }')"')/' \
    "$dir/sspll-loop.spice" > "$agree/sspll-vload.spice"
  grep -q '^vload vctl vss PWL' "$agree/sspll-vload.spice" || { echo "error: no xlpf line in the macro's copy to replace" >&2; exit 1; }
  {
    echo "* vctl load at $corner: code $code, gain code $kcode, vctl $vctl0 V, stepped by $vl_dv V at $vl_t ns"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/circuits/tspc4.spice"
    echo ".include $root/circuits/refdiv4.spice"
    echo ".include $root/benches/views.spice"
    echo ".include $agree/sspll-vload.spice"
    echo ".include $dir/ref.spice"
    sed -e "s/@BITS@/$(bits "$code")/" -e "s/@KBITS@/$(kbits "$kcode")/" -e "s/@V0@/$vctl0/g" -e "s/@DV@/$vl_dv/g" -e "s/@TSTEP@/${vl_t}n/g" \
        -e "s/@TSTOP@/${vl_stop}n/" -e "s/@STEP@/${tstep_ps}p/g" "$root/benches/params/vctl-load.sp"
    echo ".end"
  } > "$agree/vctl-load.sp"
  t_mp0=$(date +%s)
  [ "$side" = beside ] && side_run
  trap '[ -n "$mp_pid" ] && kill -- -"$mp_pid" 2>/dev/null || true' EXIT
fi

# The transistor run in a session of its own: where the kernel groups the scheduler by session
# (autogroup, as on this machine), the run then has a group's share of the machine to itself
# instead of sharing the sign-off session's with every other bench's runs (notes/ci-autogroup.md);
# it is killed with the bench (the trap below).
tr_pid=
run_loop() {
  ( cd "$dir" && exec setsid ngspice -b loop.sp > loop.log 2>&1 ) &
  tr_pid=$!
  local rc=0
  wait "$tr_pid" || rc=$?
  tr_pid=
  return "$rc"
}
trap '[ -n "${tr_pid:-}" ] && kill -- -"$tr_pid" 2>/dev/null; [ -n "${mp_pid:-}" ] && kill -- -"$mp_pid" 2>/dev/null || true' EXIT
cpu_read; c0=$cpu
lrc=0; run_loop || lrc=$?
if [ "$lrc" -ne 0 ] && grep -q 'operating point could not be simulated' "$dir/loop.log"; then
  echo "# solver: KLU's operating point failed (its log kept as loop-klu.log); the run again with ngspice's default solver" >&2
  mv "$dir/loop.log" "$dir/loop-klu.log"
  loop_deck ""
  lrc=0; run_loop || lrc=$?
else
  echo "# solver: KLU" >&2
fi
cpu_read; cpu_tr=$(awk -v a="$cpu" -v b="$c0" 'BEGIN { printf "%.1f", a - b }')
# a side run that ended during the transistor run was reaped (and counted) in that span: its own
# count (side-cpu.txt, the times of its shell) comes off the transistor run's part
if [ -s "${agree:-/nonexistent}/side-cpu.txt" ] && cs=$(times_sum "$agree/side-cpu.txt"); then
  cpu_tr=$(awk -v a="$cpu_tr" -v b="$cs" 'BEGIN { printf "%.1f", a - b }')
fi
[ "$lrc" -eq 0 ] || { echo "error: ngspice failed, see $dir/loop.log" >&2; tail -20 "$dir/loop.log" >&2; exit 1; }
if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|no such vector' "$dir/loop.log"; then
  echo "error: ngspice reported an error, see $dir/loop.log" >&2; grep -E '^(Error|ERROR)|Timestep too small|aborted' "$dir/loop.log" | head -5 >&2; exit 1
fi
if [ "${LOOP_PUMP:-on}" = off ]; then
  # Preset run (scripts/loop-presets): the free-running frequency over the final reference cycles.
  "$measure" loop "$dir/loop.txt" --osc 'v(xdut.tp),v(xdut.tn)' --ref 'v(ref)' --n 32 \
    --cycles "${LOOP_WINDOW:-2}" > "$dir/figures.txt"
  cat "$dir/figures.txt"
  cpu_report
  exit 0
fi
[ "$side" = after ] && { t_mp0=$(date +%s); side_run; }
"$measure" loop "$dir/loop.txt" --osc 'v(xdut.tp),v(xdut.tn)' --ref 'v(ref)' --n 32 --cycles "$win" \
  --supply 'v(vdd):i(vvdd)' --supply 'v(vddh):i(vvddh)' --phase 1 --edges "$dir/edges.txt" > "$dir/measure.txt" \
  2> "$dir/measure.err" || { cat "$dir/measure.err" >&2; exit 1; }
cat "$dir/measure.err" >&2
# The step's figures from the per-edge file (k t_edge d e): the step edge is the first edge at or
# after the shifted source edge's time (its mid-level at the ref node comes about 25 ps after).
t_step=$(awk -v d0="$delay_ps" -v tr="$tref_ps" -v ks="$step_edge" -v xs="$ref_step_ps" 'BEGIN { printf "%.6e", (d0 + ks * tr - xs) * 1e-12 }')
awk -v ts="$t_step" -v fig="$dir/step-figures.txt" -v cut="$dir/edges-step.txt" '
  /^#/ { next }
  { k = $1; t[k] = $2; d[k] = $3; e[k] = $4; if (ks == "" && $2 + 0 >= ts + 0) ks = k; n = k + 1 }
  END {
    if (ks == "" || ks < 5 || n - ks < 3) { print "error: no step edge in the per-edge file" > "/dev/stderr"; exit 1 }
    # the start: first edge to the last edge before the step more than 1 ps off lock
    lb = t[0]; for (k = 0; k < ks; k++) if (e[k] > 1e-12 || e[k] < -1e-12) lb = t[k]
    # what is left of the start at the step: the largest |e| over the 4 edges before it
    pre = 0; for (k = ks - 4; k < ks; k++) { a = e[k] < 0 ? -e[k] : e[k]; if (a > pre) pre = a }
    # the step: the error at the step edge, less the one before it; the settling after it
    lbs = t[ks]; for (k = ks; k < n; k++) if (e[k] > 1e-12 || e[k] < -1e-12) lbs = t[k]
    printf "phase_step_ps = %.3f\n", (e[ks] - e[ks - 1]) * 1e12 > fig
    printf "pre_step_dev_ps = %.3f\n", pre * 1e12 > fig
    printf "settle_ns = %.3f\n", (lb - t[0]) * 1e9 > fig
    printf "step_settle_ns = %.3f\n", (lbs - t[ks]) * 1e9 > fig
    printf "# step edge %d at %.4f ns: e %.3f ps (edge before %.3f ps); start e %.3f ps\n", ks, t[ks] * 1e9, e[ks] * 1e12, e[ks - 1] * 1e12, e[0] * 1e12 > fig
    print "# sspll-measure loop --edges from the step edge on (edge " ks " of the run as edge 0)" > cut
    for (k = ks; k < n; k++) printf "%d %s %s %s\n", k - ks, t[k], d[k], e[k] > cut
    printf "%d\n", ks
  }' "$dir/edges.txt" > "$dir/step-edge.txt" || exit 1
# The lock detector's reads (lockdet, retimed into clk125), formed by benches/loop-reads.awk from
# the block's first history flops (the view lockdet_reads, benches/views.spice) by its back
# end's rule, and counted at each rising clk125 edge as the logic's input flops take them; a read
# is in the window when neither side fired. Counted over the window of the final reference cycles
# (ld_reads_final reads, ld_out_final of them not in the window: a locked loop's timing is static
# inside the window, so none) and over the LOOP_AFTER cycles from the step edge (ld_out_step: the
# 12 ps step takes the timing past the window's upper edge, to 13.5 / 15.4 / 12.1 ps after lock
# at typ / slow / fast in the clean-clone CI run of commit 72cbd79, +8.5 / +9.5 / +11.5 ps on the
# former sampler from the start's pull, notes/loop-cost-cut.md, so at least one).
read -r wa0 wb0 <<< "$(awk '$1 == "#" && $2 == "window" { print $3, $5 }' "$dir/measure.err")"
[ -n "${wa0:-}" ] && [ -n "${wb0:-}" ] || { echo "error: no window in the measurement's output" >&2; exit 1; }
[ -f "$root/benches/loop-reads.awk" ] || { echo "error: benches/loop-reads.awk is not there" >&2; exit 1; }
awk -v wa="$wa0" -v wb="$wb0" -v ts="$t_step" -v te="$(awk -v t="$t_step" -v n="$after" -v tr="$tref_ps" 'BEGIN { printf "%.6e", t + n * tr * 1e-12 }')" \
  -f "$root/benches/loop-reads.awk" "$dir/ld.txt" > "$dir/ld-figures.txt" ||
  { echo "error: the lock detector's reads could not be read from $dir/ld.txt" >&2; exit 1; }
grep '^#' "$dir/ld-figures.txt" >&2 || true
{ grep -v '^settle_ns = ' "$dir/measure.txt"; grep -E '^[a-z_0-9]+ = ' "$dir/step-figures.txt"; echo "step_ps = $ref_step_ps"; grep -v '^#' "$dir/ld-figures.txt"; } > "$dir/figures.txt"
grep '^#' "$dir/step-figures.txt" >&2
cat "$dir/figures.txt"
# The run's own checks: it starts near lock (phase_err0_ps at most 4 ps, a third of the step),
# so that the step is the acquisition the rows read, and the step is seen (the reference's step
# at least 10 ps, and the error's jump at the step edge, phase_step_ps, at least 10 ps late).
awk -v xs="$ref_step_ps" '$1 == "phase_err0_ps" { found = 1; if ($3 + 0 > 4) bad = $3 }
     $1 == "phase_step_ps" { fs = 1; if ($3 + 0 < 10) small = $3 }
     END { if (!found || !fs) { print "error: no phase_err0_ps or phase_step_ps figure" > "/dev/stderr"; exit 1 }
           if (bad != "") { print "error: the starting phase error is " bad " ps, over 4 ps (the run starts near lock)" > "/dev/stderr"; exit 1 }
           if (xs + 0 < 10) { print "error: the reference step is " xs " ps, under 10 ps" > "/dev/stderr"; exit 1 }
           if (small != "") { print "error: the error jumps by " small " ps at the step edge, under 10 ps late" > "/dev/stderr"; exit 1 } }' \
  "$dir/figures.txt"

# Agreement: the side run, then the model from the settled state and the same step.
# From here on the transistor figures above are made and checked: a failure of the agreement
# (the side run, the vctl load, the model) leaves step_err_pct unmade, so row agreement has no
# figure and fails as not measured, with the error on stderr, while the transistor rows keep their
# figures (signoff takes no figure from a command that exits non-zero).
agreement_fail() {
  local rc=$?
  [ -n "$mp_pid" ] && kill -- -"$mp_pid" 2>/dev/null || true
  if [ "$rc" -ne 0 ]; then
    echo "error: the agreement failed (exit $rc): no step_err_pct; row agreement is not measured, the transistor figures above stand" >&2
    cpu_report
    exit 0
  fi
}
trap agreement_fail EXIT
t_w0=$(date +%s)
cpu_read; c0=$cpu
if ! wait "$mp_pid"; then
  mp_pid=
  cpu_read; cpu_side=$(awk -v a="$cpu" -v b="$c0" 'BEGIN { printf "%.1f", a - b }')
[ -s "$agree/side-cpu.txt" ] && cs=$(times_sum "$agree/side-cpu.txt") && cpu_side=$cs
  echo "error: the side run's vctl load deck failed, see $agree/vctl-load.log and $agree/vctl-load.err" >&2; tail -5 "$agree/vctl-load.err" >&2; exit 1
fi
mp_pid=
cpu_read; cpu_side=$(awk -v a="$cpu" -v b="$c0" 'BEGIN { printf "%.1f", a - b }')
[ -s "$agree/side-cpu.txt" ] && cs=$(times_sum "$agree/side-cpu.txt") && cpu_side=$cs
cpu_side=$(awk -v a="$cpu_side" -v b="$cpu_params" 'BEGIN { printf "%.1f", a + b }')
echo "# agreement: model parameters in $agree/model.params (made before the transistor run) and the vctl load run ($(( $(date +%s) - t_mp0 )) s from their start, $(( $(date +%s) - t_w0 )) s waited after the transistor measurement)" >&2
if grep -Eq '^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|no such vector' "$agree/vctl-load.log" "$agree/vctl-load.err" ||
   ! grep -q '^vctl_load_done = 1' "$agree/vctl-load.log"; then
  echo "error: the vctl load deck failed, see $agree/vctl-load.log" >&2; exit 1
fi
# The load on vctl besides the filter (benches/params/vctl-load.awk): the charge the source delivered
# over the step, averaged over whole oscillator periods, from 0.1 to 2.5 ns after the step.
awk -v ts="${vl_t}e-9" -v dv="$vl_dv" -f "$root/benches/params/vctl-load.awk" "$agree/vctl-load.txt" > "$agree/vctl-load-figures.txt" ||
  { echo "error: no vctl load figure from $agree/vctl-load.txt" >&2; exit 1; }
grep '^#' "$agree/vctl-load-figures.txt" >&2
cload=$(awk '$1 == "vctl_load_f" { print $3 }' "$agree/vctl-load-figures.txt")
# The transistors' settled vctl before the step (mean over the 4 reference cycles before the step
# edge) and at the end (the measurement's window, its "# window A .. B s"); the model starts at its
# own lock voltage plus their difference.
ks=$(cat "$dir/step-edge.txt")
read -r ta tb <<< "$(awk -v ks="$ks" '!/^#/ && $1 == ks - 4 { a = $2 } !/^#/ && $1 == ks { b = $2 } END { if (a == "" || b == "") exit 1; print a, b }' "$dir/edges.txt")" ||
  { echo "error: no edges before the step" >&2; exit 1; }
vmean() { awk -v a="$1" -v b="$2" 'NR == 1 { next } $1 >= a && $1 <= b { if (n > 0) s += 0.5 * ($5 + v) * ($1 - t); else t0 = $1; t = $1; v = $5; n++ }
  END { if (n < 2 || t <= t0) exit 1; printf "%.6f", s / (t - t0) }' "$dir/loop.txt"; }
read -r wa wb <<< "$(awk '$1 == "#" && $2 == "window" { print $3, $5 }' "$dir/measure.err")"
[ -n "${wa:-}" ] && [ -n "${wb:-}" ] || { echo "error: no window in the measurement's output" >&2; exit 1; }
vpre=$(vmean "$ta" "$tb") && vfin=$(vmean "$wa" "$wb") || { echo "error: no vctl column for the transistors' settled vctl" >&2; exit 1; }
dv=$(awk -v a="$vpre" -v b="$vfin" 'BEGIN { printf "%.6f", a - b }')
echo "# transistors' vctl: $vpre V over the 4 cycles before the step, $vfin V over the window" >&2
step() { "$model" step "$agree/model.params" --band "$code" --code "$kcode" --tran "$dir/edges-step.txt" --window "$win" --step-ps "$ref_step_ps" "$@"; }
step --vctl "$vpre" --lock-vctl "$vfin" --vctl-load-f "$cload" --out "$dir/model-step.txt" > "$dir/step.txt" ||
  { echo "error: sspll-model step failed" >&2; exit 1; }
grep '^#' "$dir/step.txt" >&2 || true
# context: the model at its own lock voltage plus the transistors' offset (its table unshifted),
# and with lpf_c2 alone on vctl (no measured load)
step --vctl-from-lock "$dv" --vctl-load-f "$cload" --out "$dir/model-step-ownlock.txt" > "$dir/step-ownlock.txt" ||
  { echo "error: sspll-model step failed" >&2; exit 1; }
step --vctl "$vpre" --lock-vctl "$vfin" --out "$dir/model-step-noload.txt" > "$dir/step-noload.txt" ||
  { echo "error: sspll-model step failed" >&2; exit 1; }
echo "# the model at its own lock voltage plus the transistors' offset ($dv V): $(grep '^step_err_pct' "$dir/step-ownlock.txt")" >&2
echo "# with lpf_c2 alone on vctl (no measured load): $(grep '^step_err_pct' "$dir/step-noload.txt")" >&2
grep -Eq '^step_err_pct = -?[0-9.]+$' "$dir/step.txt" || { echo "error: sspll-model step printed no step_err_pct" >&2; exit 1; }
# With the preset band's points (band_pts above): every vctl of the three model runs within their span.
if [ -n "$band_pts" ] && [ -z "${LOOP_PARAMS:-}" ]; then
  span=$(awk -v b="vco_band_$code" '$1 == "table" && $2 == b { t = 1; next } t && $1 == "end" { t = 0 }
    t && NF >= 2 { if (lo == "") lo = $1; hi = $1 } END { if (lo == "") exit 1; print lo, hi }' "$agree/model.params") ||
    { echo "error: no table vco_band_$code in $agree/model.params" >&2; exit 1; }
  read -r plo phi <<< "$span"
  awk -v lo="$plo" -v hi="$phi" '!/^#/ && NF >= 5 { n++; if ($5 + 0 < lo + 0 || $5 + 0 > hi + 0) { bad = FILENAME ", vctl " $5 " V"; exit } }
    END { if (bad != "" || n < 3) { print "error: a model run'"'"'s vctl lies outside the band points'"'"' span " lo " to " hi " V (" (bad != "" ? bad : "no rows") "): set the points again" > "/dev/stderr"; exit 1 } }' \
    "$dir/model-step.txt" "$dir/model-step-ownlock.txt" "$dir/model-step-noload.txt" || exit 1
  echo "# band points $band_pts V: every vctl of the three model runs within $plo to $phi V" >&2
fi
grep '^step_err_pct = ' "$dir/step.txt"
trap - EXIT
cpu_report
