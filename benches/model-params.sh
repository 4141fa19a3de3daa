#!/usr/bin/env bash
# The loop model's parameter file at one corner, measured on the project's own circuits:
#   benches/model-params.sh OUT [--bands all|B1,B2,...] [--jobs N] [--step-only] [--points V1,V2,...]
#   (default: all 16 bands, N = 1, every deck)
# Run with the sign-off environment: SIGNOFF_DIR (run folder), SIGNOFF_HEADER (the kit's models
# for the corner, .temp, vdd and vddh), SIGNOFF_NETLIST (every leaf block of circuits/),
# SIGNOFF_CORNER (typ, slow or fast). Outside signoff: scripts/params-by-hand CORNER RUNDIR.
# Every deck and log goes to $SIGNOFF_DIR/model-params/ (benches/lib/ngspice.sh runs each: one
# thread, the kit's OSDI models, a run slot where NGS_SLOTS is set). OUT gets every scalar of
# src/model/params.hpp, the table sspd_current and one table vco_band_N for each band asked for,
# each entry after a comment line that says where it comes from (decks relative to the run
# folder, files of the project relative to the project). What is run (all at the corner, trap,
# fixed steps or step limits, no random source):
#   osc      the tables vco_band_N (vctl in V -> Hz), from the oscpt lines of two decks, restricted
#            to the bands asked for (notes/band-tables-points.md). With all bands, phase 1:
#            benches/osc.sp with its rule cut to the band edges (every code at 0.25 and 0.95 V,
#            0.8 ns points); phase 2: for each code whose edges lie either side of 16 GHz,
#            benches/params/bands.sp (3 ns points, one whole reference period) from those edges,
#            so that the segment that holds 16 GHz is about 0.1 V wide and both its ends are 3 ns
#            points. So the model reads 3 ns points where its figures need a slope (the lock
#            band's Kvco: bw_mhz, pm_deg, jitter_ps) and the 0.8 ns edges elsewhere (up to 5 MHz
#            from the 3 ns deck). With some bands or --points: bands.sp alone, 3 ns points.
#   sspd     benches/sspd-char.sh (in a subfolder): sspd_lock_timing, sspd_t_sample, sspd_td,
#            sspd_tp and the table sspd_current, as it prints them.
#   lpf      benches/params/lpf.sp: lpf.spice with ktrim.spice on C1's cold plate, the .ac
#            admittance at 1 kHz and 100 MHz at each trim code 0..7: the table lpf_r1_code (the C1
#            branch's series resistance by code), lpf_c1, lpf_c2 (at code 3; the block's own C2,
#            the other loads on vctl are not in it).
#   ksens    benches/params/ksens.sp: the gain sensor (circuits/ksens.spice) into fcount, its ring's
#            frequency at fcount's clk pin: ksens_f (in every mode).
#   fllcp    benches/params/fllcp.sp: the pump's DC currents with the bias block's ib_fll at vctl
#            0.6 V (fllcp_i_up, fllcp_i_dn), hold_v_mid, hold_r.
#   helper   benches/params/helper.sp: ref through 50 ohm -> pulser -> pfd and refdiv4, fb from a
#            source, fllcp, retime, the logic's loads, fll_en rising at the start: pfd_first_edge,
#            pfd_delay, pfd_reset_delay, pfd_min_pulse, refdiv_delay, refdiv_phase.
#   deadzone benches/params/deadzone.sp: fllcp with up and dn from sources, |up - dn| 100 to 500 ps
#            in 20 ps steps: fllcp_dead_zone (where a comparison's charge crosses 1 fC).
#   retime   benches/params/retime.sp: retime alone: retime_resolution, retime_capture_delay,
#            retime_setup, retime_clk_to_q.
#   chain    benches/params/chain.sp: div2, hdiv4, cml2cmos, tspc4 into the pfd's fb pin and fb
#            divider (the held-off hdiv4 by its input followers, the gain sensor's gate and behind it the idle fcount whole) from a
#            16 GHz source at 1.25 ps for 6.1 ns: div_delay, and fb's period of 32 source periods.
#            With MODEL_CHAIN_TRACE=FILE set, the deck is not run and the same edges come from FILE.
#   lockdet  benches/params/lockdet.sh (all bands only): the ld_* entries; with some bands they
#            are written as the model's test parameters, each line saying so.
# --jobs N (benches/model.sh gives its MODEL_JOBS): at most N ngspice at once; the osc step's
# bands run as min(N - 1, bands asked) streams started first, round robin over the sorted codes
# (the bands that reach 16 GHz fall into different streams), each in model-params/osc-k, read
# back into the same tables in the same order; phase 2's codes at once in osc-bC; the lock
# detector's decks in their own session beside them; every other deck one at a time. A failed
# stream fails the script; an early exit ends the streams. MODEL_DECKS_AFTER=FILE (benches/model.sh):
# every deck but the band streams waits for FILE.
# --points V1,V2,... (with --bands, 2 to 5 vctl values; benches/loopgain.sh and the loop bench's
# side run): each asked band at those vctl values alone in bands.sp, 3 ns points.
# --step-only (the loop bench's side run): only what `sspll-model step` reads (the sampler, the
# filter and the bands asked for); step runs ss_en 1, fll_en 0, hold 0, so the fllcp, helper,
# deadzone, retime, chain and lockdet decks are not run and their entries are written as the
# model's test parameters after comment lines that say NOT MEASURED and why.
# Taken from circuit headers or the corner, not measured: f_ref = 500e6, pump_v_high = the
# corner's vdd, div_ratio = 32 (div2 x hdiv4 x tspc4; the chain deck checks fb's period), pfd_div
# = 4 (two tspc2 on each pfd input; the helper deck checks it). Left out, so that the model's
# defaults hold: pump_v_knee, fb_restart_random, fb_restart_seed, fb_start_delay. Where the
# model's and the circuit's definitions differ (the reference edge at the pulser's ref pin,
# refdiv_phase as this run's start state, retime_setup the larger of two floored at 0, the dead
# zone's 1 fC criterion, pfd_min_pulse near zero offset), OUT's comments give the figures and
# notes/model-params-header-history.md the reasons.
# Cost (CPU-s of each part inside the bench model, the clean-clone CI run of commit 5554fab, 8
# cores busy, typ / slow / fast): osc 977 / 1067 / 1113, sspd-char 238 / 222 / 203, chain 177 /
# 160 / 202, helper 29 / 28 / 29, retime 28 / 33 / 33, deadzone 18 / 20 / 18, fllcp 2, lpf under 1.
# Earlier costs and the runs behind the phases: notes/model-params-header-history.md,
# notes/band-tables-points.md, notes/model-bench-cost.md.
# It exits non-zero on any ngspice failure, a missing or unparsed result, or a file that
# read_params would reject: with all bands, build/bin/sspll-model openloop OUT must run (it
# parses OUT); with some bands, it may fail only for want of a band that reaches 32 f_ref.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
usage() { echo "usage: benches/model-params.sh OUT [--bands all|B1,B2,...] [--jobs N] [--step-only] [--points V1,V2,...]" >&2; exit 2; }
[ $# -ge 1 ] || usage
out=$1; shift
bands=all
jobs=1
step_only=0
points=
while [ $# -gt 0 ]; do
  case $1 in
    --bands) [ $# -ge 2 ] || usage; bands=$2; shift 2 ;;
    --bands=*) bands=${1#--bands=}; shift ;;
    --jobs) [ $# -ge 2 ] || usage; jobs=$2; shift 2 ;;
    --jobs=*) jobs=${1#--jobs=}; shift ;;
    --step-only) step_only=1; shift ;;
    --points) [ $# -ge 2 ] || usage; points=$2; shift 2 ;;
    --points=*) points=${1#--points=}; shift ;;
    *) usage ;;
  esac
done
[[ $jobs =~ ^[1-9][0-9]*$ ]] || { echo "error: --jobs '$jobs' is not a whole number of 1 or more" >&2; exit 2; }
# --points: 2 to 5 distinct vctl values in V (0.0 to 1.2), for some bands only
pointsl=
if [ -n "$points" ]; then
  [ "$bands" != all ] || { echo "error: --points goes with --bands B1,B2,..., not with all bands" >&2; exit 2; }
  pointsl=$(printf '%s\n' "$points" | tr ',' ' ')
  awk -v l="$pointsl" 'BEGIN { n = split(l, v, " "); if (n < 2 || n > 5) exit 1
    for (i = 1; i <= n; i++) { if (v[i] !~ /^[0-9]*\.?[0-9]+$/ || v[i] + 0 > 1.2 || (v[i] in seen)) exit 1; seen[v[i]] = 1 } }' ||
    { echo "error: --points '$points' is not 2 to 5 distinct vctl values of 0 to 1.2 V" >&2; exit 2; }
fi
source "$root/benches/lib/ngspice.sh"
ngs_signoff_env || exit 1
sdir=$dir
model=$root/build/bin/sspll-model
[ -x "$model" ] || { echo "error: $model is not built (make all)" >&2; exit 1; }
header=$(readlink -f "$header"); netlist=$(readlink -f "$netlist")
P=$root/benches/params

# Bands: all, or a list of distinct codes 0..15.
if [ "$bands" = all ]; then
  codes="0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15"
else
  codes=$(printf '%s\n' "$bands" | tr ',' ' ')
  for b in $codes; do
    [[ $b =~ ^[0-9]+$ ]] && [ "$b" -le 15 ] || { echo "error: band '$b' is not 0..15" >&2; exit 2; }
  done
  [ "$(printf '%s\n' $codes | sort -n | uniq -d)" = "" ] || { echo "error: a band is repeated in '$bands'" >&2; exit 2; }
  codes=$(printf '%s\n' $codes | sed 's/^0*\([0-9]\)/\1/' | sort -n | tr '\n' ' ' | sed 's/ $//')
fi

dir=$sdir/model-params
mkdir -p "$dir"; dir=$(readlink -f "$dir")
ngs_spiceinit "$dir"
export NGS_PART=params

# deck NAME TITLE BODY [INCLUDE...] [-- SED...]: writes $dir/NAME.sp = title, the header, the
# netlist, the includes, the body (its first line dropped when it is a title line) through the
# sed expressions, .end
deck() {
  local name=$1 title=$2 body=$3; shift 3
  local incs=() seds=()
  while [ $# -gt 0 ] && [ "$1" != -- ]; do incs+=("$1"); shift; done
  [ $# -gt 0 ] && shift
  while [ $# -gt 0 ]; do seds+=(-e "$1"); shift; done
  {
    echo "$title"
    echo ".include $header"
    echo ".include $netlist"
    local f; for f in "${incs[@]+"${incs[@]}"}"; do echo ".include $f"; done
    if [ ${#seds[@]} -gt 0 ]; then sed "${seds[@]}" "$body"; else cat "$body"; fi | grep -v '^\.end\s*$' |
      awk -v skip="$(head -1 "$body" | grep -q '^\*' && echo 0 || echo 1)" 'NR == 1 && skip == 1 { next } { print }'
    echo ".end"
  } > "$dir/$name.sp"
}
# run NAME MARK: ngspice on $dir/NAME.sp into $dir/NAME.log and NAME.err (benches/lib/ngspice.sh:
# fails on a non-zero exit, an error line in either file, or, with MARK, no line "MARK = 1" in the
# log). Prints the run's CPU time in s (user + sys) on stdout.
run() {
  local name=$1 mark=$2
  if [ -n "$mark" ]; then
    ngs_run --errors 'singular matrix.*tran|doAnalyses' --mark "^$mark = 1\$" "$dir" "$name" >&2 || return 1
  else
    ngs_run --errors 'singular matrix.*tran|doAnalyses' "$dir" "$name" >&2 || return 1
  fi
  ngs_cpu "$dir" "$name"
}
# val NAME FILE: the value of the last "NAME = value" line of FILE, which must be a finite number
val() {
  local v
  v=$(grep -E "^$1 = " "$2" | tail -1 | sed -e "s/^$1 = //" -e 's/[[:space:]]*$//')
  awk -v v="$v" 'BEGIN { if (v !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) exit 1 }' || {
    echo "error: no number for $1 in $2 (got '$v')" >&2; return 1; }
  printf '%s\n' "$v"
}

# ---- the band streams (--jobs N, N > 1): the osc step's bands (phase 1) in min(N - 1, bands)
# ngspice runs of benches/osc.sp (all bands) or benches/params/bands.sp, started here so that they run beside every other deck of this script
# (which keep their order, one at a time: N ngspice at once in all). Stream k of S gets the asked
# codes in places k, k + S, k + 2S, ... of their sorted list (round robin: the two or three bands
# that reach 16 GHz, and so get extra points, lie next to each other and fall into different
# streams), each in its own folder osc-k with its own copy of the deck and .spiceinit; the osc
# step below waits for them and reads their oscpt lines as it reads the single run's.
# Each stream runs in a session of its own (so that an early exit can end it with its ngspice).
# Where the kernel groups the scheduler by session (autogroup, as on this machine), each such
# session would get as much of the machine as the whole sign-off session that holds the loop
# bench's transistor runs, the longest; low_group gives the stream's session the nice level 5
# (the weight of one process at nice 5: at 10 the streams, starved while the loop runs lasted,
# left the bench model's serial tail to the end of the CI run of commit 7b3088d); where the
# kernel has no autogroup it does nothing (notes/ci-autogroup.md).
low_group() { { echo 5 > /proc/self/autogroup; } 2> /dev/null || true; }
export -f low_group
# The tables' two ways (the osc step's header above): with all bands (and no --points), two phases:
# the band edges of every code from the oscillator bench's deck (benches/osc.sp, 0.8 ns points,
# its own rule cut to the edges), then benches/params/bands.sp (3 ns points) for the codes whose
# edges lie either side of 16 GHz, from those edges on; with some bands (or --points), bands.sp
# alone, every point of it.
if [ "$bands" = all ] && [ -z "$pointsl" ]; then twophase=1; else twophase=0; fi
# oscsp FILE CODES [MODE [ARGS]]: an osc deck for CODES into FILE, checked (benches/lib/oscdecks.sh,
# which the bench osc's script shares; its header lists the modes)
source "$root/benches/lib/oscdecks.sh"
osc_pids=()
osc_dirs=()
osc_codes=()
osc_kill() {
  local p
  # the stream's session, or the stream itself if it has not yet made its session
  for p in "${osc_pids[@]+"${osc_pids[@]}"}" ${ld_pid:-}; do [ -n "$p" ] && { kill -- -"$p" 2>/dev/null || kill "$p" 2>/dev/null; } || true; done
}
if [ "$jobs" -gt 1 ]; then
  # each stream in its own session, so that an early exit of this script ends it and its ngspice
  trap osc_kill EXIT
  trap 'exit 143' TERM INT
  read -r -a clist <<< "$codes"
  ns=$(( jobs - 1 < ${#clist[@]} ? jobs - 1 : ${#clist[@]} ))
  for ((k = 1; k <= ns; k++)); do
    sc=""
    for ((i = k - 1; i < ${#clist[@]}; i += ns)); do sc="$sc${sc:+ }${clist[i]}"; done
    sd=$dir/osc-$k
    mkdir -p "$sd"
    ngs_spiceinit "$sd"
    if [ "$twophase" -eq 1 ]; then oscsp "$sd/osc.sp" "$sc" edges || exit 1; else oscsp "$sd/osc.sp" "$sc" full || exit 1; fi
    setsid bash -c 'low_group; source "$1"; ngs_run --errors "singular matrix.*tran|doAnalyses" "$2" osc' osc-stream \
      "$root/benches/lib/ngspice.sh" "$sd" > "$sd/stream.out" 2> "$sd/stream.err" &
    osc_pids+=("$!"); osc_dirs+=("$sd"); osc_codes+=("$sc")
  done
fi
# The lock detector's decks (benches/params/lockdet.sh, all bands only: its walk and its latency
# runs side by side, about 400 CPU-s in all at typ by hand against 818 s for the former single deck
# on the same load, benches/params/lockdet.sh's header; 1031 / 1023 / 939 CPU-s for that former deck
# in the clean-clone CI run of commit e861a4a) also start here with --jobs N > 1, in their own
# session beside the band streams and the decks below (N + 2 ngspice at once while both run; with
# NGS_SLOTS set, as in CI, every run of them takes a run slot first: benches/lib/ngspice.sh); their
# entries are read where they are written below. With --jobs 1 they run there.
ld_pid=
ldsh=$root/benches/params/lockdet.sh
if [ "$jobs" -gt 1 ] && [ "$bands" = all ] && [ "$step_only" -eq 0 ]; then
  [ -f "$ldsh" ] || { echo "error: benches/params/lockdet.sh is not there: no ld_* entries" >&2; exit 1; }
  mkdir -p "$dir/lockdet"
  SIGNOFF_DIR=$dir/lockdet setsid bash -c 'low_group; exec bash "$1"' lockdet-stream "$ldsh" > "$dir/lockdet/entries.out" 2> "$dir/lockdet/entries.err" &
  ld_pid=$!
fi
# MODEL_DECKS_AFTER=FILE (benches/model.sh, with --jobs): the decks below start once FILE exists
# (the bench's 8.0 GHz divider point has ended, so that this script's decks do not run beside it);
# FILE holds the path of that point's chain traces, or nothing if it gave none (then the chain
# deck runs here). MODEL_DECKS_AFTER_PID: the process that writes FILE (the wait fails if it ends
# first).
if [ -n "${MODEL_DECKS_AFTER:-}" ]; then
  while [ ! -e "$MODEL_DECKS_AFTER" ]; do
    kill -0 "${MODEL_DECKS_AFTER_PID:?MODEL_DECKS_AFTER needs MODEL_DECKS_AFTER_PID}" 2>/dev/null ||
      { echo "error: process $MODEL_DECKS_AFTER_PID ended before it wrote $MODEL_DECKS_AFTER" >&2; exit 1; }
    sleep 1
  done
  ctr=$(cat "$MODEL_DECKS_AFTER")
  if [ -n "$ctr" ]; then export MODEL_CHAIN_TRACE=$ctr; else unset MODEL_CHAIN_TRACE; fi
fi

tmp=$dir/params.txt
: > "$tmp"
emit() { printf '%s\n' "$@" >> "$tmp"; }
# ent COMMENT NAME FILE: the comment, then "NAME = value" with the value of NAME in FILE
ent() { local v; v=$(val "$2" "$3") || exit 1; emit "$1" "$2 = $v"; }
stamp=$(date -u +%Y-%m-%dT%H:%M:%SZ)
emit "# Loop model parameters at corner $corner, made by benches/model-params.sh (bands: $bands$([ "$step_only" -eq 0 ] || echo ', --step-only: for sspll-model step alone'))" \
     "# on $stamp, decks and logs in $dir"

# ---- fixed figures
emit "# the specification's reference, 500 MHz (not a circuit figure)" "f_ref = 500e6"
emit "# div2 (2) x hdiv4 (4) x tspc4 (4), their headers; the chain deck below reads fb's period" "div_ratio = 32"
emit "# pfd.spice: ref and fb each pass two tspc2 inside the block; the helper deck below checks 4 edges a comparison" "pfd_div = 4"
# the corner's vdd: SIGNOFF_VDD, or the header's .param vdd
vddc=${SIGNOFF_VDD:-$(awk 'tolower($1) == ".param" { for (i = 2; i <= NF; i++) if ($i ~ /^vdd=/) { sub(/^vdd=/, "", $i); v = $i } } END { print v }' "$header")}
awk -v v="$vddc" 'BEGIN { exit !(v ~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ && v + 0 > 0) }' || { echo "error: no vdd for the corner (SIGNOFF_VDD or .param vdd in $header)" >&2; exit 1; }
emit "# both pumps sit on vdd: the corner's supply (SIGNOFF_VDD or the header's .param vdd), not a measurement" "pump_v_high = $vddc" \
     "# not given here, so the model's defaults hold (src/model/params.hpp): pump_v_knee (the pumps' compliance knee: not" \
     "# measured by this script), fb_restart_random and fb_restart_seed (options of the model, not circuit figures), and" \
     "# fb_start_delay (hdiv4's late first edges after fll_en rises: its start-up was not run, hdiv4.spice)"

# ---- lpf
deck lpf "params-lpf at $corner" "$P/lpf.sp"
tl=$(run lpf "")
# the C1 branch's resistance at each trim code (lpf + ktrim, benches/params/lpf.sp's 16 points):
lpfout=$(grep '^lpfpt ' "$dir/lpf.log" | awk '
  { delete v; for (i = 2; i <= NF; i++) { split($i, kv, "="); v[kv[1]] = kv[2] }
    k = v["code"] + 0; f = v["f"] + 0
    if (v["code"] !~ /^[0-7]$/ || (f != 1e3 && f != 1e8)) exit 1
    if (f == 1e3) { re1[k] = v["re"] + 0; im1[k] = v["im"] + 0; n1[k]++ } else { re2[k] = v["re"] + 0; im2[k] = v["im"] + 0; n2[k]++ } }
  END {
    pi = 3.14159265358979; w1 = 2 * pi * 1e3; w = 2 * pi * 1e8
    # Y(w) = j w C2 + j w C1 / (1 + j a), a = w R C1:  Re Y = w C1 a / (1 + a^2),
    # Im Y / w = C2 + C1 / (1 + a^2); with Ct = C1 + C2 from 1 kHz: a = w (Ct - Im Y / w) / Re Y
    print "table lpf_r1_code"
    for (k = 0; k < 8; k++) {
      if (n1[k] != 1 || n2[k] != 1) exit 1
      ct = im1[k] / w1; a = w * (ct - im2[k] / w) / re2[k]
      c1 = re2[k] * (1 + a * a) / (w * a); r = a / (w * c1); c2 = ct - c1
      if (!(r > 0) || !(c1 > 0) || !(c2 > 0)) exit 1
      if (k > 0 && !(r > rp)) exit 1          # the ladder must rise with the code
      printf "  %d %.6e\n", k, r; rp = r
      if (k == 3) { c1k = c1; c2k = c2; ctk = ct }   # C1, C2 at the reset code 3
    }
    print "end"
    printf "lpf_c1 = %.6e\nlpf_c2 = %.6e\n# ct %.6e\n", c1k, c2k, ctk
  }') || { echo "error: no lpf figures (16 lpfpt lines, codes 0..7 at 1 kHz and 100 MHz, a rising ladder) in $dir/lpf.log" >&2; exit 1; }
ct=$(sed -n 's/^# ct //p' <<< "$lpfout")
emit "# lpf: circuits/lpf.spice with circuits/ktrim.spice on C1's cold plate at each code 0..7, .ac of the admittance at vctl 0.6 V," \
     "# 1 kHz and 100 MHz (deck $dir/lpf.sp, ${tl} s); each code's R (lpf R1 + ktrim), C1, C2 solved from its two points;" \
     "# C1 + C2 = $ct F at 1 kHz (code 3); table lpf_r1_code: rows 'code ohm', the C1 branch's series resistance" \
     "$(sed -n '/^table lpf_r1_code$/,/^end$/p' <<< "$lpfout")" \
     "# lpf: as lpf_r1_code (C1, the four cap_cmim of the block, solved at code 3)" "$(grep '^lpf_c1 = ' <<< "$lpfout")" \
     "# lpf: as lpf_r1_code (C2, the block's cap_cmim on vctl only, solved at code 3; the other loads on vctl, about 50 fF by lpf.spice's estimate, are not in it)" "$(grep '^lpf_c2 = ' <<< "$lpfout")"

# ---- ksens: the loop-gain sensor's frequency at fcount's clock pin, in every mode (the logic's
# calibration counts it in BIAS, and sspll-model step, openloop and jitter take the code that the
# logic picks from it)
deck ksens "params-ksens at $corner" "$P/ksens.sp"
tk=$(run ksens "")
kf=$(sed -nE 's/^ksensf f=([-+0-9.eE]+) .*/\1/p' "$dir/ksens.log" | tail -1)
awk -v v="$kf" 'BEGIN { exit !(v ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ && v + 0 > 1e8 && v + 0 < 1e10) }' ||
  { echo "error: no sensor frequency (a ksensf line of 0.1 to 10 GHz) in $dir/ksens.log" >&2; exit 1; }
emit "# ksens: circuits/ksens.spice running (sens_en high) into the real fcount at the corner, the ring's frequency at fcount's clk pin over 20 periods (deck $dir/ksens.sp, ${tk} s)" \
     "ksens_f = $kf"

# ---- with --step-only: the block decks that sspll-model step does not read are not run
# step (src/tools/model/step.cpp) runs the loop core with ss_en 1, fll_en 0, hold 0: the sampler's
# pulses (sspd_*, sspd_current) into the filter (lpf_*) on one band's table, f_lock = div_ratio x
# f_ref, the pumps' compliance (pump_v_high, pump_v_knee). With fll_en 0 the model drops fb's edges
# before the pfd (so div_delay, pfd_*, retime_* and fllcp's pump never act), with hold 0 the hold
# divider (hold_v_mid, hold_r) is off, and the lock detector's reads and clk125's edges
# (refdiv_*) are only recorded. read_params still asks for every entry, so each is written as a
# placeholder (the model's test parameters, tests/model/test_model.cpp: typ figures of the blocks'
# headers) after a comment line that says NOT MEASURED and why.
if [ "$step_only" -eq 1 ]; then
  na="NOT MEASURED in this file (--step-only: sspll-model step runs with fll_en 0 and hold 0 and reads none of it); placeholder of the model's test parameters (tests/model/test_model.cpp), no circuit figure"
  emit "# fllcp: $na" "fllcp_i_up = 32.4e-6" "fllcp_i_dn = 33.5e-6" "hold_v_mid = 0.595" "hold_r = 906" \
       "# pfd (helper deck): $na; pfd_release_delay: the pfd header's typ t_rel" \
       "pfd_first_edge = 1" "pfd_delay = 563e-12" "pfd_reset_delay = 121e-12" "pfd_min_pulse = 434e-12" "pfd_release_delay = 1.50e-9" \
       "# refdiv4 (helper deck): $na" "refdiv_phase = 0" "refdiv_delay = 406e-12" \
       "# fllcp dead zone (deadzone deck): $na" "fllcp_dead_zone = 261e-12" \
       "# retime (retime deck): $na" "retime_resolution = 100e-12" "retime_capture_delay = 136e-12" "retime_setup = 50e-12" "retime_clk_to_q = 167e-12" \
       "# chain (chain deck): $na" "div_delay = 0"
else
# ---- fllcp DC
deck fllcp "params-fllcp at $corner" "$P/fllcp.sp" -- 's/@VCTL@/0.6/g'
tf=$(run fllcp "")
iup=$(val fllcp_source_a "$dir/fllcp.log"); idn=$(val fllcp_sink_a "$dir/fllcp.log")
vmid=$(val fllcp_hold_mid_v "$dir/fllcp.log"); rhold=$(val fllcp_hold_r_ohm "$dir/fllcp.log")
emit "# fllcp: up static, vctl held at 0.6 V, ib from the bias block's ib_fll (deck $dir/fllcp.sp, ${tf} s)" "fllcp_i_up = $iup" \
     "# fllcp: dn static, as fllcp_i_up" "fllcp_i_dn = $idn" \
     "# fllcp: hold = 1, vctl loaded only by the offset source (as fllcp_i_up)" "hold_v_mid = $vmid" \
     "# fllcp: hold = 1, vctl's shift for -3 to +3 uA into it (as fllcp_i_up)" "hold_r = $rhold"

# ---- helper path at 500 MHz: the pfd's timing and refdiv4
# fbpwl FILE PERIOD_PS OFFSETS...: vfb's PWL, 40 ps edges, high for half the period, each offset
# for one group of 4 rising edges, the first edge at 1 ns
fbpwl() {
  local f=$1 per=$2; shift 2
  awk -v offs="$*" -v per="$per" 'BEGIN {
    n = split(offs, o, " "); printf "vfb fbsrc 0 PWL(0 0"; c = 0
    for (g = 1; g <= n; g++) for (k = 0; k < 4; k++) {
      e = (g - 1) * 4 + k; t = 1000 + e * per + o[g]
      printf " %.1fp 0 %.1fp {vdd} %.1fp {vdd} %.1fp 0", t, t + 40, t + per / 2, t + per / 2 + 40
      if (++c % 3 == 0) printf "\n+"
    }
    printf ")\n" }' > "$f"
}
fbpwl "$dir/helper-fb.spice" 2000 0 0
hstep=20p
htstop=$(( 1000 + 2 * 8000 + 500 ))
deck helper "params-helper at $corner: the helper's path at 500 MHz, 2 comparisons" \
  "$P/helper.sp" "$root/circuits/refdiv4.spice" "$dir/helper-fb.spice" -- \
  's/@VCTL@/0.6/g' "s/@STEP@/$hstep/g" "s/@TSTOP@/${htstop}p/g"
th=$(run helper helper_done)
awk -f "$P/xings.awk" "$dir/helper.txt" > "$dir/helper-xings.txt" || { echo "error: no crossings from $dir/helper.txt" >&2; exit 1; }
awk -v mode=path -f "$P/charge.awk" -f "$P/helper.awk" "$dir/helper-xings.txt" "$dir/helper.txt" > "$dir/helper-figures.txt" || { echo "error: helper analysis failed" >&2; exit 1; }
hf=$dir/helper-figures.txt
hc() { grep "^# $1" "$2" | sed 's/^# /#   /' >> "$tmp"; }
emit "# helper deck (deck $dir/helper.sp, ${th} s, trap at $hstep at most): ref through 50 ohm -> pulser -> refo -> pfd and refdiv4, fb's source edges at the reference source's, fllcp into 0.6 V, retime and the logic's loads, 2 comparisons"
hc pfd "$hf"
ent "# pfd: the refo edge (counted from 1 after fll_en rose) that the first comparison follows; each later one 4 edges on" pfd_first_edge "$hf"
ent "# pfd: mean of the refo pin -> up rise and fb pin -> dn rise over the comparisons (the pulser's ref -> refo delay is not in it)" pfd_delay "$hf"
ent "# pfd: later output's rise to RESET_B's fall, comparison 2" pfd_reset_delay "$hf"
ent "# pfd: width at vdd/2 of the later output (both fall together), comparison 2" pfd_min_pulse "$hf"
# pfd_release_delay, the model's t_rel (circuits/pfd.spice, "First comparison"): reference edges
# later than fb's first edge + t_rel are counted. The helper deck measures fb's first edge to the
# release flop's Q (its pfd_release_delay line, REL - F); the retiming on the reference's falling
# edge adds half a reference period (1 ns at f_ref) and the retiming flop's setup, which this script
# does not run: it is taken from the pfd's release bench as pfd.spice gives it (t_rel 1.50 / 1.71 /
# 1.36 ns against REL - F 0.439 / 0.614 / 0.317 ns at typ / slow / fast: 0.061 / 0.096 / 0.043 ns).
case $corner in typ) rsetup=0.061e-9 ;; slow) rsetup=0.096e-9 ;; fast) rsetup=0.043e-9 ;;
  *) echo "error: no retiming setup of the pfd's release for corner $corner" >&2; exit 1 ;; esac
relf=$(val pfd_release_delay "$hf") || exit 1
emit "# pfd: t_rel = the helper deck's fb edge to release flop $relf s + half the reference period + the retiming flop's setup $rsetup s (pfd.spice's release bench, not run here)" \
     "pfd_release_delay = $(awk -v a="$relf" -v f=500e6 -v s="$rsetup" 'BEGIN { printf "%.6e", a + 0.5 / f + s }')"
hc refdiv4 "$hf"
ent "# refdiv4: the phase of reference edges (n from 0 at the deck's first edge) that clk125 follows in this run (refdiv4 has no reset)" refdiv_phase "$hf"
ent "# refdiv4: ref pin (after 50 ohm) rising to clk125 rising, through the pulser's refo, mean after 4 ns" refdiv_delay "$hf"

# ---- fllcp's dead zone: up/dn from sources through kit buffers, one comparison a 3 ns slot
# both outputs fall together the pfd's minimum pulse (the helper deck's, at this corner) after
# the later rise
dzslot=3000; dzt0=1000; dzminp=$(awk -v p="$(val pfd_min_pulse "$hf")" 'BEGIN { printf "%.0f", p * 1e12 }')
awk -v sl="$dzslot" -v t0="$dzt0" -v minp="$dzminp" 'BEGIN {
  # slot 0 at zero separation, then up first and dn first in turn at 100, 120, ... 500 ps
  s = 0; seps[s++] = 0; for (x = 100; x <= 500; x += 20) { seps[s++] = -x; seps[s++] = x }
  for (k = 0; k < s; k++) {
    ts = t0 + k * sl + 200; x = seps[k]
    if (x < 0) { u = ts; d = ts - x } else { d = ts; u = ts + x }
    l = (u > d ? u : d) + minp
    up = up sprintf(" %.1fp 0 %.1fp {vdd} %.1fp {vdd} %.1fp 0", u, u + 40, l, l + 40)
    dn = dn sprintf(" %.1fp 0 %.1fp {vdd} %.1fp {vdd} %.1fp 0", d, d + 40, l, l + 40)
    if (k % 3 == 2) { up = up "\n+"; dn = dn "\n+" }
  }
  printf "vup upsrc 0 PWL(0 0%s)\nvdn dnsrc 0 PWL(0 0%s)\n", up, dn
  printf "%d\n", s > "/dev/stderr" }' > "$dir/deadzone-src.spice" 2> "$dir/deadzone-n.txt"
dzn=$(cat "$dir/deadzone-n.txt")
dztstop=$(( dzt0 + dzn * dzslot + 200 ))
deck deadzone "params-deadzone at $corner: fllcp driven on up and dn, $dzn comparisons" "$P/deadzone.sp" "$dir/deadzone-src.spice" -- \
  's/@VCTL@/0.6/g' 's/@STEP@/20p/g' "s/@TSTOP@/${dztstop}p/g" "s/@SLOT@/$dzslot/g" "s/@MINP@/$dzminp/g"
tz=$(run deadzone deadzone_done)
awk -f "$P/xings.awk" "$dir/deadzone.txt" > "$dir/deadzone-xings.txt" || { echo "error: no crossings from $dir/deadzone.txt" >&2; exit 1; }
awk -v slot="${dzslot}e-12" -v t0="${dzt0}e-12" -v nslot="$dzn" -f "$P/charge.awk" -f "$P/deadzone.awk" "$dir/deadzone-xings.txt" "$dir/deadzone.txt" > "$dir/deadzone-figures.txt" ||
  { echo "error: dead-zone analysis failed" >&2; exit 1; }
zf=$dir/deadzone-figures.txt
emit "# dead-zone deck (deck $dir/deadzone.sp, ${tz} s): fllcp into 0.6 V, up and dn through kit buffers, |up - dn| 100 to 500 ps in 20 ps steps each way, both falling ${dzminp} ps after the later rise"
hc fllcp "$zf"
ent "# fllcp: mean of both sides' |up - dn| at which a comparison's charge crosses 1 fC (linear between the bracketing points); the model switches the pump on that long after the first output's rise" fllcp_dead_zone "$zf"

# ---- retime alone: captures (resolution, capture delay), sync 1 setup, output clock-to-q
rslot=2000; rt0=1000; nset=34
awk -v sl="$rslot" -v t0="$rt0" -v nset="$nset" 'BEGIN {
  # capture slots: up first and dn first in turn at 20, 30, ... 220 ps, clk late in the slot
  s = 0; for (x = 20; x <= 220; x += 10) { seps[s] = x; sg[s++] = 0; seps[s] = x; sg[s++] = 1 }
  nres = s
  # sync 1 slots: 300 ps apart, sign alternating; the first with clk at 900 ps (after both
  # changes: a known state; each clk pulse is high 1 ns and ends before the next rises), then
  # the clk rise at 100, 120, ... ps after the first edge of the slot
  for (k = 0; k < nset; k++) { seps[s] = 300; sg[s] = k % 2; ck[s++] = (k == 0) ? 900 : 100 + 20 * (k - 1) }
  for (k = 0; k < s; k++) {
    ts = t0 + k * sl + (k < nres ? 200 : 0)
    if (sg[k] == 0) { u = ts; d = ts + seps[k] } else { d = ts; u = ts + seps[k] }
    l = ts + seps[k] + 450
    c = (k < nres) ? t0 + k * sl + 1500 : ts + ck[k]
    up = up sprintf(" %.1fp 0 %.1fp {vdd} %.1fp {vdd} %.1fp 0", u, u + 40, l, l + 40)
    dn = dn sprintf(" %.1fp 0 %.1fp {vdd} %.1fp {vdd} %.1fp 0", d, d + 40, l, l + 40)
    cl = cl sprintf(" %.1fp 0 %.1fp {vdd} %.1fp {vdd} %.1fp 0", c, c + 40, c + 1000, c + 1040)
    if (k % 3 == 2) { up = up "\n+"; dn = dn "\n+"; cl = cl "\n+" }
  }
  printf "vup upsrc 0 PWL(0 0%s)\nvdn dnsrc 0 PWL(0 0%s)\nvck cksrc 0 PWL(0 0%s)\n", up, dn, cl
  printf "%d\n", nres > "/dev/stderr" }' > "$dir/retime-src.spice" 2> "$dir/retime-n.txt"
nres=$(cat "$dir/retime-n.txt")
rtstop=$(( rt0 + (nres + nset) * rslot + 500 ))
deck retime "params-retime at $corner: captures, sync 1 setup and clock-to-q, $((nres + nset)) slots" "$P/retime.sp" "$dir/retime-src.spice" -- \
  's/@STEP@/20p/g' "s/@TSTOP@/${rtstop}p/g" "s/@SLOT@/$rslot/g"
tr=$(run retime retime_done)
awk -f "$P/xings.awk" "$dir/retime.txt" > "$dir/retime-xings.txt" || { echo "error: no crossings from $dir/retime.txt" >&2; exit 1; }
awk -v slot="${rslot}e-12" -v t0="${rt0}e-12" -v nres="$nres" -v nslot="$nset" -f "$P/retime.awk" "$dir/retime-xings.txt" > "$dir/retime-figures.txt" ||
  { echo "error: retime analysis failed" >&2; exit 1; }
rf=$dir/retime-figures.txt
emit "# retime deck (deck $dir/retime.sp, ${tr} s): retime alone, up and dn through kit buffers, clk through refdiv4's output inverters;" \
     "# $nres capture slots (|up - dn| 20 to 220 ps in 10 ps steps each way, sign alternating), $nset sync 1 slots (clk rise stepped by 20 ps), trap at 20 ps at most"
grep '^# ' "$rf" | sed 's/^# /#   /' >> "$tmp"
ent "# retime: mean of both sides' midpoints between the largest undecided and the smallest decided |up - dn| (capture state at the slot's end)" retime_resolution "$rf"
ent "# retime: later output's rise to the capture flop's rise (vdd/2), mean over the decided slots of 200 ps or more" retime_capture_delay "$rf"
rsraw=$(val retime_setup_raw "$rf")
ent "# retime: sync 1 setup: for captures rising and falling apart, the midpoint of the largest missed and the smallest read change-to-clk time; the larger of the two (raw $rsraw s, floored at 0)" retime_setup "$rf"
ent "# retime: clk rise to dec_up / dec_dn change (vdd/2), into 34 fF and a logic flop's input gates, mean" retime_clk_to_q "$rf"

# ---- divider chain: div_delay
# From the chain deck, or (MODEL_CHAIN_TRACE set, by benches/model.sh) from the traces that the
# bench model's divider search wrote at 8.0 GHz: benches/model.sp at a 16 GHz source is the
# circuit, the drive and the step of chain.sp, run longer; the fb edges read are those of chain.sp's
# run either way (after 2 ns, before its end at 6.1 ns), so div_delay is the same figure.
fsrc=16e9; cstep=1.25p; cnset=1; cstop=6.1n; ctend=6.1e-9
if [ -n "${MODEL_CHAIN_TRACE:-}" ]; then
  [ -s "$MODEL_CHAIN_TRACE" ] || { echo "error: MODEL_CHAIN_TRACE=$MODEL_CHAIN_TRACE is not a file" >&2; exit 1; }
  ctxt=$MODEL_CHAIN_TRACE
  csrc="traces $ctxt of the divider search's 8.0 GHz point (benches/model.sp, its CPU time in the search's)"
else
  deck chain "params-chain at $corner: helper divider chain from a 16 GHz source" "$P/chain.sp" "$root/circuits/tspc4.spice" -- \
    "s/@FSRC@/$fsrc/g" "s/@STEP@/$cstep/g" "s/@TSTOP@/$cstop/g" "s/@NSET@/$cnset/g"
  tc=$(run chain chain_done)
  ctxt=$dir/chain.txt
  csrc="deck $dir/chain.sp, ${tc} s"
fi
awk -f "$P/xings.awk" "$ctxt" > "$dir/chain-xings.txt" || { echo "error: no crossings from $ctxt" >&2; exit 1; }
# fb's period must be 32 source periods (div_ratio)
awk -v tset=2e-9 -v f="$fsrc" '$1 == "x" && $2 == "v(fb)" && $3 == "r" && $4 + 0 > tset { t[++n] = $4 + 0 }
  END { if (n < 2) exit 1; for (k = 2; k <= n; k++) { p = (t[k] - t[k-1]) * f; if (p < 31.75 || p > 32.25) exit 1 } }' "$dir/chain-xings.txt" ||
  { echo "error: fb's period in $ctxt is not 32 source periods (or fewer than 2 fb edges after 2 ns)" >&2; exit 1; }
awk -v tset=2e-9 -v tend="$ctend" -f "$P/chain.awk" "$dir/chain-xings.txt" > "$dir/chain-figures.txt" || { echo "error: chain analysis failed" >&2; exit 1; }
emit "# chain ($csrc): div2 -> hdiv4 -> cml2cmos -> tspc4 -> pfd fb pin from a 16 GHz sine through 231 ohm a side, trap at 1.25 ps, fb edges from 2 to 6.1 ns; fb's period checked at 32 source periods"
grep '^# ' "$dir/chain-figures.txt" | sed 's/^# /#   /' >> "$tmp"
ent "# chain: fb rise less the tank's rising crossing that its stage-by-stage trace ends on, mean" div_delay "$dir/chain-figures.txt"
fi  # --step-only

# ---- sspd: from benches/sspd-char.sh
schar=$root/benches/sspd-char.sh
[ -f "$schar" ] || { echo "error: benches/sspd-char.sh is not there: no sspd_* entries" >&2; exit 1; }
mkdir -p "$dir/sspd"
ts0=$(date +%s)
sout=$(SIGNOFF_DIR=$dir/sspd bash "$schar") || { echo "error: benches/sspd-char.sh failed (run folder $dir/sspd)" >&2; exit 1; }
tss=$(( $(date +%s) - ts0 ))
# (here-strings, not pipes: under pipefail a pipe fails if its writer is cut off by a grep -q that
# stops at its match; one run missed a line that its file held: notes/params-pipefail-grep.md)
for n in sspd_lock_timing sspd_t_sample sspd_td sspd_tp; do
  grep -qE "^$n = " <<< "$sout" || { echo "error: benches/sspd-char.sh printed no $n" >&2; exit 1; }
done
grep -qE '^table sspd_current$' <<< "$sout" || { echo "error: benches/sspd-char.sh printed no table sspd_current" >&2; exit 1; }
emit "# sspd: the lines below as benches/sspd-char.sh printed them (run folder $dir/sspd, ${tss} s wall)"
printf '%s\n' "$sout" | awk '
  /^table / { intable = 1; print "# sspd: " $2 " as benches/sspd-char.sh printed it"; print; next }
  intable && /^end$/ { intable = 0; print; next }
  intable { print; next }
  /^#/ { print; next }
  /^[a-z_]+ = / { print "# sspd: " $1 " as benches/sspd-char.sh printed it"; print; next }
  NF { print "# " $0 }' >> "$tmp"

# ---- lockdet: the lock detector's window (benches/params/lockdet.sh: its deck and reader), the
# entries and their comment lines as it prints them
# With some bands only (the loop bench's side run, whose file only `sspll-model step` reads: the
# sub-sampling loop from its settled state, with the logic and the lock detector out of it) the deck
# is not run (about 400 CPU-s at typ) and the entries are written as the window of the model's
# test parameters, each line saying so; with all bands (the bench model, whose file the logic's
# bench reads) it is run.
[ -f "$ldsh" ] || { echo "error: benches/params/lockdet.sh is not there: no ld_* entries" >&2; exit 1; }
if [ -n "$ld_pid" ]; then
  lrc=0; wait "$ld_pid" || lrc=$?
  ld_pid=
  [ "$lrc" -eq 0 ] || { echo "error: benches/params/lockdet.sh failed (exit $lrc, run folder $dir/lockdet):" >&2; cat "$dir/lockdet/entries.err" >&2; exit 1; }
  lout=$(cat "$dir/lockdet/entries.out")
elif [ "$bands" = all ] && [ "$step_only" -eq 0 ]; then
  mkdir -p "$dir/lockdet"
  lout=$(SIGNOFF_DIR=$dir/lockdet bash "$ldsh") || { echo "error: benches/params/lockdet.sh failed (run folder $dir/lockdet)" >&2; exit 1; }
else
  lout=$(printf '%s\n' \
    "# lockdet: NOT MEASURED in this file (bands $bands$([ "$step_only" -eq 0 ] || echo ', --step-only'): the step reads no lock detector); the window below is that of the model's test parameters (tests/model/test_model.cpp) with the circuit's latency of 1 (lockdet.spice), no circuit figure" \
    "ld_win_lo_ps = -4" "ld_win_hi_ps = 4" "ld_win2_lo_ps = 27.25" "ld_win2_hi_ps = 35.25" "ld_latency = 1")
fi
for n in ld_win_lo_ps ld_win_hi_ps ld_win2_lo_ps ld_win2_hi_ps ld_latency; do
  grep -qE "^$n = " <<< "$lout" || { echo "error: benches/params/lockdet.sh printed no $n" >&2; exit 1; }
done
printf '%s\n' "$lout" | grep -E '^(#|ld_[a-z0-9_]+ = )' >> "$tmp"

# ---- osc: the bands
# Phase 1 (or the single phase): every asked code, in one run (--jobs 1) or the streams started
# above; each oscpt line of phase 1 goes to $dir/osc-points.txt tagged "e" (two phases: the
# oscillator bench's deck, 0.8 ns) or "f" (bands.sp, 3 ns).
ptag=f; pdeck=benches/params/bands.sp
[ "$twophase" -eq 1 ] && { ptag=e; pdeck="benches/osc.sp (the oscillator bench's deck, its rule cut to the band edges)"; }
if [ "$jobs" -eq 1 ]; then
  if [ "$twophase" -eq 1 ]; then oscsp "$dir/osc.sp" "$codes" edges || exit 1; else oscsp "$dir/osc.sp" "$codes" full || exit 1; fi
  to=$(run osc "")
  odesc="deck $dir/osc.sp, ${to} s"; nrun=1
  osclogs=("$dir/osc.log")
else
  # the streams started above: each must have ended well (benches/lib/ngspice.sh's checks)
  orc=0; odesc=""; tos=0
  for ((k = 0; k < ${#osc_pids[@]}; k++)); do
    src=0; wait "${osc_pids[k]}" || src=$?
    osc_pids[k]=""
    sd=${osc_dirs[k]}
    if [ "$src" -ne 0 ]; then
      echo "error: band stream $((k + 1)) (codes ${osc_codes[k]}, $sd) failed (exit $src):" >&2; cat "$sd/stream.err" >&2; orc=1; continue
    fi
    tk=$(ngs_cpu "$sd" osc)
    tos=$(awk -v a="$tos" -v b="$tk" 'BEGIN { printf "%.1f", a + b }')
    odesc="$odesc${odesc:+; }deck $sd/osc.sp: codes ${osc_codes[k]}, ${tk} s"
  done
  [ "$orc" -eq 0 ] || exit 1
  odesc="$odesc; ${tos} s in all"; nrun=${#osc_dirs[@]}
  osclogs=()
  for sd in "${osc_dirs[@]}"; do osclogs+=("$sd/osc.log"); done
fi
cat "${osclogs[@]}" | grep '^oscpt ' | sed "s/^/$ptag /" > "$dir/osc-points.txt" || true
emit "# vco bands, phase 1: $pdeck with the corner's header and netlist, codes $codes, in $nrun ngspice run(s) ($odesc)"
# p2run LIST: runs the phase-2 (or 3) decks named in LIST ("NAME ..."; each $dir/NAME/osc.sp
# written), at most jobs - 1 at once (one at a time with --jobs 1), each in its own session; adds
# their oscpt lines to osc-points.txt tagged f and their runs to p2desc
p2desc=""; p2cpu=0
p2run() {
  local names=($1) pids=() nm k rc=0 cap=$(( jobs > 1 ? jobs - 1 : 1 ))
  for ((k = 0; k < ${#names[@]}; k++)); do
    nm=${names[k]}
    if [ "$jobs" -eq 1 ]; then
      ngs_run --errors 'singular matrix.*tran|doAnalyses' "$dir/$nm" osc >&2 || rc=1
    else
      setsid bash -c 'low_group; source "$1"; ngs_run --errors "singular matrix.*tran|doAnalyses" "$2" osc' osc-stream \
        "$root/benches/lib/ngspice.sh" "$dir/$nm" > "$dir/$nm/stream.out" 2> "$dir/$nm/stream.err" &
      pids+=("$!"); osc_pids+=("$!")
      if [ ${#pids[@]} -ge "$cap" ] || [ "$k" -eq $(( ${#names[@]} - 1 )) ]; then
        local p; for p in "${pids[@]}"; do wait "$p" || rc=1; done
        pids=()
      fi
    fi
  done
  [ "$rc" -eq 0 ] || { for nm in "${names[@]}"; do cat "$dir/$nm/stream.err" 2>/dev/null; done >&2
    echo "error: a band run of phase 2 failed (${names[*]} in $dir)" >&2; return 1; }
  for nm in "${names[@]}"; do
    grep '^oscpt ' "$dir/$nm/osc.log" | sed 's/^/f /' >> "$dir/osc-points.txt"
    local t; t=$(ngs_cpu "$dir/$nm" osc)
    p2cpu=$(awk -v a="$p2cpu" -v b="$t" 'BEGIN { printf "%.1f", a + b }')
    p2desc="$p2desc${p2desc:+; }deck $dir/$nm/osc.sp ${t} s"
  done
}
if [ "$twophase" -eq 1 ]; then
  # Phase 2: each code whose two edges lie either side of 16 GHz (either way round): bands.sp with
  # those edges given, its rule from there (v1 on the line between them, v2, v3), 3 ns points
  p2=$(awk '$1 == "e" { for (i = 3; i <= NF; i++) { split($i, kv, "="); v[kv[1]] = kv[2] }
      c = v["code"] + 0; if (v["vctl"] + 0 == 0.25) lo[c] = v["f"]; else if (v["vctl"] + 0 == 0.95) hi[c] = v["f"] }
    END { for (c = 0; c < 16; c++) if ((c in lo) && (c in hi)) { a = lo[c] - 16e9; b = hi[c] - 16e9
      if (a * b <= 0 && a != b) printf "%d %s %s\n", c, lo[c], hi[c] } }' "$dir/osc-points.txt")
  names=""
  while read -r c f0 f1; do
    [ -n "$c" ] || continue
    mkdir -p "$dir/osc-b$c"; ngs_spiceinit "$dir/osc-b$c"
    oscsp "$dir/osc-b$c/osc.sp" "$c" given "$f0" "$f1" || exit 1
    names="$names osc-b$c"
  done <<< "$p2"
  if [ -n "$names" ]; then p2run "$names" || exit 1; fi
  # Phase 3 (rare): a code whose 16 GHz segment still ends on an edge of phase 1 (v2 would have
  # reached that edge): that edge again in bands.sp (3 ns), so that the slope at the band's 16 GHz
  # point, its Kvco in the model, comes from two 3 ns points
  p3=$(awk -v want="$(echo "$p2" | awk '{ printf "%s ", $1 }')" -v mode=edge -f "$P/bandpts.awk" "$dir/osc-points.txt")
  names=""
  while read -r c v; do
    [ -n "$c" ] || continue
    mkdir -p "$dir/osc-b$c-e"; ngs_spiceinit "$dir/osc-b$c-e"
    oscsp "$dir/osc-b$c-e/osc.sp" "$c" list "$v" || exit 1
    names="$names osc-b$c-e"
  done <<< "$p3"
  if [ -n "$names" ]; then p2run "$names" || exit 1; fi
  emit "# vco bands, phase 2: benches/params/bands.sp (3 ns points) for the codes whose phase-1 edges lie either side of 16 GHz ($(echo "$p2" | awk '{ printf "%s%s", (NR > 1 ? " " : ""), $1 }')), from those edges on by its rule${p2desc:+ ($p2desc; ${p2cpu} s in all)}"
fi
emit "# each row: vctl (V) and the frequency (Hz) of one oscpt point, sorted by vctl, with its deck: 0.8 ns (benches/osc.sp) or 3 ns (benches/params/bands.sp);" \
     "# a 3 ns point replaces a 0.8 ns one at the same vctl"
awk -v want="$codes" -v mode=table -f "$P/bandpts.awk" "$dir/osc-points.txt" >> "$tmp" ||
  { echo "error: bad or missing oscpt lines in $dir/osc-points.txt (${osclogs[*]})" >&2; exit 1; }

# ---- the whole file must parse
if [ "$bands" = all ]; then
  "$model" openloop "$tmp" > "$dir/openloop.txt" 2>&1 || {
    echo "error: build/bin/sspll-model openloop rejects $tmp:" >&2; cat "$dir/openloop.txt" >&2; exit 1; }
else
  if ! "$model" openloop "$tmp" > "$dir/openloop.txt" 2>&1; then
    grep -q 'no band of the parameter file reaches' "$dir/openloop.txt" || {
      echo "error: build/bin/sspll-model openloop rejects $tmp:" >&2; cat "$dir/openloop.txt" >&2; exit 1; }
  fi
fi
sed 's/^/# openloop: /' "$dir/openloop.txt" >> "$tmp"

# ---- paths: every one in OUT relative to the run folder (SIGNOFF_DIR: "deck model-params/lpf.sp")
# or to the project, $PDK_ROOT by its name; none of this machine's (OUT may be committed, as
# tests/cases/model/params-*.txt are). The run folder is replaced in its resolved and its given
# form; a path left absolute after that fails the script.
rreal=$(readlink -f "$sdir"); rgiven=$(cd "$sdir" && pwd)
awk -v r1="$rreal" -v r2="$rgiven" -v p="$root" -v k="${PDK_ROOT:-}" '
  function subst(s, a, b,   o, i) {
    if (a == "") return s
    o = ""
    while ((i = index(s, a)) > 0) { o = o substr(s, 1, i - 1) b; s = substr(s, i + length(a)) }
    return o s
  }
  { s = $0
    s = subst(s, r1 "/", ""); s = subst(s, r2 "/", ""); s = subst(s, r1, "."); s = subst(s, r2, ".")
    s = subst(s, p "/", ""); if (k != "") s = subst(s, k, "$PDK_ROOT")
    print s }' "$tmp" > "$tmp.rel" || { echo "error: could not make the paths of $tmp relative" >&2; exit 1; }
if grep -nE '(^|[^[:alnum:]_.)/-])/[[:alnum:]_.-]+/' "$tmp.rel" >&2; then
  echo "error: $tmp keeps the absolute paths above (outside the run folder $rreal and the project)" >&2; exit 1
fi
mv "$tmp.rel" "$tmp"
mkdir -p "$(dirname "$out")"
cp "$tmp" "$out"
echo "# wrote $out (corner $corner, bands $bands)" >&2
