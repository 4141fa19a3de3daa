#!/usr/bin/env bash
# The lock detector's entries of the loop model's parameter file at one corner (nominal devices):
#   benches/params/lockdet.sh            (prints the entries on stdout)
# Run with the sign-off environment: SIGNOFF_DIR (run folder), SIGNOFF_HEADER (the corner's models,
# .temp, vdd, vddh), SIGNOFF_NETLIST (every leaf block, lockdet among them), SIGNOFF_CORNER.
# The deck: benches/params/lockdet.sp with circuits/refdiv4.spice (a level above the leaf blocks)
# and the corner's settings of benches/corners.sh: the sampler's vctl at the loop's lock voltage
# and the tank at the loop's own amplitude at the corner's preset band (corner_amp, as
# benches/sspd-char.sh: the window in ps scales as 1 / amplitude, so the model gets the loop's).
# The walk: 3 lead-in reference cycles at null_guess - 10 ps, then 2 ps a reference edge on the
# grid null_guess - 10 + 2 i ps up to point a1 (the first read out above the lock crossing's
# window), 3 cycles of a fast walk at the former deck's timings (null_guess + 12.81, 15.63 and
# 18.44 ps), then 2 ps a reference edge on the grid null_guess + 21.25 + 2 i ps up to point a2 (the
# first read out above the opposite window); trap, 1 ps at most a step. a1 / a2 = 7 / 7, 7 / 7,
# 6 / 6 at typ / slow / fast: 22 / 22 / 20 reference cycles, 44.7 / 44.7 / 40.7 ns. Each edge is
# known to +-1 ps (the former 21 cycles at 1 ps a cycle, 98 ns and about 1330 to 1620 CPU-s a
# corner, gave +-0.5 ps).
# Why these counts: this is the former 58.7 ns walk (11 points on each grid, 29 cycles) without
# what lies above each window's first read out (grid 1 points a1 + 1 .. 10, 3 or 4 cycles, and
# grid 2 points a2 + 1 .. 11, 4 or 5 cycles), so every edge, the null and the latency are read
# from the same grid points with the walk before them nearly the same: up to grid 1's point a1
# the deck is the former one cycle for cycle; on grid 2 only the cycles 5 or more edges before a
# read differ (the fast walk now starts from point a1, not 10). That history matters: the block's
# reads have a memory of several reference edges (its held differences move about a quarter of
# the way a reference edge towards a new timing's value; which node holds it was not isolated:
# the replica's bias vcm, about 43 kohm and 0.2 pF, 9 ns, would fit), so short segments, each with
# its own lead-in, do not read as the walk does (tried: the opposite window alone after one
# lead-in cycle, 14.7 ns: held differences 23 mV off the whole walk's at its first point, 5 mV
# after six edges, an edge moved by a grid step; notes/lockdet-deck-segments.md).
# Checked against the former deck on the same header and netlist at each corner (runs
# build/h-b1/ref-CORNER, former; build/h-b1/E-CORNER, this one): every edge on the same grid
# points, ld_win_lo_ps / ld_win_hi_ps and the null to the printed digit,
# ld_win2_lo_ps / ld_win2_hi_ps within 0.002 ps (dt at the same grid points read up to 0.002 ps
# apart), ld_latency the same. The former deck's figures are those of the clean-clone CI run of
# commit 7b3088d to every digit at every corner (tests/cases/model/params-CORNER.txt).
# null_guess: where the lock window's centre lay in this deck's runs by hand with the lock
# detector's dummy track-and-hold and RW1/RW2 9.7 um, the drawn sampler's extracted layout (pump
# null + centre: 53.85 + 1.40 / 44.82 + 1.30 / 21.04 + 0.57 ps at typ / slow / fast,
# circuits/lockdet.spice); before, the centres of the CI run of commit 29307d3 (55.9 / 47.7 / 21.3,
# the block without the dummy), and first the schematic's nulls, which put slow's null 3.6 ps off
# and failed the former 2.5 ps check. The script fails if a read at either end of a grid's walk
# (its point 0 or its last point) lies in the window (an edge may then lie outside the walk: move
# a1 / a2 or the guess; the former deck's walk of 11 points on each grid shows where the edges
# went), or if the reader finds anything but two windows.
# Printed (the model's units: ps, relative to the pump null, in the sampler table's convention of
# benches/sspd-char.sh: dt = the ref pin's rising mid-level crossing to the next rising zero
# crossing of v(inp) - v(inn) at the pins; e = dt - sspd_lock_timing, wrapped to the 62.5 ps
# period): ld_win_lo_ps, ld_win_hi_ps (the window at the lock crossing), ld_win2_lo_ps,
# ld_win2_hi_ps (the window near the opposite crossing, its centre placed in (0, 62.5) ps, so
# ld_win2_hi_ps may exceed 31.25: the model wraps), ld_latency (the rising clk125 edge after
# reference edge n shows, a side, the OR of the reads of edges n - ld_latency - 3 .. n -
# ld_latency), each after a comment line naming the deck. An edge is the midpoint between the last
# cycle read out of the window and the first read in it (2 ps apart: +-1 ps of quantisation).
# Cost: one ngspice run, 1095 / 1116 / 1077 s of CPU at typ / slow / fast (runs build/h-b1/E-CORNER,
# by hand on a machine of 8 cores loaded 11 to 13, where the former 58.7 ns deck took 1481 / 1493 /
# 1492 s, runs build/h-b1/ref-CORNER): 0.74 / 0.75 / 0.72 of the former deck's, which took 958 /
# 965 / 980 s in the clean-clone CI run of commit 7b3088d, so about 710 / 720 / 710 s there
# (notes/lockdet-bench-cost.md, notes/lockdet-deck-segments.md). What is left is the walk that the
# reads need before each bracket: the lead-in and grid 1 from its point 0, the fast walk and grid
# 2's points 0 and 1.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/benches/lib/ngspice.sh"
ngs_signoff_env || exit 1
source "$root/benches/corners.sh"
corner_set "$corner" || exit 1
mkdir -p "$dir"
# a1, a2: the last grid points walked across the lock crossing's window (grid 1: guess - 10 +
# 2 i ps) and the opposite one's (grid 2: guess + 21.25 + 2 i ps): the first read out above each
# window
case $corner in
  typ) guess=55.3; a1=7; a2=7 ;; slow) guess=46.1; a1=7; a2=7 ;; fast) guess=21.6; a1=6; a2=6 ;;
esac
lead=3; n1=$((a1 + 1)); njump=3; n2=$((a2 + 1)); dstep=2
ncyc=$((lead + n1 + njump + n2 - 1))
tstop_ps=$((500 + (ncyc + 1) * 2000 + 200))
# the phase PWL: constant from 0.1 ns before to 0.3 ns after each reference edge (the sample and
# the timing read), ramping in between; timing at edge k (k from 0) in ps
pwl=$(awk -v g="$guess" -v lead=$lead -v ns=$n1 -v nj=$njump -v n=$ncyc -v ds=$dstep 'BEGIN {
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
# every window inside its walked span: the first and the last point of each grid read out of the
# window (so each edge lies between two grid points 2 ps apart)
awk -v T=62.5e-12 -v fe=0 -v lead=$lead -v w2pos=1 -v dump=1 -f "$root/benches/lockdet/walk.awk" "$dir/walk.dat" > "$dir/lockdet.dump" || true
awk -v c1=$a1 -v c2=$((n1 + njump)) -v c3=$((n1 + njump + a2)) '$1 == "cyc" && ($2 == 0 || $2 == c1 || $2 == c2 || $2 == c3) {
    n++; if ($8 + $10 == 0) bad = bad " " $2 }
  END { if (n != 4 || bad != "") { printf "error: the reads at the ends of the walked spans (measured cycles 0, %d, %d, %d):%s in the window, or missing: a window is not inside its span; move a1 / a2 or the guess\n", c1, c2, c3, bad > "/dev/stderr"; exit 1 } }' "$dir/lockdet.dump" || exit 1
awk -v g="$guess" -v cpu="$cpu" -v corner="$corner" -v deck="$dir/lockdet.sp" -v ds="$dstep" '
function num(x) { return (x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) }
/^#/ { c[++nc] = $0; next }
NF == 3 && $2 == "=" { if (!num($3)) { print "error: unparsed " $0 > "/dev/stderr"; exit 1 } v[$1] = $3 }
END {
  split("null_ps win_lo_ps win_hi_ps win2_lo_ps win2_hi_ps latency_edges", need, " ")
  for (k in need) if (!(need[k] in v)) { print "error: the reader gave no " need[k] > "/dev/stderr"; exit 1 }
  d = v["null_ps"] - g; if (d > 31.25) d -= 62.5; if (d < -31.25) d += 62.5
  for (k = 1; k <= nc; k++) print c[k]
  src = sprintf("lockdet deck (%s, %.0f s CPU): whole block and the sampler on one tank, %s ps a reference edge across both crossings; pump null at %.3f ps", deck, cpu, ds, v["null_ps"])
  printf "# %s; the window at the lock crossing, lower edge relative to the null\nld_win_lo_ps = %.3f\n", src, v["win_lo_ps"]
  printf "# lockdet deck, as ld_win_lo_ps: upper edge\nld_win_hi_ps = %.3f\n", v["win_hi_ps"]
  printf "# lockdet deck, as ld_win_lo_ps: the window near the opposite crossing, lower edge (centre in (0, 62.5) ps; the model wraps)\nld_win2_lo_ps = %.3f\n", v["win2_lo_ps"]
  printf "# lockdet deck, as ld_win2_lo_ps: upper edge\nld_win2_hi_ps = %.3f\n", v["win2_hi_ps"]
  printf "# lockdet deck: ld_hi / ld_lo after the rising clk125 edge that follows reference edge n are, a side, the OR of the reads of edges n - ld_latency - 3 .. n - ld_latency (every clk125 read of the run checked)\nld_latency = %d\n", v["latency_edges"]
}' "$dir/lockdet.fig"
