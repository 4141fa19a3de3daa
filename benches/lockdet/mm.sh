#!/usr/bin/env bash
# Bench `lockdet_mm` (a command bench): the lock detector's window against the sampler's own pump
# null, on one part (one fixed-seed mismatch sample, or the nominal devices) at one corner.
#   benches/lockdet/mm.sh   (with the sign-off environment: SIGNOFF_DIR, SIGNOFF_HEADER,
#                            SIGNOFF_NETLIST, SIGNOFF_CORNER; the make target lockdet-mm runs it
#                            through `signoff sim benches/lockdet/mm.toml`, a sample a run)
# The circuit is benches/lockdet/mm.sp's (the drawn sampler's extraction, the lock detector's front
# end and first flops, the pulser, the bias block, refdiv4, the macro's wire; the tank a 16 GHz
# sine through 30 ohm at the loop's amplitude, its timing set by an ideal servo on the sampler's
# own charge). One ngspice run (trap, fixed 2.5 ps steps) of 44 reference cycles:
#   cycles  0 ..  7  vctl at the low end of the control range where the loop locks (vlo), the
#                    servo on: the timing settles at this part's pump null;
#           8 .. 11  counted there: the null (the mean timing) and the reads out of the window;
#          12 .. 17  vctl stepped to the high end (vhi) in cycle 12, the servo on;
#          18 .. 21  counted there;
#          22 .. 31  the servo held, the timing walked later 1 ps a reference edge from vhi's null
#                    (+1 .. +10 ps): the window's upper edge;
#          32 .. 33  back at vhi's null (not read: the jump's first read carries a memory of the
#                    walk's last timing);
#          34 .. 43  walked earlier 1 ps an edge (-1 .. -10 ps): the lower edge.
# Why 2.5 ps steps: the tank is an ideal source here, so trap's phase error at the tank's
#   frequency (the loop bench's reason for 1.25 ps) does not arise; on nominal devices at typ the
#   bench at 2.5 ps read the nulls within 0.004 ps and the edges within 0.003 ps of the same deck at
#   1.25 ps, at 0.57 of its CPU time (431.6 against 752.8 s, scratch runs of 2026-12-22 on a loaded
#   machine; the bench's 40-cycle version with walks of 8 ps).
#   vlo, vhi = 0.35, 0.70 V at every corner: the lock voltages of the loop model's cold starts at
#   the eleven references 487.5 to 512.5 MHz on the committed parameter files lie within 0.496 to
#   0.646 V at typ, 0.388 to 0.636 V at slow and 0.429 to 0.661 V at fast (sspll-model cold with
#   --trace, its last edge's vctl; by hand, 2026-12-22). The window itself does not see vctl (the
#   lock detector reads the tank, not the pump), so it is walked once.
# Why a servo: a loop sits where its pump delivers no net charge a reference cycle, and that
#   place moves from part to part and with vctl; a fixed timing reads the window about a point
#   that is not this part's lock. The servo updates the timing once a cycle from the cycle's whole
#   charge (benches/lockdet/mm.sp); from a start 1 ps off the corner's lock timing estimate it
#   settles to within about 0.05 ps in 8 cycles at slow (the charge a cycle falls 0.6 times a
#   cycle with ctau 10 fF), and a part's null at vhi, 2.7 to 2.9 ps later at slow, in 6.
# Printed figures ("name = number"; the reader benches/lockdet/mm.awk; "#" lines a cycle):
#   out_null        reads out of the window over the 8 counted cycles (both control voltages)
#   null_lo_ps, null_hi_ps   the pump null (ref pin's mid-level rise to the tank's next rising
#                   zero crossing at the pins, as the sampler's bench) at vlo and vhi, ps
#   null_q_fc       the larger mean charge a counted cycle there (the servo's residue), fC
#   edge_lo_ps, edge_hi_ps   the window's edges in the same timing, each the midpoint between the
#                   last cycle read in the window and the first read out, ps (+-0.5 ps); an edge
#                   more than 10 ps from vhi's null fails the run with no figure (such a window is
#                   wider than the width row's 12 ps unless its other edge lies within 2 ps)
#   lo_margin_vlo_ps, hi_margin_vlo_ps, lo_margin_vhi_ps, hi_margin_vhi_ps   each null's distance
#                   to each edge, ps; margin_ps the least of the four
#   width_ps        edge_hi - edge_lo; centre_ps the window's centre less the nulls' mean, ps
#   cpu_s           the ngspice run's CPU time (user + system), s
# Fails (no figure) on an ngspice error, a run that does not finish, or the reader's errors.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/benches/lib/ngspice.sh"
ngs_signoff_env || exit 1
mkdir -p "$dir"
source "$root/benches/corners.sh"
corner_set "$corner" || exit 1
vlo=0.35 vhi=0.70 amp=$corner_amp
t0_ps=100 step_ps=2.5
s1=8 c=4 s2=6 w=10 r=2
ncyc=$((s1 + c + s2 + c + 2 * w + r))
# the first timing: 1 ps after the corner's lock timing estimate (dt at the pins lies 0.6 ps above
# the source's delay less the reference pin's crossing, 130 ps after t = 0)
tau0=$(awk -v g="$corner_lock_ps" -v t0="$t0_ps" 'BEGIN { printf "%.3f", t0 + 30 + g + 1 - 0.6 }')
stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
incs=("$header" "$netlist")
grep -qi 'sg13g2_stdcell\.spice\|^\.subckt sg13g2_inv_1 ' "$header" "$netlist" || incs+=("$stdcell")
grep -qi '^\.subckt refdiv4 ' "$header" "$netlist" || incs+=("$root/circuits/refdiv4.spice")
grep -qi '^\.subckt sspd ' "$netlist" || { echo "error: $netlist defines no sspd" >&2; exit 1; }
grep -qi '^\.subckt lockdet_fe ' "$netlist" || { echo "error: $netlist defines no lockdet_fe" >&2; exit 1; }
incs+=("$root/benches/views.spice" "$root/benches/lockdet/mm.sp")
tstop=$((t0_ps + 30 + ncyc * 2000 + 100))
# each cycle's instant for the servo's sample and the walk's steps: 1.9 ns after its edge
sources=$(awk -v e0=$((t0_ps + 30)) -v s1="$s1" -v c="$c" -v s2="$s2" -v w="$w" -v r="$r" -v vlo="$vlo" -v vhi="$vhi" 'BEGIN {
  T = 2000; u = 1900
  # vctl: vlo, then vhi, stepped in cycle s1 + c (the first of the settling at vhi) just after the
  # servo has sampled in that cycle, so that the charge of the step enters the next sample
  k = s1 + c; printf "vvc vcx 0 pwl(0 %s %dp %s %dp %s)\n", vlo, e0 + k * T + u + 40, vlo, e0 + k * T + u + 140, vhi
  # the servo samples at each cycle up to the last counted one at vhi
  n = s1 + c + s2 + c
  printf "vsmp smp 0 pwl(0 0"
  for (k = 0; k < n; k++) { a = e0 + k * T + u; printf "\n+ %dp 0 %dp 1 %dp 1 %dp 0", a, a + 5, a + 25, a + 30 }
  printf ")\n"
  # the walk: +1 .. +w, back to 0 for r cycles, -1 .. -w; each step in the cycle before
  printf "vwalk walk 0 pwl(0 0"; o = 0
  for (i = 0; i < 2 * w + r; i++) {
    if (i < w) x = i + 1; else if (i < w + r) x = 0; else x = -(i - w - r + 1)
    a = e0 + (n + i - 1) * T + u; printf "\n+ %dp %g %dp %g", a, o, a + 50, x; o = x }
  printf ")\n" }')
{
  echo "* lock detector's window against the pump null at $corner, vctl $vlo and $vhi V"
  for f in "${incs[@]}"; do echo ".include $f"; done
  echo ".param ftank=16e9 amp=$amp t0=${t0_ps}p ctau=10f tau0=$tau0"
  echo "$sources"
  echo ".tran ${step_ps}p ${tstop}p 0 ${step_ps}p"
  echo ".control"
  echo "set noaskquit"
  echo "run"
  echo "wrdata mm.dat v(ref) v(tp) v(tn) v(q) v(vdd) v(xld.rh) v(xld.rl)"
  echo "echo mm_done"
  echo ".endc"
  echo ".end"
} > "$dir/mm.sp"
ngs_spiceinit "$dir"
ngs_run --mark '^mm_done' "$dir" mm || exit 1
awk -v s1="$s1" -v c="$c" -v s2="$s2" -v w="$w" -v r="$r" -v dump=1 -f "$root/benches/lockdet/mm.awk" "$dir/mm.dat" > "$dir/mm.fig" ||
  { echo "error: the reader failed on $dir/mm.dat:" >&2; grep '^error' "$dir/mm.fig" >&2; exit 1; }
cat "$dir/mm.fig"
echo "cpu_s = $(ngs_cpu "$dir" mm)"
# the waveforms (about 30 MB) are not kept
rm -f "$dir/mm.dat"
