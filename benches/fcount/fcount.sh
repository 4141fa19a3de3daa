#!/usr/bin/env bash
# fcount's bench: one gated count at one corner and one clk frequency.
#   benches/fcount/fcount.sh CORNER FCLK_GHZ RUNDIR [W] [PHASE_PS] [STEP_PS]
# CORNER: typ, slow or fast (benches/corners.sh: the kit's sections, supplies, temperature);
# FCLK_GHZ: the clk (fbhf) frequency, 2 at f_osc = 32 f_ref; W: the gate in clk125 cycles
# (default 48); PHASE_PS: en's rise at 10 ns + PHASE_PS against clk's edges (clk rises at
# 1.1 ns + k / fclk); STEP_PS: trap's largest step (default 10, 50 steps a 2 GHz cycle).
# The deck (benches/fcount/fcount.sp says what it holds) goes to RUNDIR with a .spiceinit of one
# thread (benches/lib/ngspice.sh). en is high for exactly W x 8 ns; the count is read 16 ns (two
# clk125 cycles) after en's fall at the pin, then clr clears it. Printed (crossings at vdd / 2,
# interpolated between the simulator's points; times in ns):
#   fc_count            c9..c0 at the read
#   fc_expect           8 W fclk / 2 GHz, the count of an ideal counter of the 1 GHz edges
#   fc_err              fc_count - fc_expect; fc_pass = 1 when |fc_err| <= 1
#   fc_before           the count just before en rises (after the first clr): must be 0
#   fc_cleared          the count 2 ns after the second clr ends: must be 0
#   fc_clr_ns           clr's rise (pin) to the last output's fall
#   fc_static_ns        en's fall (pin) to the last output crossing before the second clr
#   fc_first_ns         en's rise (pin) to the first ck1 rise (the prescaler's start)
#   fc_d0_ns            the largest ck1 rise to d0 crossing while counting (the first stage's
#                       path: clock to Q_N, then the xnor); fc_ck1_min_ns the shortest ck1 period
#   fc_ivdd_run_ua, fc_ivdd_off_ua  the block's supply: mean over the count (from 20 ns after en
#                       rose to 10 ns before it fell), and after the count stopped (from the read
#                       to the second clr)
#   fc_clk_cin_ff       charge into the block's clk pin over a rising edge (from the middle of the
#                       low half to the middle of the high half), over vdd, while counting;
#                       fc_clk_cin_off_ff the same while stopped
#   fc_cpu_s            ngspice's CPU time (user + sys)
# Exits non-zero when ngspice fails or a figure can't be made; prints fc_pass = 0 for a wrong
# count, a count not cleared, a count present before en, or an output that moves later than 6 ns
# after en's fall (fcount.spice's stated static time).
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
usage="usage: fcount.sh CORNER FCLK_GHZ RUNDIR [W] [PHASE_PS] [STEP_PS]"
corner=${1:?$usage}; fghz=${2:?$usage}; run=${3:?$usage}
w=${4:-48}; phase=${5:-0}; step=${6:-10}
. "$root/benches/corners.sh"
corner_set "$corner" || exit 2
source "$root/benches/lib/ngspice.sh"
mkdir -p "$run"; run=$(readlink -f "$run")
ngs_spiceinit "$run"
ton=$(awk -v p="$phase" 'BEGIN { printf "%.3f", 10 + p / 1000 }')
toff=$(awk -v a="$ton" -v w="$w" 'BEGIN { printf "%.3f", a + 8 * w }')
tclr2=$(awk -v a="$toff" 'BEGIN { printf "%.3f", a + 20 }')
tstop=$(awk -v a="$tclr2" 'BEGIN { printf "%.3f", a + 6 }')
{
  echo "* fcount at $corner, fclk $fghz GHz, W $w"
  corner_libs
  echo ".temp $corner_temp"
  echo ".param vdd=$corner_vdd vddh=$corner_vddh"
  echo ".param fclk=${fghz}e9 w=$w ton=${ton}n tclr2=${tclr2}n tstop=${tstop}n"
  for b in tspc2 tspc4 fcount; do echo ".include ${FCOUNT_SPICE_DIR:-$root/circuits}/$b.spice"; done
  sed -e "s/@STEP@/${step}p/g" "$root/benches/fcount/fcount.sp"
  echo ".end"
} > "$run/fcount.sp"
ngs_run --mark '^fcount_done = 1' "$run" fcount
awk -v cpu="$(ngs_cpu "$run" fcount)" -v w="$w" -v fclk="${fghz}e9" -v ton="${ton}e-9" -v toff="${toff}e-9" -v tclr2="${tclr2}e-9" '
  function die(m) { print "error: fcount analysis: " m > "/dev/stderr"; bad = 1; exit 1 }
  function xing(p, v, th) { return pt + (t - pt) * (th - p) / (v - p) }
  function count_now(    k, s) { s = 0; for (k = 0; k < 10; k++) if ($(c["v(c" k ")"]) > vh) s += 2 ^ k; return s }
  NR == 1 { for (i = 1; i <= NF; i++) c[$i] = i
            for (k = 0; k < 10; k++) if (!c["v(c" k ")"]) die("no column v(c" k ")")
            if (!c["i(vdb)"] || !c["i(vic)"] || !c["v(xf.ck1)"] || !c["v(xf.d0)"]) die("columns missing"); next }
  {
    t = $1; vh = $(c["v(vdd)"]) / 2; vd = 2 * vh
    en = $(c["v(en)"]); cl = $(c["v(clr)"]); k1 = $(c["v(xf.ck1)"]); d0 = $(c["v(xf.d0)"]); ck = $(c["v(clk)"])
    iv = -$(c["i(vdb)"]); ic = $(c["i(vic)"])
    if (NR > 2) {
      if (!ten && pen < vh && en >= vh) ten = xing(pen, en, vh)
      if (ten && !tef && pen >= vh && en < vh) tef = xing(pen, en, vh)
      if (!before_done && t >= ton - 1e-9) { before = count_now(); before_done = 1 }
      # second clr: its rise, the outputs after it
      if (t > tclr2 - 1e-9 && !tcr && pcl < vh && cl >= vh) tcr = xing(pcl, cl, vh)
      # ck1 rises; d0 crossings after each while counting
      if (pk1 < vh && k1 >= vh) { tk = xing(pk1, k1, vh); if (ten && !tk1) tk1 = tk
          if (lastk && tk > ten + 20e-9 && tk < toff - 10e-9) { per = tk - lastk; if (!pmin || per < pmin) pmin = per }
          lastk = tk; wantd = 1 }
      if (wantd && ten && t > ten + 20e-9 && t < toff && (pd0 - vh) * (d0 - vh) < 0) { dd = xing(pd0, d0, vh) - lastk; if (dd > dmax) dmax = dd; wantd = 0 }
      # outputs: the last crossing after en fell and before the second clr; after the clr
      for (k = 0; k < 10; k++) { v = $(c["v(c" k ")"]); if ((pc[k] - vh) * (v - vh) < 0) {
          tx = xing(pc[k], v, vh)
          if (tef && tx > tef && tx < tclr2) { if (tx > tlast) tlast = tx }
          if (tcr && tx > tcr && tx > tclrl) tclrl = tx } }
      if (!read_done && t >= toff + 16e-9) { cnt = count_now(); read_done = 1 }
      if (!clr_done && t >= tclr2 + 5e-9) { cleared = count_now(); clr_done = 1 }
      # supply means (trapezoid)
      dt = t - pt
      if (t > ton + 20e-9 && t < toff - 10e-9) { qr += dt * (iv + piv) / 2; tr += dt }
      if (t > toff + 16e-9 && t < tclr2) { qo += dt * (iv + piv) / 2; to += dt }
      # clk pin charge over one rising edge while counting (around ton + 100 ns) and stopped (after the read)
      if (pck < vh && ck >= vh) { nck++; if (t > ton + 100e-9 && !cr1) cr1 = xing(pck, ck, vh); if (t > toff + 16e-9 && !cr2) cr2 = xing(pck, ck, vh) }
      q4 = 0.25 / fclk
      if (cr1 && t > cr1 - q4 && t <= cr1 + q4) qc1 += dt * (ic + pic) / 2
      if (cr2 && t > cr2 - q4 && t <= cr2 + q4) qc2 += dt * (ic + pic) / 2
    }
    pt = t; pen = en; pcl = cl; pk1 = k1; pd0 = d0; pck = ck; piv = iv; pic = ic
    for (k = 0; k < 10; k++) pc[k] = $(c["v(c" k ")"])
  }
  END {
    if (bad) exit 1
    if (!ten || !tef) die("en does not rise and fall")
    if (!read_done || !clr_done || !tcr) die("the run ends before the read or the clr")
    if (!tk1 || !pmin || !dmax) die("no ck1 edges or d0 crossings while counting")
    if (!tr || !to) die("no supply window")
    # the clk edge windows start a quarter period before the crossing: only edges past that are used
    expect = 8 * w * fclk / 2e9
    err = cnt - expect
    # static: the outputs must not move later than the header's stated 6 ns after en's fall
    pass = (err <= 1 && err >= -1 && before == 0 && cleared == 0 && (tlast - tef) <= 6e-9)
    printf "fc_count = %d\nfc_expect = %.3f\nfc_err = %.3f\n", cnt, expect, err
    printf "fc_before = %d\nfc_cleared = %d\n", before, cleared
    printf "fc_clr_ns = %.3f\n", tclrl ? (tclrl - tcr) * 1e9 : 0
    printf "fc_static_ns = %.3f\n", tlast ? (tlast - tef) * 1e9 : 0
    printf "fc_first_ns = %.3f\n", (tk1 - ten) * 1e9
    printf "fc_d0_ns = %.4f\nfc_ck1_min_ns = %.4f\n", dmax * 1e9, pmin * 1e9
    printf "fc_ivdd_run_ua = %.2f\nfc_ivdd_off_ua = %.4f\n", qr / tr * 1e6, qo / to * 1e6
    printf "fc_clk_cin_ff = %.2f\nfc_clk_cin_off_ff = %.2f\n", qc1 / vd * 1e15, qc2 / vd * 1e15
    printf "fc_pass = %d\nfc_cpu_s = %s\n", pass, cpu
  }' "$run/fcount.txt" | tee "$run/fcount-figures.txt"
