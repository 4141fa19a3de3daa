#!/usr/bin/env bash
# The lock detector's entries of the loop model's parameter file at one corner (nominal devices):
#   benches/params/lockdet.sh            (prints the entries on stdout)
# Run with the sign-off environment: SIGNOFF_DIR (run folder), SIGNOFF_HEADER (the corner's models,
# .temp, vdd, vddh), SIGNOFF_NETLIST (every leaf block, lockdet among them), SIGNOFF_CORNER.
# The deck: benches/params/lockdet.sp with circuits/refdiv4.spice (a level above the leaf blocks)
# and the corner's settings of benches/corners.sh: the sampler's vctl at the loop's lock voltage
# and the tank at the loop's own amplitude at the corner's preset band (corner_amp, as
# benches/sspd-char.sh: the window in ps scales as 1 / amplitude, so the model gets the loop's).
# The walk: 3 lead-in reference cycles at null_guess - 10 ps, 11 cycles at 2 ps a cycle (to +10
# ps: at the loop's amplitude the window is wider than at 1.2 V; 18 cycles from -7 ps missed its
# lower edge at typ in its first run), 3 cycles of a fast walk to the opposite crossing
# (null_guess + 31.25 - 10 ps), 11 cycles at 2 ps a cycle; trap, 1 ps at most a step, 58 ns. Each
# edge is known to +-1 ps (the former 21 cycles at 1 ps a cycle, 98 ns and about 1330 to 1620 CPU-s
# a corner, gave +-0.5 ps: the deck was the longest of the bench model and of the fault that reruns
# it).
# null_guess: where the lock window's centre lay in this deck's runs by hand with the lock
# detector's dummy track-and-hold and RW1/RW2 9.7 um, the drawn sampler's extracted layout (pump
# null + centre: 53.85 + 1.40 / 44.82 + 1.30 / 21.04 + 0.57 ps at typ / slow / fast,
# circuits/lockdet.spice); before, the centres of the CI run of commit 29307d3 (55.9 / 47.7 / 21.3,
# the block without the dummy), and first the schematic's nulls, which put slow's null 3.6 ps off
# and failed the former 2.5 ps check. The script fails
# if either window does not lie inside its walked span with 1 ps to spare, or if the reader finds
# anything but two windows.
# Printed (the model's units: ps, relative to the pump null, in the sampler table's convention of
# benches/sspd-char.sh: dt = the ref pin's rising mid-level crossing to the next rising zero
# crossing of v(inp) - v(inn) at the pins; e = dt - sspd_lock_timing, wrapped to the 62.5 ps
# period): ld_win_lo_ps, ld_win_hi_ps (the window at the lock crossing), ld_win2_lo_ps,
# ld_win2_hi_ps (the window near the opposite crossing, its centre placed in (0, 62.5) ps, so
# ld_win2_hi_ps may exceed 31.25: the model wraps), ld_latency (the rising clk125 edge after
# reference edge n shows, a side, the OR of the reads of edges n - ld_latency - 3 .. n -
# ld_latency), each after a comment line naming the deck. An edge is the midpoint between the last cycle read out of the window and the first read
# in it (2 ps apart: +-1 ps of quantisation).
# Cost: one ngspice run of 58 ns, 886 / 845 / 862 s of CPU at typ / slow / fast (the block with
# its dummy track-and-hold, the drawn sampler's extraction; runs by hand on a machine of 8 cores
# loaded 7 to 10; the former 98 ns deck took 1328 / 1342 / 1320 s: notes/lockdet-bench-cost.md).
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/benches/lib/ngspice.sh"
ngs_signoff_env || exit 1
source "$root/benches/corners.sh"
corner_set "$corner" || exit 1
mkdir -p "$dir"
case $corner in
  typ) guess=55.3 ;; slow) guess=46.1 ;; fast) guess=21.6 ;;
esac
lead=3; nseg=11; njump=3; dstep=2
ncyc=$((lead + nseg + njump + nseg))
tstop_ps=$((500 + (ncyc + 1) * 2000 + 200))
# the phase PWL: constant from 0.1 ns before to 0.3 ns after each reference edge (the sample and
# the timing read), ramping in between; timing at edge k (k from 0) in ps
pwl=$(awk -v g="$guess" -v lead=$lead -v ns=$nseg -v nj=$njump -v n=$ncyc -v ds=$dstep 'BEGIN {
  f = 16e9; pi = atan2(0, -1)
  for (k = 0; k <= n; k++) {
    if (k < lead) d = -10; else if (k < lead + ns) d = -10 + ds * (k - lead)
    else if (k < lead + ns + nj) d = 10 + (k - lead - ns + 1) * (31.25 - 20) / (nj + 1)
    else d = 31.25 - 10 + ds * (k - lead - ns - nj)
    ph = -2 * pi * f * (d + 10) * 1e-12; te = 525 + 2000 * k
    s = s sprintf(" %.1fp %.9f %.1fp %.9f", te - 100 > 0 ? te - 100 : 0, ph, te + 300, ph) }
  print s }')
# the sine's phase at 0: its rising crossing at the first edge (525 ps) + guess - 7 ps; the PWL
# adds the walk from there
ph0=$(awk -v g="$guess" 'BEGIN { c = 16e9 * (525 + g - 10) * 1e-12; c -= int(c); printf "%.6f", -360 * c }')
{
  echo "* lock detector parameter deck at $corner: null guess $guess ps, tank $corner_amp V peak a side"
  echo ".include $header"
  echo ".include $netlist"
  echo ".include $root/circuits/refdiv4.spice"
  echo ".param ftank=16e9 iamp=$(awk -v a="$corner_amp" 'BEGIN { printf "%.4e", a / 0.6 * 2.73e-3 * 1.2 / 1.19 }') ph0=$ph0 vcv=$corner_vctl tstop=${tstop_ps}p"
  echo "vphn phn 0 pwl($pwl)"
  cat "$root/benches/params/lockdet.sp"
} > "$dir/lockdet.sp"
ngs_spiceinit "$dir"
NGS_PART=lockdet ngs_run --mark '^walk_done' "$dir" lockdet ||
  { echo "error: the lock detector's run failed, see $dir/lockdet.log and .err" >&2; exit 1; }
cpu=$(ngs_cpu "$dir" lockdet)
awk -v T=62.5e-12 -v fe=0 -v lead=$lead -v w2pos=1 -f "$root/benches/lockdet/walk.awk" "$dir/walk.dat" > "$dir/lockdet.fig" ||
  { echo "error: the reader failed on $dir/walk.dat:" >&2; cat "$dir/lockdet.fig" >&2; exit 1; }
awk -v g="$guess" -v cpu="$cpu" -v corner="$corner" -v deck="$dir/lockdet.sp" -v ds="$dstep" '
function num(x) { return (x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) }
/^#/ { c[++nc] = $0; next }
NF == 3 && $2 == "=" { if (!num($3)) { print "error: unparsed " $0 > "/dev/stderr"; exit 1 } v[$1] = $3 }
END {
  split("null_ps win_lo_ps win_hi_ps win2_lo_ps win2_hi_ps latency_edges", need, " ")
  for (k in need) if (!(need[k] in v)) { print "error: the reader gave no " need[k] > "/dev/stderr"; exit 1 }
  d = v["null_ps"] - g; if (d > 31.25) d -= 62.5; if (d < -31.25) d += 62.5
  # both windows must lie inside the walked spans (the guess -10 to +10 ps, +21.25 to +41.25 ps)
  # with 1 ps to spare, or an edge may not have been walked across
  a1 = d + v["win_lo_ps"]; b1 = d + v["win_hi_ps"]; a2 = d + v["win2_lo_ps"]; b2 = d + v["win2_hi_ps"]
  if (a1 < -9 || b1 > 9 || a2 < 22.25 || b2 > 40.25) {
    printf "error: the windows %.3f / %.3f and %.3f / %.3f ps from the guess %s ps (pump null %s ps) are not inside the walked spans with 1 ps to spare\n", a1, b1, a2, b2, g, v["null_ps"] > "/dev/stderr"; exit 1 }
  for (k = 1; k <= nc; k++) print c[k]
  src = sprintf("lockdet deck (%s, %.0f s CPU): whole block and the sampler on one tank, %s ps a reference edge across both crossings; pump null at %.3f ps", deck, cpu, ds, v["null_ps"])
  printf "# %s; the window at the lock crossing, lower edge relative to the null\nld_win_lo_ps = %.3f\n", src, v["win_lo_ps"]
  printf "# lockdet deck, as ld_win_lo_ps: upper edge\nld_win_hi_ps = %.3f\n", v["win_hi_ps"]
  printf "# lockdet deck, as ld_win_lo_ps: the window near the opposite crossing, lower edge (centre in (0, 62.5) ps; the model wraps)\nld_win2_lo_ps = %.3f\n", v["win2_lo_ps"]
  printf "# lockdet deck, as ld_win2_lo_ps: upper edge\nld_win2_hi_ps = %.3f\n", v["win2_hi_ps"]
  printf "# lockdet deck: ld_hi / ld_lo after the rising clk125 edge that follows reference edge n are, a side, the OR of the reads of edges n - ld_latency - 3 .. n - ld_latency (every clk125 read of the run checked)\nld_latency = %d\n", v["latency_edges"]
}' "$dir/lockdet.fig"
