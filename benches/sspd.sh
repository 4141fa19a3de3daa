#!/usr/bin/env bash
# Bench `sspd` (a command bench): the sampler's detector gain at the lock point, each copy of the
# sspd clocked by its own pulser; the circuit of a copy, the drive, the counts' reasons and the
# figures are in benches/sspd.sp's header.
#   benches/sspd.sh   (with the sign-off environment: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
#                      SIGNOFF_CORNER; signoff/sspd.toml runs it once a corner)
# It writes each pass's deck into $SIGNOFF_DIR (sspd-p1.sp, sspd-p2.sp and, only when pass 2's
# pair does not bracket the lock point, sspd-p3.sp): the corner's header, the netlist (the
# extracted sspd), the kit's standard cells, circuits/pulser.spice and circuits/bias.spice (each
# only if the header and netlist do not already define it), benches/sspd.sp, the copies; runs
# each through benches/lib/ngspice.sh (one thread, the kit's OSDI models, a run slot where
# NGS_SLOTS is set), reads the lines it printed, and places the next pass from them. It prints
# the figures as "name = number" lines (cpu_s: the passes' ngspice CPU, user + system) and "#"
# lines with each pass's table.
# Any failure of ngspice, a missing or unparsed measurement, a search that does not find one
# rising zero crossing, a pass 3 that does not bracket it, an amplitude at the pins off by more
# than 2 %, or a slope that moved by more than 3 % over the last measured cycle exits non-zero
# with no figure on stdout.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/lib/ngspice.sh"
ngs_signoff_env || exit 1
mkdir -p "$dir"
source "$root/benches/corners.sh"
corner_set "$corner" || exit 1
# the loop's settings at this corner: the preset lock voltage and the tank's drive amplitude
vctl=$corner_vctl amp=$corner_amp

ftank=16e9       # the tank
t0_ps=100        # the reference source's first rising edge starts here (period 2 ns)
step_ps=1.25     # fixed trap step (the loop bench's and the bench model's)
ncyc1=3          # pass 1's last reference cycle (cycle n: from the ref pin's n-th rise to the next)
ncyc2=5          # pass 2's (and 3's); each pass reads its last two cycles
nco=8            # pass 1: copies over the tank period
pair_ps=1        # pass 2 (and 3): the pair's spacing

# what to include: the netlist holds the extracted sspd; the standard cells, the pulser and the
# bias block are added unless the header or the netlist already has them (nothing twice)
stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
incs=("$header" "$netlist")
grep -qi 'sg13g2_stdcell\.spice\|^\.subckt sg13g2_inv_1 ' "$header" "$netlist" || incs+=("$stdcell")
grep -qi '^\.subckt pulser ' "$header" "$netlist" || incs+=("$root/circuits/pulser.spice")
grep -qi '^\.subckt bias ' "$header" "$netlist" || incs+=("$root/circuits/bias.spice")
grep -qi '^\.subckt sspd ' "$netlist" || { echo "error: $netlist defines no sspd" >&2; exit 1; }
incs+=("$root/benches/sspd.sp")

# td (ps) for a copy whose pins should cross zero rising dt ps after the ref pin's mid-rise
# (about 25 ps after the source's edge starts); off: pins' offset from pass 1 (ps)
tdof() { awk -v d="$1" -v o="${2:-0}" -v t0="$t0_ps" 'BEGIN { T = 62.5; t = t0 + 25 + d - o
  t -= T * int(t / T); if (t < 0) t += T; printf "%.4fp", t }'; }

# deck NAME NCYC "c1:td:amp c2:td:amp ...": one pass measured in cycle NCYC (and NCYC - 1)
deck() {
  local name=$1 ncyc=$2 spec=$3 c td a s f
  {
    echo "* sspd bench at $corner, $name: vctl $vctl V, tank $amp V peak a side open-circuit"
    for f in "${incs[@]}"; do echo ".include $f"; done
    echo ".param ftank=$ftank vcv=$vctl t0=${t0_ps}p"
    for c in $spec; do IFS=: read -r c td a <<< "$c"; echo "x$c vdd refs sspdbench td=$td a=$a"; done
    echo ".option method=trap"
    s=".save v(vdd)"
    for c in $spec; do c=${c%%:*}; s+=" v(x$c.ref) v(x$c.inp) v(x$c.inn) v(x$c.pls) v(x$c.xs.hp) v(x$c.xs.hn) i(v.x$c.vam)"; done
    echo "$s"
    echo ".tran ${step_ps}p $((t0_ps + ncyc * 2000 + 60))p 0 ${step_ps}p"
    echo ".control"
    echo "set noaskquit"
    echo "set numdgt=12"
    echo "run"
    echo "meas tran vddv find v(vdd) at=50p"
    echo "let vmid = vddv/2"
    for c in $spec; do
      IFS=: read -r c td a <<< "$c"
      if [ "$a" = 0 ]; then
        # the copy with no tank signal: the kick-back on its pin inp alone
        cat <<EOC
meas tran eb$c when v(x$c.ref)=\$&vmid rise=$ncyc
meas tran ec$c when v(x$c.ref)=\$&vmid rise=$((ncyc + 1))
meas tran kx$c max v(x$c.inp) from=\$&eb$c to=\$&ec$c
meas tran kn$c min v(x$c.inp) from=\$&eb$c to=\$&ec$c
let pb$c = ec$c - eb$c
let kk$c = kx$c - kn$c
echo "kick $c \$&pb$c \$&kk$c"
EOC
        continue
      fi
      cat <<EOC
let dd$c = v(x$c.inp) - v(x$c.inn)
meas tran ea$c when v(x$c.ref)=\$&vmid rise=$((ncyc - 1))
meas tran eb$c when v(x$c.ref)=\$&vmid rise=$ncyc
meas tran ec$c when v(x$c.ref)=\$&vmid rise=$((ncyc + 1))
meas tran za$c when dd$c=0 rise=1 from=\$&ea$c
meas tran zb$c when dd$c=0 rise=1 from=\$&eb$c
meas tran qa$c integ i(v.x$c.vam) from=\$&ea$c to=\$&eb$c
meas tran qb$c integ i(v.x$c.vam) from=\$&eb$c to=\$&ec$c
meas tran pf$c when v(x$c.pls)=\$&vmid fall=1 from=\$&eb$c
meas tran hp$c find v(x$c.xs.hp) at=\$&pf$c
meas tran hn$c find v(x$c.xs.hn) at=\$&pf$c
meas tran dx$c max dd$c from=\$&eb$c to=\$&ec$c
meas tran dn$c min dd$c from=\$&eb$c to=\$&ec$c
let pa$c = eb$c - ea$c
let pb$c = ec$c - eb$c
let ta$c = za$c - ea$c
let tb$c = zb$c - eb$c
let vh$c = hp$c - hn$c
let am$c = (dx$c - dn$c)/2
echo "row $c \$&pa$c \$&pb$c \$&ta$c \$&tb$c \$&qa$c \$&qb$c \$&vh$c \$&am$c"
EOC
    done
    echo "echo done"
    echo ".endc"
    echo ".end"
  } > "$dir/$name.sp"
}

run() {
  NGS_PART=sspd ngs_run --errors 'out of interval|meas.*fail' --mark '^done$' "$dir" "$1" ||
    { echo "error: the sampler's $1 run failed, see $dir/$1.log and .err" >&2; exit 1; }
}

# the rows of a pass as "name dt I dt_prev I_prev vh amp" (s, A, V; dt_prev and I_prev in the
# cycle before), and the copy with no tank signal as "q kick" (V), checked (the deck forms every
# difference itself: echo prints six digits, 10 fs of an instant near 8 ns; meas keeps seven)
rows() {
  awk -v want="$2" '
function num(x) { return (x ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) }
function fail(m) { print "error: " m > "/dev/stderr"; bad = 1; exit 1 }
function per(p) { if (p < 1.99e-9 || p > 2.01e-9) fail("copy " $2 ": reference period " p " s") }
$1 == "row" { if (NF != 10) fail("copy " $2 ": a row has " NF " fields, not 10")
  for (j = 3; j <= 10; j++) if (!num($j)) fail("copy " $2 ": unparsed measurement " $j)
  per($3); per($4)
  printf "%s %.9e %.9e %.9e %.9e %.9e %.9e\n", $2, $6, $8 / $4, $5, $7 / $3, $9, $10
  n++; next }
$1 == "kick" { if (NF != 4) fail("copy " $2 ": a kick row has " NF " fields, not 4")
  for (j = 3; j <= 4; j++) if (!num($j)) fail("copy " $2 ": unparsed measurement " $j)
  per($3); printf "%s %.9e\n", $2, $4; n++; next }
$1 == "done" { done = 1 }
END { if (bad) exit 1; if (!done) fail("the run did not finish"); if (n != want) fail(n " rows, not " want) }' "$dir/$1.log"
}

cpu=0
addcpu() { cpu=$(awk -v a="$cpu" -v b="$(ngs_cpu "$dir" "$1")" 'BEGIN { printf "%.1f", a + b }'); }

ngs_spiceinit "$dir"

# --- pass 1: eight copies k T/8 apart over the whole tank period, and copy q with no tank signal
spec=""
for ((k = 0; k < nco; k++)); do spec+="$k:$(tdof "$(awk -v k=$k -v n=$nco 'BEGIN { print k * 62.5 / n }')"):$amp "; done
spec+="q:0p:0"
deck sspd-p1 $ncyc1 "$spec"
run sspd-p1
addcpu sspd-p1
r1=$(rows sspd-p1 $((nco + 1))) || exit 1
# the coarse crossing in each of pass 1's two cycles: the rising zero crossing of I against dt
# over the wrapped period (exactly one), placed by the cubic through the bracketing pair and its
# two neighbours; pass 2's estimate: the crossing in pass 1's last cycle, moved on by as much as it
# moved over that cycle (the drift, ncyc2 - ncyc1 = 2 cycles later); the pins' offset from the
# timings set; the held difference's fundamental; the kick-back
p1=$(awk -v n="$nco" -v T=62.5e-12 '
function fail(m) { print "error: " m > "/dev/stderr"; bad = 1; exit 1 }
function lag(x,   s, i, j, p) { s = 0; for (i = 0; i < 4; i++) { p = y[i]; for (j = 0; j < 4; j++) if (j != i) p *= (x - u[j]) / (u[i] - u[j]); s += p }; return s }
function xing(D, C, what,   k, a, b, x, nz, ab, i, m, w, lo, hi, md, it) {
  for (k = 0; k < n; k++) o[k] = k
  for (a = 1; a < n; a++) for (b = a; b > 0 && D[o[b]] < D[o[b - 1]]; b--) { x = o[b]; o[b] = o[b - 1]; o[b - 1] = x }
  nz = 0
  for (a = 0; a < n; a++) if (C[o[a]] < 0 && C[o[(a + 1) % n]] >= 0) { nz++; ab = a }
  if (nz != 1) fail("pass 1 found " nz " rising zero crossings of the mean current in " what " (one expected)")
  for (i = 0; i < 4; i++) { m = ab - 1 + i; w = 0; while (m < 0) { m += n; w -= T }; while (m >= n) { m -= n; w += T }; u[i] = D[o[m]] + w; y[i] = C[o[m]] }
  lin = u[1] + (-y[1]) / (y[2] - y[1]) * (u[2] - u[1])
  lo = u[1]; hi = u[2]
  for (it = 0; it < 60; it++) { md = 0.5 * (lo + hi); if ((lag(md) < 0) == (lag(lo) < 0)) lo = md; else hi = md }
  return 0.5 * (lo + hi) }
$1 == "q" { kick = $2; next }
{ k = $1; dt[k] = $2; cur[k] = $3; dp[k] = $4; cp[k] = $5; vh[k] = $6; am[k] = $7 }
END {
  if (bad) exit 1
  pi = atan2(0, -1)
  for (k = 0; k < n; k++) { off = dt[k] - k * T / n; off -= T * int(off / T + (off >= 0 ? 0.5 : -0.5)); so += off }
  cb = xing(dp, cp, "its first cycle"); cl = xing(dt, cur, "its last cycle"); if (bad) exit 1
  dr = cl - cb; dr -= T * int(dr / T + (dr >= 0 ? 0.5 : -0.5))
  est = cl + dr; est -= T * int(est / T); if (est < 0) est += T
  for (k = 0; k < n; k++) { th = 2 * pi * dt[k] / T; hc += vh[k] * cos(th); hs += vh[k] * sin(th); sa += am[k] }
  hc *= 2 / n; hs *= 2 / n
  printf "%.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f\n", est * 1e12, cl * 1e12, lin * 1e12, cb * 1e12, so / n * 1e12, 1e3 * sqrt(hc * hc + hs * hs), kick * 1e3, sa / n * 1e3 }' <<< "$r1") || exit 1
read -r est cl lin cb off held kick amp1 <<< "$p1"
{
  echo "# sspd bench at $corner: vctl $vctl V, tank $amp V peak a side open-circuit, step $step_ps ps"
  echo "# pass 1: copy dt_ps I_uA (cycle $ncyc1) I_uA (cycle $((ncyc1 - 1))) held_V pins_V"
  awk '$1 != "q" { printf "#   %s %8.3f %9.4f %9.4f %8.5f %7.4f\n", $1, $2 * 1e12, $3 * 1e6, $5 * 1e6, $6, $7 }' <<< "$r1"
  echo "# pass 1: crossing $cl ps in cycle $ncyc1 (cubic; $lin ps linear), $cb ps in cycle $((ncyc1 - 1)); pins' offset $off ps; pins $amp1 mV"
  echo "# pass 2 about $est ps"
}

# --- pass 2 (and 3): a pair pair_ps apart about the estimate; pass 3 only when pass 2's pair does
# not bracket the crossing, about the crossing that pass 2's pair extrapolates to
for pass in 2 3; do
  lo=$(awk -v e="$est" -v h="$pair_ps" 'BEGIN { print e - h / 2 }'); hi=$(awk -v e="$est" -v h="$pair_ps" 'BEGIN { print e + h / 2 }')
  deck sspd-p$pass $ncyc2 "a:$(tdof "$lo" "$off"):$amp b:$(tdof "$hi" "$off"):$amp"
  run sspd-p$pass
  addcpu sspd-p$pass
  r=$(rows sspd-p$pass 2) || exit 1
  echo "# pass $pass: copy dt_ps I_uA (cycle $ncyc2) I_uA (cycle $((ncyc2 - 1))) pins_V"
  awk '{ printf "#   %s %8.3f %9.4f %9.4f %7.4f\n", $1, $2 * 1e12, $3 * 1e6, $5 * 1e6, $7 }' <<< "$r"
  # "ok lock slope slope_prev pins" when the pair brackets the rising crossing, else "miss estimate"
  res=$(awk -v T=62.5e-12 '
  { k = NR - 1; dt[k] = $2; cur[k] = $3; dp[k] = $4; cp[k] = $5; am[k] = $7 }
  END {
    if (NR != 2) { print "error: pair of " NR " rows" > "/dev/stderr"; exit 1 }
    d = dt[1] - dt[0]; d -= T * int(d / T + (d >= 0 ? 0.5 : -0.5))
    if (d < 0.5e-12 || d > 2e-12) { print "error: the pair lies " d " s apart" > "/dev/stderr"; exit 1 }
    s = (cur[1] - cur[0]) / d
    dq = dp[1] - dp[0]; dq -= T * int(dq / T + (dq >= 0 ? 0.5 : -0.5))
    sp = (cp[1] - cp[0]) / dq
    if (cur[0] < 0 && cur[1] >= 0) { l = dt[0] + (-cur[0]) / s; l -= T * int(l / T); if (l < 0) l += T
      printf "ok %.9e %.9e %.9e %.6f\n", l, s, sp, (am[0] + am[1]) / 2 * 1e3 }
    else if (s > 0) { l = dt[0] + (-cur[0]) / s; l -= T * int(l / T); if (l < 0) l += T; printf "miss %.6f\n", l * 1e12 }
    else printf "miss -\n" }' <<< "$r") || exit 1
  read -r st v1 v2 v3 v4 <<< "$res"
  [ "$st" = ok ] && break
  if [ "$pass" = 3 ] || [ "$v1" = - ]; then
    echo "error: pass $pass's pair does not bracket a rising zero crossing of the mean current" >&2; exit 1
  fi
  echo "# pass 2's pair does not bracket the crossing; pass 3 about $v1 ps"
  est=$v1
done
lock=$v1 slope=$v2 slprev=$v3 pins=$v4

# figures and checks: the pins' amplitude against the open-circuit 2 x amp; the slope's settling
# over the pass's last cycle
awk -v lock="$lock" -v s="$slope" -v sp="$slprev" -v pins="$pins" -v amp="$amp" \
    -v held="$held" -v kick="$kick" -v cpu="$cpu" -v nc="$ncyc2" '
function fail(m) { print "error: " m > "/dev/stderr"; exit 1 }
function absv(x) { return x < 0 ? -x : x }
BEGIN {
  if (absv(pins / (2e3 * amp) - 1) > 0.02) fail("the pins carry " pins " mV peak differential, off 2 x " amp " V by more than 2 %")
  if (!(s > 0)) fail("the slope is not positive")
  if (absv(sp / s - 1) > 0.03) fail("the slope moved by more than 3 % from cycle " nc - 1 " to " nc " (" sp " to " s " A/s): not settled")
  printf "# slope %.4f uA/ps in cycle %d, %.4f uA/ps in cycle %d\n", s * 1e-6, nc, sp * 1e-6, nc - 1
  printf "kpd_ua_ps = %.5f\n", s * 1e-6
  printf "lock_dt_ps = %.4f\n", lock * 1e12
  printf "held_mv = %.3f\n", held
  printf "kick_mv = %.4f\n", kick
  printf "pins_mv = %.2f\n", pins
  printf "cpu_s = %.1f\n", cpu }'
