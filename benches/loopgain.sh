#!/usr/bin/env bash
# Bench `loopgain` (a command bench; its one row, bandwidth_blocks, is at typ, so signoff runs it
# at typ alone): the sub-sampling loop's open-loop gain from the blocks' own figures, measured on
# transistors at the corner, a short bench that sees the loop filter.
#   benches/loopgain.sh   (with the sign-off environment, as benches/model-params.sh;
#                          by hand: scripts/params-by-hand's environment, see below)
# What it runs: benches/model-params.sh OUT --bands B --step-only --points VA,VB --jobs 2 in $SIGNOFF_DIR:
#   - the filter, benches/params/lpf.sp (circuits/lpf.spice alone, .ac of its admittance at
#     1 kHz and 100 MHz): lpf_r1, lpf_c1, lpf_c2;
#   - the sampler, benches/sspd-char.sh: sspd_current (its slope at the lock crossing is Kpd),
#     sspd_lock_timing, sspd_t_sample, sspd_td, sspd_tp;
#   - the lock band's curve around its lock point: benches/params/bands.sp (the model's band-table
#     deck, 3 ns points, the 1 to 3 ns window) for band B at the two vctl points VA and VB alone;
#   every other entry of the file is a placeholder (--step-only: NOT MEASURED lines), which
#   openloop does not read;
# then build/bin/sspll-model openloop OUT --band B (src/model/openloop.hpp: Kpd, Kvco = the
# band's slope between VA and VB at its 32 f_ref point, the filter, the sampler's delay and pulse)
# and prints
#   bw_mhz    unity-gain frequency of the sampled open-loop gain (MHz)
#   pm_deg    its phase margin (deg)
#   cpu_s     CPU time of the bench (user + sys of the script and every child, s)
# and # lines: R1, C1, C2, Kpd, Kvco, the lock vctl. It exits non-zero if a deck fails, a figure
# is missing, or band B's table does not reach 32 f_ref between VA and VB (the lock point has
# moved: the band and points below are then to be set again).
# Band and points, per corner: B is the band the bench model's cold start at 500 MHz locks in (the
# CI run of commit 7b3088d, tests/cases/model/params-CORNER.txt: typ 6, slow 3, fast 11), VA and VB
# 0.1 V apart about its lock vctl there (0.4976 / 0.6056 / 0.6721 V): typ 0.45 / 0.55 V,
# slow 0.55 / 0.65 V, fast 0.62 / 0.72 V. So the figure is the model's bandwidth on the blocks'
# own figures with the band's slope over 0.1 V about the lock point (the bench model takes the
# segment of its table that holds the lock point, of about 0.1 V too: benches/params/bands.sp).
# Why this bench: the planted fault lpf_r1_width (R1 at half its resistance,
# tests/cases/faults/lpf-r1-width.patch) moves the crossover with Kpd Kvco R1; the bench model
# sees it too, but a rerun of that bench costs 1112 CPU-s at typ in the CI run of commit 72cbd79
# (3398 s in that of commit 7b3088d), and the fault is a `fails =` fault (signoff/sspll.toml:
# fails = "spec:bandwidth_blocks"), which reruns its row's bench at the row's corners on the
# patched copy and compares with the row's result in the run itself: the fault costs one run of
# the bench it aims at, so the shorter that bench, the cheaper the fault.
# Figures (schematic blocks, sspd extracted; the clean-clone CI run of commit aafe562: the run
# folder build/signoff/sspll/spec/loopgain/typ, and the planted fault lpf_r1_width's rerun of this
# bench on the patched copy, build/signoff/sspll/faults/lpf_r1_width/run/spec/loopgain/typ; each
# one's command.log), at the gain code that the logic picks from the gain sensor's count (3, count
# 186 at typ; the filter's C1 branch lpf R1 + ktrim at that code):
#                    R (lpf + ktrim, code 3)  Kvco (band 6)   bw_mhz   pm_deg   cpu_s
#   clean tree       1270.6 ohm               685 MHz/V       40.741   60.78    185
#   R1 at half        784.3 ohm               685 MHz/V       27.122   57.92    209
# Kpd 4.890 uA/ps (4.865e-05 A/rad) in both, the sampler's delay 282.8 ps and pulse 426.7 ps, lock
# vctl 0.5242 V; the continuous estimate (G1) 40.35 / 26.90 MHz. The fault's 27.122 MHz lies under
# the row's 30 MHz, so the fault is caught. The bench model's own bw_mhz at typ in the same run
# (40.290 MHz, 60.90 deg) has the same Kpd, filter and code and takes band 6's slope over
# 0.4358-0.5358 V (677 MHz/V), the segment of its table that holds the lock point: the two differ
# by that slope alone. The cold start at 500 MHz of that run's bench model locked in bands 6 / 3 /
# 10 (typ / slow / fast): typ's points still hold the lock point; slow's and fast's bands and
# points above are earlier runs' and would be set again for a run there (signoff runs typ alone).
# Earlier figures (R1 fixed, 1288 ohm: 41.320 MHz, the fault 23.788): notes/loopgain-header-history-2.md.
# Cost: sspd-char.sh most of it (131.9 CPU-s at typ in the run of commit 72cbd79, 119.6 s in the fault's rerun), the
# two band points in one deck 40.7 s (46.8 s), the filter's .ac under 1 s: cpu_s 183 and 167 in
# the run of commit 72cbd79, 185 and 209 in that of commit aafe562 (the gain sensor's deck, about
# 25 s, added)
# (8 cores, the bench scripts' ngspice runs in 5 run slots; notes/fault-lpf-short-bench.md). The
# band points' deck runs beside the others (model-params.sh --jobs 2: two ngspice at once), so the
# bench's wall time is about the sampler deck's alone: the planted fault's rerun of this bench
# comes after the rest of the sign-off, where a serial bench was part of the run's tail. The
# figures and costs of earlier runs: notes/loopgain-header-history-2.md.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/lib/ngspice.sh"
ngs_signoff_env || exit 1
model=$root/build/bin/sspll-model
[ -x "$model" ] || { echo "error: $model is not built (make all)" >&2; exit 1; }
case $corner in
  typ)  band=6;  pts=0.45,0.55 ;;
  slow) band=3;  pts=0.55,0.65 ;;
  fast) band=11; pts=0.62,0.72 ;;
  *) echo "error: no lock band and points for corner $corner" >&2; exit 1 ;;
esac
mkdir -p "$dir"
export NGS_CPU_LOG=$dir/cpu.txt
: > "$NGS_CPU_LOG"
out=$dir/loopgain.params
SIGNOFF_DIR=$dir bash "$root/benches/model-params.sh" "$out" --bands "$band" --step-only --points "$pts" --jobs 2 \
  > "$dir/params.log" 2>&1 || { tail -20 "$dir/params.log" >&2; echo "error: benches/model-params.sh failed (see $dir/params.log)" >&2; exit 1; }
if ! "$model" openloop "$out" --band "$band" > "$dir/openloop.txt" 2>&1; then
  cat "$dir/openloop.txt" >&2
  echo "error: sspll-model openloop failed on $out: band $band may no longer reach 32 f_ref between $pts V at $corner" >&2
  exit 1
fi
for n in bw_mhz pm_deg; do
  grep -qE "^$n = [-+0-9.eE]+\$" "$dir/openloop.txt" || { cat "$dir/openloop.txt" >&2; echo "error: openloop printed no $n" >&2; exit 1; }
done
c1=$(sed -n 's/^lpf_c1 = //p' "$out"); c2=$(sed -n 's/^lpf_c2 = //p' "$out")
echo "# loopgain at $corner: band $band at vctl ${pts/,/ and } V; C1 $c1 F, C2 $c2 F (lpf deck); parameter file loopgain.params of the run folder"
grep -E '^# (gain code|band|delay)' "$dir/openloop.txt"
grep -E '^(bw_mhz|pm_deg) = ' "$dir/openloop.txt"
awk '{ s += $3 + $4 } END { printf "# CPU of the ngspice runs: %.0f s\n", s }' "$NGS_CPU_LOG"
times > "$dir/times.txt"
awk 'function sec(x) { split(x, a, "m"); sub(/s$/, "", a[2]); return a[1] * 60 + a[2] }
  { t += sec($1) + sec($2) } END { printf "cpu_s = %.0f\n", t }' "$dir/times.txt"
