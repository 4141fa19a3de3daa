#!/usr/bin/env bash
# The sub-sampling detector's characteristic at one corner, for the loop model's parameter file.
#
# Run with the sign-off environment: SIGNOFF_DIR (run folder), SIGNOFF_HEADER (the kit's models
# for the corner, .temp, vdd and vddh), SIGNOFF_NETLIST (every leaf block), SIGNOFF_CORNER.
# benches/model-params.sh calls it and copies what it prints into the model's parameter file.
#
# What it runs: $SIGNOFF_DIR/sspdchar.sp, two copies of the sampler from benches/sspdchar/one.sp
# (copy A, sspdwalk: its own bias block, the real pulser from one 500 MHz reference of 50 ps edges
# behind 50 ohm, the sspd with en = 1, vctl held at the corner's lock voltage behind an ammeter,
# the macro's wire loads; copy B, sspdwalkd: the same sspd, tank drive and vctl, clocked by ideal
# copies of A's trk, trkb, pls and plsb and fed a copy of the current that A's bias block gives
# A's sspd, and timed against A's ref pin), one ngspice transient at a fixed 1.25 ps trap step (the
# loop bench's), 21 reference cycles. Copy B has no pulser and no bias block of its own since they
# would only repeat A's (the same table within 0.56 % of the peak current at 1.3 times the CPU,
# notes/model-bench-cost.md). Each copy's tank pins are driven by a differential 16 GHz sine through 30 ohm a side,
# the approach of benches/sspd/sspd_gain.sp (at 16 GHz the tank's 240 fF differential, coil.spice,
# presents about 21 ohm a side), with the macro's 5.4 fF of tank wire a side, at the amplitude
# that the loop's own tank has at the corner's preset band (AMP below).
# The timing: both copies sit at the expected lock timing for the first 10 reference cycles (the
# lead-in), then copy A's sine is delayed more each cycle and copy B's advanced: 2 steps of 1.25 ps
# (to +-2.5 ps), 5 of 2.5 ps (to +-15 ps) and 3 of 5 ps (to +-30 ps), one timing a reference
# cycle, so the table covers the whole 62.5 ps cycle (2.5 ps apart within +-15 ps of the lead-in, 5 ps outside, 2.5 ps across
# the point opposite lock).
# Why a walk from a settled lock, and not one timing a copy from the operating point: the
# sampler's coupling and bias nodes settle over several reference cycles (about 4 ns at typ), and
# settled copies at every timing cost 4 to 5 times as much; a walk reads about 0.8 ps late in its
# own direction, so walking away from a settled lock both ways keeps the lock point and the slope
# next to it settled and leaves that lag in the far parts of the curve
# (notes/sspd-char-header-history.md).
# Measured from the run (reference cycle j, from its edge j to edge j + 1):
#   dt_j   the reference pin's rising mid-level crossing (ref, after the 50 ohm) to the next
#          rising zero crossing of v(inp) - v(inn) at the sspd's pins: the definition of
#          sspll-measure loop's phase tracking on the loop bench (ref to tp - tn), and the model's
#          S1 (src/model/loop.hpp)
#   I_j    the mean current into vctl: the charge through the ammeter over the cycle / its length
# and on copy A the pulser's timing after edge 8 (trk and pls at vdd/2). It prints, in the model's
# parameter format (src/model/params.hpp):
#   sspd_lock_timing  dt where I crosses zero rising (a later crossing pushes vctl up: the
#                     locking slope with Kvco > 0), linear between the two bracketing timings
#   sspd_t_sample     ref edge to trk's fall (the end of tracking)
#   sspd_td           trk's fall to pls's rise (the pump pulse's start)
#   sspd_tp           pls high at vdd/2
#   table sspd_current  e = dt - sspd_lock_timing wrapped into [-T/2, T/2) (T = 62.5 ps) -> I,
#                     strictly increasing e, with both end points repeated one period on so that
#                     the table spans the whole wrapped range
# and # lines: Kpd at lock in uA/ps (bracketing pair, and a least-squares line over |e| <= 5 ps)
# and A/rad of 16 GHz phase, the pins' amplitude, the settling check (both copies' lead-in
# last two cycles at the same timing), the peak currents, the wall time.
# Corner settings, from the loop bench's own runs (benches/loop.sh):
#   vctl   the loop bench's preset control voltage (corner_vctl): typ 0.523 V, slow 0.625 V, fast
#          0.707 V
#   guess  where the lead-in sits (corner_lock_ps): typ 28.96, slow 35.09, fast 44.71 ps, this
#          characteristic's own lock point on the drawn sampler with its sampling-edge drivers
#          (scratch runs, benches/corners.sh); the measured zero must lie within 10 ps of it, or the
#          script fails (a zero further away would have been measured with an unsettled lead-in)
#   AMP    open-circuit peak a side, set so that the pins swing as the loop's tank does at the
#          preset band (the pins got 0.997 of it on the former sampler; 0.989 in the CI run
#          below, with this sampler and the lock detector's tank load that these decks now
#          carry): typ 0.52 V (the loop bench's tank swung 1.032 V peak differential over the
#          final 10 ns of a 24-cycle run, build/h2-agree/loop-typ-c24),
#          slow 0.508 V and fast 0.634 V (1.013 V and 1.263 V in 4-cycle pump-off runs of the loop
#          bench, build/h2-agree/amp-slow and amp-fast)
# The lead-in is 10 cycles: with 8 the drawn sampler's typ lead-in failed the 4 % check below.
# Results (the drawn sampler's extracted layout, the other blocks' schematics; copy B driven; the
# bench model's runs in the clean-clone CI run of commit 72cbd79, run folders
# build/signoff/sspll/spec/model/CORNER/model-params/sspd, typ / slow / fast): Kpd at lock 4.890 /
# 3.954 / 6.314 uA/ps (bracketing pair; 4.865e-05 / 3.933e-05 / 6.28e-05 A/rad of 16 GHz phase),
# 4.622 / 3.819 / 5.895 uA/ps (least squares over +-5 ps, 6 points), fast / slow 1.60; lock
# timing 28.745 / 34.928 / 44.415 ps (0.22 / 0.16 / 0.30 ps before the lead-in); pins 1.029 /
# 1.005 / 1.255 V peak differential; peak mean current +38.49 / -39.69, +33.45 / -38.40 and
# +38.39 / -46.82 uA; the lead-in's last two cycles within 0.75 % of the peak; sspd_tp 426.7 /
# 614.2 / 307.9 ps. The sign-off bench sspd reads 2.9 / 0.5 / 8.4 % above the bracketing pair
# (benches/sspd.sp's header). Cost there 112.6 / 127.2 / 124.0 CPU-s; 131.9 CPU-s in the bench
# loopgain at typ. History: notes/sspd-char-header-history.md.
# Any failure of ngspice, a missing or non-finite measurement, a walk that does not step by
# 1.25, 2.5 or 5 ps as set, no rising zero crossing, one too far from the lead-in, or a lead-in
# that moves by more than 4 % of the peak exits non-zero with nothing on stdout.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/lib/ngspice.sh"
ngs_signoff_env || exit 1
mkdir -p "$dir"

# The corner's loop settings (the loop bench's preset vctl, its lock timing estimate and the
# drive amplitude) from the one corner table, benches/corners.sh.
source "$root/benches/corners.sh"
corner_set "$corner" || exit 1
vctl=${SSPD_VCTL:-$corner_vctl}; guess_ps=$corner_lock_ps; amp=${SSPD_AMP:-$corner_amp}

ftank=16e9
tref_ps=2000
t0_ps=500          # the reference source's first rising edge starts here
step_ps=1.25
lead=10            # cycles 0 .. lead - 1 at the lead-in timing; cycle lead is the first measured
nhalf=2            # each copy: 2 steps of half shift_ps (to +-2.5 ps), then 5 of shift_ps (to
nfine=5            # +-15 ps), then ncoarse steps of twice that (to +-30 ps)
ncoarse=3
nup=$((nhalf + nfine + ncoarse)); ndn=$nup
shift_ps=2.5
ncyc=$((lead + nup + 1))
tstop_ps=$((t0_ps + ncyc * tref_ps + 100))
# The phase ramps start at the crossing after edge lead (its mid-rise about 25 ps after the source's
# edge starts, plus the lead-in timing) and move the sine by shift_ps / 2 a reference cycle for
# nhalf cycles, then shift_ps a cycle: d(phase)/dt = -/+ 2 pi ftank shift / Tref, so that the crossing
# after edge lead + k comes that much later (earlier); that cycle's own sample, about 110 ps later,
# sees the sine moved by 0.14 ps. Why the half steps: the slope at lock is read from the bracketing
# pair, and on the sampler with sharp sampling edges a pair 2.5 ps apart read about 9 % under one
# 1 ps apart (the sign-off bench sspd's): the characteristic bends within a few ps of lock.
ramp=$(awk -v f="$ftank" -v s="$shift_ps" -v t0="$t0_ps" -v tr="$tref_ps" -v l="$lead" -v te="$tstop_ps" -v g="$guess_ps" -v nh="$nhalf" -v nf="$nfine" 'BEGIN {
  ts = t0 + l * tr + 25 + g; th = ts + nh * tr; tm = th + nf * tr; r = 2 * atan2(0, -1) * f * s * 1e-12 / tr
  wh = r / 2 * (th - ts); wm = wh + r * (tm - th)
  printf "%.3fp %.9f %.3fp %.9f %.3fp %.9f", th, wh, tm, wm, te, wm + 2 * r * (te - tm) }')
read -r ramp_th ramp_wh ramp_tm ramp_wm ramp_t1 ramp_w <<< "$ramp"
ramp_t0=$(awk -v t0="$t0_ps" -v tr="$tref_ps" -v l="$lead" -v g="$guess_ps" 'BEGIN { printf "%.3fp", t0 + l * tr + 25 + g }')
# Both sines cross zero rising at the edges' mid-rise (about 25 ps after the source's edge starts)
# plus the lead-in timing.
phs=$(awk -v f="$ftank" -v t0="$t0_ps" -v g="$guess_ps" 'BEGIN {
  c = f * (t0 + 25 + g) * 1e-12; c -= int(c); printf "%.6f", -360 * c }')

start=$(date +%s)
{
  echo "* sspd characteristic at $corner: vctl $vctl V, tank $amp V peak a side open-circuit, walks from $guess_ps ps"
  echo ".include $header"
  echo ".include $netlist"
  echo ".include $root/benches/sspdchar/one.sp"
  echo ".param ftank=$ftank amp=$amp vcv=$vctl"
  echo "vsup vdd 0 {vdd}"
  echo "vref refs 0 pulse(0 {vdd} ${t0_ps}p 50p 50p 950p 2n)"
  echo "* copy A: later by $shift_ps ps a cycle after the lead-in (phase falls); copy B: earlier"
  echo "vpha pha 0 pwl(0 0 $ramp_t0 0 $ramp_th -$ramp_wh $ramp_tm -$ramp_wm $ramp_t1 -$ramp_w)"
  echo "vphb phb 0 pwl(0 0 $ramp_t0 0 $ramp_th $ramp_wh $ramp_tm $ramp_wm $ramp_t1 $ramp_w)"
  echo "* copy A with its own pulser and bias block; copy B driven by A's clocks and a copy of A's ib"
  echo "xa vdd refs pha trk trkb pls plsb iba ibs sspdwalk phs=$phs"
  echo "vib iba ibs 0"
  echo "fib 0 ibb vib 1"
  echo "xb vdd phb trk trkb pls plsb ibb sspdwalkd phs=$phs"
  echo ".option method=trap"
  echo "* only the vectors that the measurements read (all of them cost 14 % more CPU time on the chain deck)"
  echo ".save v(vdd) v(xa.ref) v(xa.inp) v(xa.inn) v(xb.inp) v(xb.inn) v(trk) v(pls) i(v.xa.vam) i(v.xb.vam)"
  echo ".tran ${step_ps}p ${tstop_ps}p 0 ${step_ps}p"
  echo ".control"
  echo "set noaskquit"
  echo "set numdgt=12"
  echo "run"
  echo "meas tran vddv find v(vdd) at=100p"
  echo "let vmid = vddv/2"
  for c in a b; do
    n=$nup
    echo "let dd$c = v(x$c.inp) - v(x$c.inn)"
    for ((j = lead - 2; j <= lead + n + 1; j++)); do
      echo "meas tran te$c$j when v(xa.ref)=\$&vmid rise=$((j + 1))"
    done
    for ((j = lead - 2; j <= lead + n; j++)); do
      cat <<EOC
meas tran tz$c$j when dd$c=0 rise=1 from=\$&te$c$j
meas tran q$c$j integ i(v.x$c.vam) from=\$&te$c$j to=\$&te$c$((j + 1))
let dt$c$j = tz$c$j - te$c$j
let tr$c$j = te$c$((j + 1)) - te$c$j
echo "row $c $j \$&tr$c$j \$&dt$c$j \$&q$c$j"
EOC
    done
  done
  cat <<EOC
meas tran ts when v(trk)=\$&vmid fall=1 from=\$&tea$lead
meas tran tpr when v(pls)=\$&vmid rise=1 from=\$&ts
meas tran tpf when v(pls)=\$&vmid fall=1 from=\$&tpr
meas tran ampmax max dda from=\$&tea$lead to=\$&tea$((lead + 1))
meas tran ampmin min dda from=\$&tea$lead to=\$&tea$((lead + 1))
let tsa = ts - tea$lead
let tdd = tpr - ts
let tpw = tpf - tpr
echo "timing \$&tsa \$&tdd \$&tpw"
echo "amp \$&ampmax \$&ampmin"
echo "done"
.endc
.end
EOC
} > "$dir/sspdchar.sp"

# one thread and the kit's OSDI models; ngspice with its stderr apart and the error patterns of
# benches/lib/ngspice.sh, plus a failed measurement or an interval out of range
ngs_spiceinit "$dir"
NGS_PART=sspd ngs_run --errors 'out of interval|meas.*fail' --mark '^done$' "$dir" sspdchar ||
  { echo "error: the sampler's run failed, see $dir/sspdchar.log and .err" >&2; exit 1; }
wall=$(( $(date +%s) - start ))

cpu=$(ngs_cpu "$dir" sspdchar)
awk -v f="$ftank" -v gu="$guess_ps" -v corner="$corner" -v vctl="$vctl" -v amp="$amp" -v wall="$wall" -v cpu="$cpu" \
    -v dir="$dir" -v lead="$lead" -v nup="$nup" -v ndn="$ndn" -v nh="$nhalf" -v nf="$nfine" -v sh="$shift_ps" '
function num(x) { return (x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) }
function fail(m) { print "error: " m > "/dev/stderr"; bad = 1; exit 1 }
function floor(x) { return (x >= 0 || x == int(x)) ? int(x) : int(x) - 1 }
function wrap(x) { return x - T * floor(x / T + 0.5) }
function absv(x) { return x < 0 ? -x : x }
$1 == "row" {
  if (NF != 6) fail("copy " $2 " cycle " $3 ": a row has " NF " fields")
  for (j = 4; j <= 6; j++) if (!num($j)) fail("copy " $2 " cycle " $3 ": unparsed measurement " $j)
  if ($4 < 1.99e-9 || $4 > 2.01e-9) fail("copy " $2 " cycle " $3 ": reference period " $4 " s")
  k = $3 - lead; dt[$2, k] = $5; cur[$2, k] = $6 / $4; seen[$2, k] = 1; next }
$1 == "timing" { if (NF != 4) fail("the pulser timing has " NF " fields"); for (j = 2; j <= 4; j++) if (!num($j)) fail("unparsed pulser timing " $j)
  tsa = $2; tdd = $3; tpw = $4; has_t = 1; next }
$1 == "amp" { if (NF != 3 || !num($2) || !num($3)) fail("unparsed amplitude"); amax = $2; amin = $3; has_a = 1; next }
$1 == "done" { done = 1 }
END {
  if (bad) exit 1
  T = 1 / f
  if (!done || !has_t || !has_a) fail("the run did not print every measurement")
  for (k = -2; k <= nup; k++) if (!(("a", k) in seen)) fail("no measurement for copy A, cycle " k + lead)
  for (k = -2; k <= ndn; k++) if (!(("b", k) in seen)) fail("no measurement for copy B, cycle " k + lead)
  # settling: the two lead-in cycles before the first measured one (before the walk starts)
  dset = 0
  for (c = 0; c < 2; c++) { s = c ? "b" : "a"; x = absv(cur[s, -1] - cur[s, -2]); if (x > dset) dset = x
    if (absv(wrap(dt[s, -1] - dt[s, -2])) > 0.05e-12 || absv(wrap(dt[s, 0] - dt[s, -1])) > 0.05e-12) fail("copy " s ": the lead-in timing moved") }
  if (absv(wrap(dt["a", 0] - dt["b", 0])) > 0.05e-12) fail("the two copies do not start at one timing")
  # the points: the lead-in point (the mean of both copies), copy A upwards, copy B downwards
  n = 0
  u[n] = dt["a", 0]; i[n] = 0.5 * (cur["a", 0] + cur["b", 0]); n++
  for (k = 1; k <= nup; k++) { u[n] = dt["a", k]; while (u[n] < dt["a", 0]) u[n] += T
    d = u[n] - (k == 1 ? dt["a", 0] : u[n - 1]); want = (k <= nh ? 0.5 : k <= nh + nf ? 1 : 2) * sh * 1e-12
    if (absv(d - want) > 0.2e-12) fail("copy A, cycle " k + lead ": the timing moved by " d " s, not " want)
    i[n] = cur["a", k]; n++ }
  prev = dt["b", 0]
  for (k = 1; k <= ndn; k++) { u[n] = dt["b", k]; while (u[n] > prev) u[n] -= T
    d = prev - u[n]; want = (k <= nh ? 0.5 : k <= nh + nf ? 1 : 2) * sh * 1e-12
    if (absv(d - want) > 0.2e-12) fail("copy B, cycle " k + lead ": the timing moved by " d " s, not " want)
    prev = u[n]; i[n] = cur["b", k]; n++ }
  # order by timing (u spans less than one period, from the lead-in - 27.5 ps to + 30 ps)
  for (k = 0; k < n; k++) o[k] = k
  for (a = 1; a < n; a++) for (b = a; b > 0 && u[o[b]] < u[o[b - 1]]; b--) { x = o[b]; o[b] = o[b - 1]; o[b - 1] = x }
  for (a = 1; a < n; a++) if (!(u[o[a]] > u[o[a - 1]] + 1e-12)) fail("two timings lie within 1 ps")
  # rising zero crossings of I against the timing; the one nearest the lead-in
  best = -1
  for (a = 0; a + 1 < n; a++) { k1 = o[a]; k2 = o[a + 1]
    if (i[k1] < 0 && i[k2] >= 0) { nz++
      tzc = u[k1] + (-i[k1]) / (i[k2] - i[k1]) * (u[k2] - u[k1]); d = absv(wrap(tzc - gu * 1e-12))
      if (best < 0 || d < bestd) { best = a; bestd = d; lock = tzc; s_br = (i[k2] - i[k1]) / (u[k2] - u[k1]) } } }
  if (best < 0) fail("no rising zero crossing of the mean current")
  if (bestd > 10e-12) fail("the rising zero crossing lies " bestd " s from the lead-in timing (over 10 ps): the lead-in did not settle at lock")
  lock -= T * floor(lock / T)
  for (k = 0; k < n; k++) { e[k] = wrap(u[k] - lock); o[k] = k }
  for (a = 1; a < n; a++) for (b = a; b > 0 && e[o[b]] < e[o[b - 1]]; b--) { x = o[b]; o[b] = o[b - 1]; o[b - 1] = x }
  for (a = 1; a < n; a++) if (!(e[o[a]] > e[o[a - 1]] + 1e-12)) fail("two timings lie within 1 ps about the lock point")
  if (!(e[o[0]] + T > e[o[n - 1]] + 1e-12)) fail("the sweep wraps onto itself")
  sx = sy = sxx = sxy = m = 0
  for (k = 0; k < n; k++) if (absv(e[k]) <= 5.01e-12) { sx += e[k]; sy += i[k]; sxx += e[k]^2; sxy += e[k] * i[k]; m++ }
  if (m < 3) fail("fewer than three timings within 5 ps of lock")
  s_ls = (m * sxy - sx * sy) / (m * sxx - sx * sx)
  imax = -1; imin = 1
  for (k = 0; k < n; k++) { if (i[k] > imax) imax = i[k]; if (i[k] < imin) imin = i[k] }
  pk = imax > -imin ? imax : -imin
  if (dset > 0.04 * pk) fail("not settled: the last two lead-in cycles differ by " dset " A, over 4 % of the peak")
  if (tsa <= 0 || tdd <= 0 || tpw <= 0) fail("a pulser timing is not positive")
  pi = atan2(0, -1)
  printf "# sspd-char at %s: vctl %.3f V; %d timings, one a reference cycle, walked from %.2f ps after %d lead-in cycles (copies A up, B down; 1.25 ps steps to +-2.5 ps, 2.5 ps to +-15 ps, then 5 ps); tank sine %.4g V peak a side open-circuit; run %s, %s s CPU, %d s wall\n", corner, vctl, n, gu, lead, amp, dir, cpu, wall
  printf "# pins: %.4f V peak differential (max %+.4f, min %+.4f over cycle %d of copy A)\n", (amax - amin) / 2, amax, amin, lead
  printf "# Kpd at lock: %.3f uA/ps (bracketing pair), %.3f uA/ps (least squares over |e| <= 5 ps, %d points); %.4g A/rad of 16 GHz phase (bracketing)\n", s_br * 1e-6, s_ls * 1e-6, m, s_br / (2 * pi * f)
  printf "# rising zero crossings: %d; lock timing %.3f ps (lead-in at %.2f ps)\n", nz, lock * 1e12, gu
  printf "# peak mean current %+.2f / %+.2f uA; settling: lead-in cycles %d and %d differ by at most %.3f uA (%.2f %% of the peak)\n", imax * 1e6, imin * 1e6, lead - 2, lead - 1, dset * 1e6, 100 * dset / pk
  printf "sspd_lock_timing = %.6e\n", lock
  printf "sspd_t_sample = %.6e\n", tsa
  printf "sspd_td = %.6e\n", tdd
  printf "sspd_tp = %.6e\n", tpw
  printf "table sspd_current\n"
  k = o[n - 1]; printf "  %.6e %.6e\n", e[k] - T, i[k]
  for (a = 0; a < n; a++) { k = o[a]; printf "  %.6e %.6e\n", e[k], i[k] }
  k = o[0]; printf "  %.6e %.6e\n", e[k] + T, i[k]
  printf "end\n"
}' "$dir/sspdchar.log" > "$dir/sspdchar.params" || { echo "error: the sampler's run gave no usable characteristic, see $dir/sspdchar.log" >&2; exit 1; }
cat "$dir/sspdchar.params"
