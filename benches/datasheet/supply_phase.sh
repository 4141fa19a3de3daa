#!/usr/bin/env bash
# supply_phase: the locked output's phase against the reference, per 10 mV of each supply, from
# the transistors (a development bench for the datasheet; not a sign-off bench).
#   benches/datasheet/supply_phase.sh [RUNDIR]     (typ; 30 to 45 minutes of one core)
#   benches/datasheet/supply_phase.sh --measure RUNDIR   (the figures again from RUNDIR/loop.txt)
# What it runs: the loop bench's closed-loop deck (benches/loop.sp through the same header, cells
# and levels as benches/loop.sh, sspd as its extracted layout build/extracted/sspd.spice; pump on,
# helper off, 1.25 ps trap step) at typ, band 8 and vctl 0.821 V (benches/corners.sh's preset),
# with no reference phase step. The first reference edge comes at DELAY_PS (default 452 ps: the
# bench's 466 ps less the 14.1 ps starting error that the bench measured at typ, so that the run
# starts near lock and the start leaves less of a tail), then:
#   part A  edges 0 to NA-1 (NA = 24 reference cycles): the loop settles on the nominal supplies;
#   vddh    steps by +DVH (default 50 mV) with a 100 ps ramp, midway between edges NA-1 and NA;
#   part B  NB cycles (default 30): the loop settles again;
#   vdd     steps by +DV (default 10 mV), 100 ps ramp, midway between the last edge of B and
#           the first of C;
#   part C  NC cycles (default 30).
# 84 reference cycles in all by default. Why 30 after each step: in the first run, with 18 (run
# build/datasheet/supply-phase-typ, NB = NC = 18), part B had not settled: the vddh step's
# frequency push (about -7.5 MHz, benches/datasheet/osc_pushing.sh) leaves a tail that decays by
# about 0.85 a cycle, and the mean over B's last 8 edges still drifted by -0.59 ps between its
# first and last 4 edges. Measure: build/bin/sspll-measure loop --phase --edges gives at each
# rising reference edge (its mid-level at the ref node) the time to the next rising crossing of
# v(tp) - v(tn), as e = that time less the lock timing of the final 8 cycles, wrapped into one
# carrier period (the error that benches/loop.sh defines); the settled lock phase of a part is
# the mean of e over its last 8 edges, and
#   dphase_vddh_ps_10mv = (B - A) * 10 mV / DVH,   dphase_vdd_ps_10mv = (C - B) * 10 mV / DV
# (positive: the oscillator's crossing comes later after the reference edge). The wander that the
# figures stand against: the largest |e - mean| over each part's last 8 edges, and the drift of
# the mean between the first and last 4 of them; and the settled vctl of each part (its mean over
# the same 8 cycles) and its shift per volt of each step, which with the band's Kvco gives the
# pushing that the loop took up.
# Why 50 mV on vddh and 10 mV on vdd: vdd sets the pulser's inverter delays, which set the
# sampling instant against the reference edge one for one, so its shift was expected well above
# the settled wander at 10 mV; vddh reaches the loop's timing only through the tank (amplitude,
# frequency pushing, which the filter's integrator takes up), so its shift was expected small, and
# 50 mV is scaled to 10 mV (linear).
# A step of 0 (DVH=0, DV=0) makes a reference run; benches/datasheet/phase_diff.sh takes the
# difference of two runs edge by edge, which leaves the response to the one step they differ in.
# Current figures (typ, sspd extracted, transistors; notes/supply-sensitivity.md has all five runs):
#   build/datasheet/supply-phase-typ-long (defaults, 2432 CPU s): part means A 1.994, B 1.962,
#   C 0 ps; dphase_vddh_ps_10mv -0.007, dphase_vdd_ps_10mv -1.962 (B still drifting -0.11 ps);
#   the reference runs -ref-h (DV=0, 2461 s) and -ref-0 (DVH=0 DV=0, 2521 s) give, by difference,
#   vdd -1.705 ps per 10 mV (22-30 cycles after the step) and vddh +0.025 ps per 10 mV (52-60
#   cycles after, a 50 mV step scaled; transient peak +0.57 ps per 10 mV).
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
. "$root/benches/datasheet/lib.sh"
measure_only=0
if [ "${1:-}" = --measure ]; then measure_only=1; shift; fi
run=${1:-$root/build/datasheet/supply-phase-typ}
mkdir -p "$run"; run=$(readlink -f "$run")
corner=typ
corner_set "$corner"
code=$corner_code vctl=$corner_vctl
delay=${DELAY_PS:-452}
dvh=${DVH:-0.05}; dv=${DV:-0.01}
# the parts' lengths in reference cycles (the header says why 24, 30 and 30)
tref=2000 na=${NA:-24} nb=${NB:-30} nc=${NC:-30}
for n in na nb nc; do [[ ${!n} =~ ^[0-9]+$ ]] && [ "${!n}" -ge 10 ] || { echo "error: $n must be a whole number of 10 or more" >&2; exit 1; }; done
cycles=$((na + nb + nc))
tsh=$(awk -v d="$delay" -v k=$na -v tr=$tref 'BEGIN { printf "%.3f", d + (k - 0.5) * tr }')
tsv=$(awk -v d="$delay" -v k=$((na + nb)) -v tr=$tref 'BEGIN { printf "%.3f", d + (k - 0.5) * tr }')
tstop=$((delay + cycles * tref + 100))
if [ $measure_only = 0 ]; then
  ds_loop_setup "$corner" "$run"
  ds_loop_ref "$run" "$delay" "$cycles"
  ramp() { awk -v a="$1" 'BEGIN { printf "%.3f", a + 100 }'; }
  {
    echo "* supply_phase at $corner: code $code, vctl $vctl V, first reference edge at $delay ps; vddh +$dvh V at $tsh ps, vdd +$dv V at $tsv ps (sspd: $ds_sspd_cell)"
    echo ".include $run/header.spice"
    echo ".include $run/cells.spice"
    for level in tspc4 refdiv4 sspll; do echo ".include $root/circuits/$level.spice"; done
    echo ".include $run/ref.spice"
    ds_loop_body "$code" "$vctl" "$tstop" '{vdd}' |
      sed -e "s/^vvdd  vdd  0 {vdd}\$/vvdd  vdd  0 PWL(0 {vdd} ${tsv}p {vdd} $(ramp "$tsv")p {vdd+$dv})/" \
          -e "s/^vvddh vddh 0 {vddh}\$/vvddh vddh 0 PWL(0 {vddh} ${tsh}p {vddh} $(ramp "$tsh")p {vddh+$dvh})/"
    echo ".end"
  } > "$run/loop.sp"
  grep -q '^vvdd  vdd  0 PWL' "$run/loop.sp" && grep -q '^vvddh vddh 0 PWL' "$run/loop.sp" ||
    { echo "error: the supply sources of benches/loop.sp were not replaced" >&2; exit 1; }
  ngs_run "$run" loop || { tail -5 "$run/loop.log" >&2; exit 1; }
  awk -v ts="$tstop" 'END { exit !($1 * 1e12 >= ts - 1) }' "$run/loop.txt" ||
    { echo "error: $run/loop.txt ends before ${tstop} ps" >&2; exit 1; }
fi
"$root/build/bin/sspll-measure" loop "$run/loop.txt" --osc 'v(xdut.tp),v(xdut.tn)' --ref 'v(ref)' --n 32 \
  --cycles 8 --phase 1 --edges "$run/edges.txt" > "$run/measure.txt" 2> "$run/measure.err" ||
  { cat "$run/measure.err" >&2; exit 1; }
# parts by the edge's time (the reference edge's mid-level comes 25 ps after the PWL edge starts)
awk -v d="$delay" -v tr=$tref -v na=$na -v nb=$nb -v nc=$nc -v dvh="$dvh" -v dv="$dv" '
  /^#/ { next }
  { k = int(($2 * 1e12 - d - 25) / tr + 0.5)
    if (k >= na - 8 && k < na) { a[++n1] = $4 }
    if (k >= na + nb - 8 && k < na + nb) { b[++n2] = $4 }
    if (k >= na + nb + nc - 8 && k < na + nb + nc) { c[++n3] = $4 } }
  function stats(x, n, name,   i, s, m, dev, d1, d2) {
    if (n != 8) { printf "error: part %s has %d of its 8 edges\n", name, n > "/dev/stderr"; exit 1 }
    for (i = 1; i <= n; i++) s += x[i]; m = s / n
    for (i = 1; i <= n; i++) { v = x[i] - m; if (v < 0) v = -v; if (v > dev) dev = v }
    for (i = 1; i <= 4; i++) { d1 += x[i]; d2 += x[i + 4] }
    printf "phase_%s_ps = %.4f\n", name, m * 1e12
    printf "wander_%s_ps = %.4f\n", name, dev * 1e12
    printf "drift_%s_ps = %.4f\n", name, (d2 - d1) / 4 * 1e12
    return m }
  END {
    ma = stats(a, n1, "A"); mb = stats(b, n2, "B"); mc = stats(c, n3, "C")
    # a step of 0 (a reference run, for the difference of two runs) prints no per-10-mV figure
    if (dvh != 0) printf "dphase_vddh_ps_10mv = %.4f\n", (mb - ma) * 1e12 * 0.01 / dvh
    if (dv != 0) printf "dphase_vdd_ps_10mv = %.4f\n", (mc - mb) * 1e12 * 0.01 / dv
  }' "$run/edges.txt" | tee "$run/figures.txt"
# the settled vctl of each part: its mean over the 8 reference cycles before the part's end (the
# next step, or the same time after the last edge for part C; loop.txt column 5)
awk -v d="$delay" -v tr=$tref -v na=$na -v nb=$nb -v nc=$nc -v dvh="$dvh" -v dv="$dv" '
  NR == 1 { next }
  { t = $1 * 1e12 - d
    if (t >= (na - 8.5) * tr && t < (na - 0.5) * tr) { sa += $5; ca++ }
    if (t >= (na + nb - 8.5) * tr && t < (na + nb - 0.5) * tr) { sb += $5; cb++ }
    if (t >= (na + nb + nc - 8.5) * tr && t < (na + nb + nc - 0.5) * tr) { sc += $5; cc++ } }
  END {
    if (!ca || !cb || !cc) { print "error: no vctl samples in a part" > "/dev/stderr"; exit 1 }
    printf "vctl_A = %.5f\nvctl_B = %.5f\nvctl_C = %.5f\n", sa / ca, sb / cb, sc / cc
    if (dvh != 0) printf "dvctl_vddh_mv_per_v = %.2f\n", (sb / cb - sa / ca) / dvh * 1e3
    if (dv != 0) printf "dvctl_vdd_mv_per_v = %.2f\n", (sc / cc - sb / cb) / dv * 1e3
  }' "$run/loop.txt" | tee -a "$run/figures.txt"
grep -q '^phase_C_ps' "$run/figures.txt" && grep -q '^vctl_C' "$run/figures.txt"
