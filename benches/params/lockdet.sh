#!/usr/bin/env bash
# The lock detector's entries of the loop model's parameter file at one corner (nominal devices):
#   benches/params/lockdet.sh            (prints the entries on stdout)
# Run with the sign-off environment: SIGNOFF_DIR (run folder), SIGNOFF_HEADER (the corner's models,
# .temp, vdd, vddh), SIGNOFF_NETLIST (every leaf block, lockdet among them), SIGNOFF_CORNER.
# Two ngspice runs side by side on one body, benches/params/lockdet.sp (the tank's pi model driven
# by a Norton current whose phase the script sets edge by edge, PWL vphn; the main sampler sspd on
# it; the real pulser from a 500 MHz reference), with the corner's settings of benches/corners.sh:
# the sampler's vctl at the loop's lock voltage and the tank at the loop's own amplitude
# (corner_amp, as benches/sspd-char.sh: the window in ps scales as 1 / amplitude, so the model gets
# the loop's). Their reader: benches/lockdet/walk.awk (the walk) and
# benches/params/lockdet-latency.awk (the latency).
#   walk.sp: the windows and the pump null. On the tank the lock detector's front end lockdet_fe
#     (replica track-and-hold, comparators, latches) with the block's first history flops xh1 and
#     xl1 on it, whose outputs rh, rl are the reads (as in lockdet: their capture of the latches at
#     ck's fall), and what the rest of the block puts on those: its clock inverter on ck, the other
#     six history flops' clock inputs on ckb (each sg13g2_dfrbp_1's is an inv_1's two devices),
#     about 2 fF on each first flop's Q and Q_N (the second flop's D, an or4_1 input). The six
#     later flops, the or4s, the retiming flops and the outputs only serve the latency (below).
#     The first flops are real because the reads near an edge depend on them: with 2 fF in their
#     place (the front end alone) the lo comparator at slow no longer fired at -39.5 mV of held
#     difference where the whole block fires, and two edges moved by a grid step (2 ps).
#     Trap, 1.25 ps at most a step (the loop bench's 50 steps a 16 GHz cycle).
#   latency.sp: ld_latency. The whole block lockdet with clk125 from an ideal source at refdiv4's
#     timing (its mid-level fall and rise after the reference edge and its edge times, per corner
#     below, read off the former deck's refdiv4 in the clean-clone CI run of commit e861a4a); 9
#     reference edges with the timing set for the reads x i i i i h h l l (x: the first sample after
#     the operating point, not checked; i: in the lock window, -3 ps from guess + gs, the walk's
#     origin; h: above it, +12 ps; l: below it, -16 ps; read in dt, trap's 0.9 ps of phase error
#     at this step included: 2.9 ps or more inside the window's edges and 6.6 ps or more outside
#     them at every corner), clk125 rising after edges 1, 5 and 9, so that its reads after edges
#     5 and 9 must show edges 1 .. 4 (0 0) and 5 .. 8 (1 1). Every read is checked against what its
#     timing was set for, and the rule at every clk125 read. Trap, 2.5 ps at most a step: its
#     figures are an edge count and flags read far from any window edge (the capture flops change
#     1129 to 1144 ps after the edge at typ against clk125's rise 550 ps after it in the clean-clone
#     CI run of commit 72cbd79, hundreds of ps from either limit; 1118 to 1139 ps on the former
#     block). An in-window read right after a jump of 14 ps from above read hi at slow
#     (the block's memory of the former edge, about 0.16 of its timing in the sampler's current),
#     so every in-window read follows the operating point or another in-window read.
# The walk: 3 lead-in reference cycles at the grid's point 0, then 2 ps a reference edge on grid 1,
# guess + gs - 10 + 2 i ps, up to point a1 (the first read out above the lock crossing's window),
# one cycle of the fast walk at the former deck's last timing (guess + gs + 18.44 ps), then 2 ps a
# reference edge on grid 2, guess + gs + 21.25 + 2 i ps, up to point a2 (the first read out above
# the opposite window). a1 / a2 = 10 / 9 at every corner (23 reference cycles), for the windows of
# the lock detector with its sampling-edge drivers, which reach +6.6 ps above the null at typ (a1 = 8
# ended inside it at typ and slow in scratch runs of 2026-12-22); before, 7 / 7, 7 / 7, 6 / 6 at typ
# / slow / fast (20 / 20 / 18 cycles). Each edge is known to +-1 ps.
# Why these counts: grid 1, its lead-in and grid 2 are those of the former deck (each edge, the
# null and the reads from the same grid points with the same walk before them); the fast walk
# between the grids had three cycles (12.81, 15.63, 18.44 ps), of which the two farthest from
# grid 2 are left out: they lie 3 or more edges before grid 2's first bracketing read, and leaving
# them out moved window 2 against window 1 by -0.0013 / -0.0004 / -0.0011 ps at typ / slow /
# fast, every read the same.
# The lead-in and grid 1's early points are kept: the block still settles from the operating point
# at the third lead-in cycle (the sampler's current 0.78 uA a cycle there at typ, 0.3 ps of null),
# and the reads carry a memory of several reference edges (notes/lockdet-deck-segments.md).
# gs: trap at 1.25 ps reads the tank's crossing about 0.1 ps later than at 1 ps at the same drive
# phase (its phase error at the tank's resonance), and moved every window edge by +0.101 to
# +0.106 ps against the null at each corner with the grid where it was; so the grid is moved by gs
# (about -0.1 ps a corner) so that it lies where the 1 ps deck's did against the null: the same
# reads at every grid point, and each entry within a few thousandths of a ps of the 1 ps deck's
# (the null itself moves with the grid's position against the time steps by about 0.07 ps a ps,
# and gs was set from runs of this deck; notes/lockdet-deck-cost.md).
# null_guess: where the lock window's centre lay, from the sampler characteristic's lock point on
# the drawn sampler with its sampling-edge drivers (28.96 / 35.09 / 44.71 ps, benches/corners.sh)
# less the 0.6 to 0.7 ps by which this deck's null lay under it before, plus the centre of the
# window of the lock detector with its drivers (about +0.5 ps, its header): 28.8 / 35.0 / 44.6 ps;
# this deck read nulls 26.80 / 32.15 / 43.36 ps there (1.4 to 2.9 ps under the characteristic's
# lock point) and windows -3.45 / +6.57, -4.43 / +5.51 and -4.33 / +3.68 ps from them (scratch runs
# with the extracted sampler, 2026-12-22, and the clean-clone CI run of commit 72cbd79 alike),
# every walked span's ends out of the window. Before, with the dummy track-and-hold and
# RW1/RW2 9.7 um: 53.85 + 1.40 / 44.82 + 1.30 / 21.04 + 0.57 ps; before that, the centres of the CI run of commit 29307d3 (55.9 / 47.7 / 21.3,
# the block without the dummy), and first the schematic's nulls, which put slow's null 3.6 ps off
# and failed the former 2.5 ps check. The script fails if a read at either end of a grid's walk
# (its point 0 or its last point) lies in the window (an edge may then lie outside the walk: move
# a1 / a2 or the guess), if the reader finds anything but two windows, or if the latency run's
# reads or outputs are not as set.
# Printed (the model's units: ps, relative to the pump null, in the sampler table's convention of
# benches/sspd-char.sh: dt = the ref pin's rising mid-level crossing to the next rising zero
# crossing of v(inp) - v(inn) at the pins; e = dt - sspd_lock_timing, wrapped to the 62.5 ps
# period): ld_win_lo_ps, ld_win_hi_ps (the window at the lock crossing), ld_win2_lo_ps,
# ld_win2_hi_ps (the window near the opposite crossing, its centre placed in (0, 62.5) ps, so
# ld_win2_hi_ps may exceed 31.25: the model wraps), ld_latency (the rising clk125 edge after
# reference edge n shows, a side, the OR of the reads of edges n - ld_latency - 3 .. n -
# ld_latency), each after a comment line naming the deck. An edge is the midpoint between the last
# cycle read out of the window and the first read in it (2 ps apart: +-1 ps of quantisation).
# Current figures (the model's entries in the clean-clone CI run of commit 72cbd79: the schematic
# blocks with the drawn sampler's extraction, the lead-ins of benches/corners.sh; run folders
# build/signoff/sspll/spec/model/CORNER/model-params/lockdet, the entries in that corner's
# params.txt; model figures):
#   corner  ld_win_lo / hi ps  ld_win2_lo / hi ps  latency  null ps  width / centre ps
#   typ     -3.445 / 6.573     27.842 / 37.810     1        26.798   10.019 / +1.564
#   slow    -4.433 / 5.510     28.780 / 36.744     1        32.147    9.943 / +0.539
#   fast    -4.328 / 3.684     26.911 / 34.918     1        43.361    8.012 / -0.322
# The scratch runs of 2026-12-22 (null_guess above) read the same to their two decimals. Every
# walked span's ends read out of its window; lo below and hi above the lock window, hi below and
# lo above the opposite one, no read with both flags. The replica's held difference crosses zero
# +0.841 / +0.390 / -0.004 ps from the null (slope 21.78 / 14.47 / 33.16 mV/ps; the sampler's own
# held difference within 0.003 ps of it); the pins 1.019 / 0.992 / 1.258 V peak differential
# (mean); the deck's lock detector supply (the front end, its clock inverter, the first history
# flops and the six clock-input stand-ins) 153.0 / 135.9 / 180.4 uA. The latency run read every
# edge as set (x i i i i h h l l) and gave ld_latency 1 at every corner (2 of 2 clk125 reads
# checked): the capture flops change 1128.8 to 1144.4 / 1586.3 to 1606.4 / 827.3 to 836.2 ps after
# edge n, clk125 rises 550.4 / 764.3 / 405.4 ps after its edge, which leaves 1406.0 / 1157.8 /
# 1569.2 ps of setup and 578.3 / 822.0 / 421.9 ps of hold. Against the design target (3 to 5 ps a
# side, the centre within 1.5 ps of the null): typ's upper side 1.57 ps over and its centre 0.06
# ps over, slow's upper side 0.51 ps over, fast met (circuits/lockdet.spice).
# Cost in that run (8 cores, the bench scripts' ngspice runs in 5 run slots): walk + latency
# 182.7 + 81.8 / 163.9 + 78.7 / 168.0 + 69.4 s of user CPU at typ / slow / fast (265 / 243 / 238
# s with system time, the bench model's "lock detector" part), two runs side by side, the wall
# time about the walk's (218 / 164 / 168 s). The figures and costs of the former block and the
# former decks: notes/lockdet-deck-header-history-2.md.
# notes/lockdet-deck-cost.md has the history (and what was tried and not taken).
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/benches/lib/ngspice.sh"
ngs_signoff_env || exit 1
source "$root/benches/corners.sh"
corner_set "$corner" || exit 1
mkdir -p "$dir"
# guess: the null guess (ps); gs: the grid's shift for the 1.25 ps step (ps); a1, a2: the last grid
# points walked across the lock crossing's window (grid 1: guess + gs - 10 + 2 i ps) and the
# opposite one's (grid 2: guess + gs + 21.25 + 2 i ps), the first read out above each window
case $corner in
  typ) guess=28.8; gs=-0.0985; a1=10; a2=9 ;; slow) guess=35.0; gs=-0.0986; a1=10; a2=9 ;;
  fast) guess=44.6; gs=-0.0976; a1=10; a2=9 ;;
esac
# the ideal clk125 of the latency deck: refdiv4's mid-level fall and rise after the reference edge
# (ps, from the ref source's 525 ps mid-level point) and its 10-90 % fall and rise times (ps)
case $corner in
  typ) ckf=507.0; ckr=550.7; cktf=49.3; cktr=56.5 ;; slow) ckf=704.0; ckr=764.5; cktf=68.2; cktr=77.1 ;;
  fast) ckf=376.1; ckr=405.7; cktf=38.5; cktr=43.1 ;;
esac
tstep=1.25p
lead=3; n1=$((a1 + 1)); njump=1; n2=$((a2 + 1)); dstep=2
ncyc=$((lead + n1 + njump + n2 - 1))
tstop_ps=$((500 + (ncyc + 1) * 2000 + 200))
# phase PWL: constant from 0.1 ns before to 0.3 ns after each reference edge (the sample and the
# timing read), ramping in between; d[k]: the timing at edge k (from 0), ps from guess + gs
pwl() { awk -v d="$1" 'BEGIN { f = 16e9; pi = atan2(0, -1); n = split(d, dd, " ")
  for (k = 0; k < n; k++) { ph = -2 * pi * f * (dd[k + 1] + 10) * 1e-12; te = 525 + 2000 * k
    s = s sprintf(" %.1fp %.9f %.1fp %.9f", te - 100 > 0 ? te - 100 : 0, ph, te + 300, ph) }
  print s }'; }
# the walk: lead-in at grid 1's point 0, grid 1 up to a1, the fast walk (the last njump of the
# former three timings, 12.81, 15.63 and 18.44 ps), grid 2 up to a2
dwalk=$(awk -v lead=$lead -v ns=$n1 -v nj=$njump -v n=$ncyc -v ds=$dstep 'BEGIN {
  for (k = 0; k <= n; k++) {
    if (k < lead) d = -10; else if (k < lead + ns) d = -10 + ds * (k - lead)
    else if (k < lead + ns + nj) d = 10 + (k - lead - ns + 1 + 3 - nj) * (31.25 - 20) / 4
    else d = 31.25 - 10 + ds * (k - lead - ns - nj)
    s = s sprintf("%s%.4f", k ? " " : "", d) }
  print s }')
# the latency run (9 reference edges and the read of the last): edges 0 .. 4 in the lock window,
# 5 and 6 above it, 7 and 8 below it (timings -3, +12 and -16 ps from guess + gs); the first edge's
# read (the first sample after the operating point) is not checked, every other read must be the
# one its timing is set for; clk125 rises after edges 1, 5 and 9, so that its reads after edges 5
# and 9 show edges 1 .. 4 (all in: 0 0) and 5 .. 8 (hi and lo: 1 1)
lwant=xiiiihhll
dlat=$(awk -v w=${lwant}l 'BEGIN { for (k = 1; k <= length(w); k++) { c = substr(w, k, 1)
  s = s sprintf("%s%s", k > 1 ? " " : "", c == "l" ? -16 : c == "h" ? 12 : -3) }; print s }')
ltstep=2.5p
ltstop_ps=$(awk -v n=${#lwant} -v r=$ckr 'BEGIN { printf "%d", 525 + 2000 * n + r + 800 }')
# the sine's phase at 0: its rising crossing at the first edge (525 ps) + guess + gs - 10 ps; the
# PWL adds the walk from there
ph0=$(awk -v g="$guess" -v s="$gs" 'BEGIN { c = 16e9 * (525 + g + s - 10) * 1e-12; c -= int(c); printf "%.6f", -360 * c }')
iamp=$(awk -v a="$corner_amp" 'BEGIN { printf "%.4e", a / 0.6 * 2.73e-3 * 1.2 / 1.19 }')
deckhead() {
  echo ".include $header"
  echo ".include $netlist"
  echo ".param ftank=16e9 iamp=$iamp ph0=$ph0 vcv=$corner_vctl tstep=$1 tstop=${2}p"
  echo "vphn phn 0 pwl($3)"
  cat "$root/benches/params/lockdet.sp"
}
vecs='v(ref) v(inp) v(inn) i(vam) i(vld)'
{
  echo "* lock detector parameter deck at $corner, the walk: null guess $guess ps, grid shift $gs ps, tank $corner_amp V peak a side; the front end and the first history flops"
  deckhead $tstep $tstop_ps "$(pwl "$dwalk")"
  cat <<EOF
* the front end lockdet_fe and the block's first history flops on it (xh1, xl1, whose capture of
* the latches is the read), as in lockdet: its clock inverter xcki on ck; on ckb the other six
* history flops' clock inputs (each sg13g2_dfrbp_1's is an inv_1's two devices); on each first
* flop's Q the second flop's D pin and on Q_N an or4_1 input (about 2 fF each)
xld vddl 0 inp inn trk trkb pls en qh qhb ql qlb ck lockdet_fe
xcki ckb ck vddl 0 sg13g2_inv_1
xh1 qh1 rh ckb qhb en vddl 0 sg13g2_dfrbp_1
xl1 ql1 rl ckb qlb en vddl 0 sg13g2_dfrbp_1
EOF
  for k in 1 2 3 4 5 6; do echo "xck$k ckp$k ckb vddl 0 sg13g2_inv_1"; done
  cat <<EOF
cq1 qh1 0 2f
cq2 ql1 0 2f
cr1 rh 0 2f
cr2 rl 0 2f
.save v(vdd) $vecs v(rh) v(rl) v(trk) v(pls) v(xld.hpa) v(xld.hna) v(xld.hpb) v(xld.hnb) v(ck)
.tran {tstep} {tstop} 0 {tstep}
.control
set noaskquit
run
wrdata walk.dat $vecs v(rh) v(rl) v(rh) v(rl) v(trk) v(trk) v(pls) v(xld.hpa) v(xld.hna) v(xld.hpb) v(xld.hnb) v(ck) v(vdd)
echo "walk_done"
.endc
.end
EOF
} > "$dir/walk.sp"
{
  echo "* lock detector parameter deck at $corner, the latency: the whole block, clk125 ideal, tank $corner_amp V peak a side"
  deckhead $ltstep $ltstop_ps "$(pwl "$dlat")"
  awk -v f=$ckf -v r=$ckr -v tf=$cktf -v tr=$cktr -v d="$corner_vdd" 'BEGIN { tf /= 0.8; tr /= 0.8
    td = 2525 + r - tr / 2; pw = 4525 + f - tf / 2 - td - tr
    printf "vck clk125 0 pulse(0 %s %.2fp %.2fp %.2fp %.2fp 8n)\n", d, td, tr, tf, pw }'
  cat <<EOF
xld vddl 0 inp inn trk trkb pls plsb en clk125 ld_hi ld_lo lockdet
cldh ld_hi 0 5f
cldl ld_lo 0 5f
.save v(vdd) $vecs v(xld.rh) v(xld.rl) v(ld_hi) v(ld_lo) v(clk125) v(trk) v(pls)
.tran {tstep} {tstop} 0 {tstep}
.control
set noaskquit
run
wrdata latency.dat $vecs v(xld.rh) v(xld.rl) v(ld_hi) v(ld_lo) v(clk125) v(trk) v(pls) v(trk) v(trk) v(trk) v(trk) v(trk) v(vdd)
echo "latency_done"
.endc
.end
EOF
} > "$dir/latency.sp"
ngs_spiceinit "$dir"
# the two runs side by side
NGS_PART=lockdet ngs_run --mark '^latency_done' "$dir" latency > "$dir/latency.run" 2>&1 & lpid=$!
wrc=0; NGS_PART=lockdet ngs_run --mark '^walk_done' "$dir" walk || wrc=$?
lrc=0; wait $lpid || lrc=$?
cat "$dir/latency.run" >&2
[ $wrc -eq 0 ] || { echo "error: the lock detector's walk run failed, see $dir/walk.log and .err" >&2; exit 1; }
[ $lrc -eq 0 ] || { echo "error: the lock detector's latency run failed, see $dir/latency.log and .err" >&2; exit 1; }
cpu=$(awk '{ c += $1 + $2 } END { printf "%.1f", c }' "$dir/walk.cpu" "$dir/latency.cpu")
awk -v T=62.5e-12 -v fe=1 -v lead=$lead -v w2pos=1 -f "$root/benches/lockdet/walk.awk" "$dir/walk.dat" > "$dir/walk.fig" ||
  { echo "error: the reader failed on $dir/walk.dat:" >&2; cat "$dir/walk.fig" >&2; exit 1; }
awk -v lead=1 -v want=$lwant -f "$root/benches/params/lockdet-latency.awk" "$dir/latency.dat" > "$dir/latency.fig" ||
  { echo "error: the latency reader failed on $dir/latency.dat:" >&2; cat "$dir/latency.fig" >&2; exit 1; }
# every window inside its walked span: the first and the last point of each grid read out of the
# window (so each edge lies between two grid points 2 ps apart)
awk -v T=62.5e-12 -v fe=1 -v lead=$lead -v w2pos=1 -v dump=1 -f "$root/benches/lockdet/walk.awk" "$dir/walk.dat" > "$dir/walk.dump" || true
awk -v c1=$a1 -v c2=$((n1 + njump)) -v c3=$((n1 + njump + a2)) '$1 == "cyc" && ($2 == 0 || $2 == c1 || $2 == c2 || $2 == c3) {
    n++; if ($8 + $10 == 0) bad = bad " " $2 }
  END { if (n != 4 || bad != "") { printf "error: the reads at the ends of the walked spans (measured cycles 0, %d, %d, %d):%s in the window, or missing: a window is not inside its span; move a1 / a2 or the guess\n", c1, c2, c3, bad > "/dev/stderr"; exit 1 } }' "$dir/walk.dump" || exit 1
cat "$dir/walk.fig" "$dir/latency.fig" | awk -v g="$guess" -v cpu="$cpu" -v corner="$corner" -v deck="$dir/walk.sp, $dir/latency.sp" -v ds="$dstep" '
function num(x) { return (x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) }
/^#/ { c[++nc] = $0; next }
NF == 3 && $2 == "=" { if (!num($3)) { print "error: unparsed " $0 > "/dev/stderr"; exit 1 } v[$1] = $3 }
END {
  split("null_ps win_lo_ps win_hi_ps win2_lo_ps win2_hi_ps latency_edges", need, " ")
  for (k in need) if (!(need[k] in v)) { print "error: the reader gave no " need[k] > "/dev/stderr"; exit 1 }
  for (k = 1; k <= nc; k++) print c[k]
  src = sprintf("lockdet deck (%s, %.0f s CPU): the front end with its first history flops and the sampler on one tank, %s ps a reference edge across both crossings; pump null at %.3f ps", deck, cpu, ds, v["null_ps"])
  printf "# %s; the window at the lock crossing, lower edge relative to the null\nld_win_lo_ps = %.3f\n", src, v["win_lo_ps"]
  printf "# lockdet deck, as ld_win_lo_ps: upper edge\nld_win_hi_ps = %.3f\n", v["win_hi_ps"]
  printf "# lockdet deck, as ld_win_lo_ps: the window near the opposite crossing, lower edge (centre in (0, 62.5) ps; the model wraps)\nld_win2_lo_ps = %.3f\n", v["win2_lo_ps"]
  printf "# lockdet deck, as ld_win2_lo_ps: upper edge\nld_win2_hi_ps = %.3f\n", v["win2_hi_ps"]
  printf "# lockdet deck (latency run: the whole block): ld_hi / ld_lo after the rising clk125 edge that follows reference edge n are, a side, the OR of the reads of edges n - ld_latency - 3 .. n - ld_latency (every clk125 read of the run checked)\nld_latency = %d\n", v["latency_edges"]
}'
