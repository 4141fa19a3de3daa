#!/usr/bin/env bash
# osc_pushing: the oscillator's frequency pushing by each supply at its 16 GHz point (a
# development bench for the datasheet; not a sign-off bench).
#   benches/datasheet/osc_pushing.sh [CORNER] [RUNDIR]    (default typ, build/datasheet/osc-pushing-CORNER)
# What it runs: the oscillator bench's netlist (benches/osc.sp before its .control, on its loads:
# sspd as its extracted layout build/extracted/sspd.spice, through benches/vco/osc_dev.sh) at the
# band code and vctl of the loop's preset (benches/corners.sh: where the band runs at 16 GHz in the
# loop deck at its 1.25 ps step; at this deck's 1 ps step it reads a little higher), with vddh and
# vdd each stepped by -/+ 50 mV, one at a time (five points, benches/datasheet/osc_pushing.ctl),
# 3 ns each; frequency as the bench counts it, over one whole reference period (1 to 3 ns; TSTOP,
# T0 and T1 set another run length and window, e.g. TSTOP=5n T0=3.0n T1=5.0n).
# Prints f at each point and pushing_vddh_mhz_v, pushing_vdd_mhz_v = (f(+50 mV) - f(-50 mV)) / 0.1 V
# with the one-sided slopes (nominal to each side), and the same from the hold window 0.3-0.8 ns.
# Cost: 108 CPU s for the five points, one ngspice.
# Current figures (typ, band 8, vctl 0.821 V, sspd extracted; run build/datasheet/osc-pushing-typ,
# 108 CPU s): f 16.014175 GHz at the nominal supplies; pushing_vddh_mhz_v -149.3 (one-sided
# -137.1 below, -161.5 above), pushing_vdd_mhz_v -95.0 (-98.9, -91.1); over the hold window
# 0.3-0.8 ns -146.4 and -102.4 MHz/V. notes/supply-sensitivity.md.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:-typ}; run=${2:-$root/build/datasheet/osc-pushing-$corner}
mkdir -p "$run"; run=$(readlink -f "$run")
. "$root/benches/corners.sh"; corner_set "$corner"
code=${CODE:-$corner_code}; vctl=${VCTL:-$corner_vctl}
# the run's length and the window (TSTOP, T0, T1: default 3 ns, 1 to 3 ns, one reference period)
tstop=${TSTOP:-3n}; t0=${T0:-1.0n}; t1=${T1:-3.0n}
sed -e "s/@CODE@/$code/" -e "s/@VCTL@/$vctl/" -e "s/@TSTOP@/$tstop/" -e "s/@T0@/$t0/" -e "s/@T1@/$t1/" \
  "$root/benches/datasheet/osc_pushing.ctl" > "$run/point.ctl"
grep -qE '@[A-Z0-9]+@' "$run/point.ctl" && { echo "error: a field of osc_pushing.ctl was not filled in" >&2; exit 1; }
bash "$root/benches/vco/osc_dev.sh" "$run/point.ctl" "$corner" "$run" || true
grep -q '^osc_pushing_done = 1' "$run/run.log" || { echo "error: the deck did not finish (see $run/run.log, run.err)" >&2; exit 1; }
if grep -Eiq '^\s*(error|fatal)\b|Timestep too small|aborted' "$run/run.log" "$run/run.err"; then
  echo "error: ngspice reported an error (see $run/run.err)" >&2; exit 1
fi
awk -v code="$code" -v vctl="$vctl" '
  /^pushpt / { for (i = 2; i <= NF; i++) { split($i, kv, "="); v[kv[1]] = kv[2] }
    k = v["k"]; f[k] = 16e9 + v["df_mhz"] * 1e6; fh[k] = 16e9 + v["dfh_mhz"] * 1e6; n++
    printf "point %d: vdd %.4f V, vddh %.4f V: f %.6f GHz (hold window %.6f GHz), amp %.4f V\n", k, v["vdd"], v["vddh"], f[k] / 1e9, fh[k] / 1e9, v["amp"] }
  END {
    if (n != 5) { print "error: " n " of the 5 points" > "/dev/stderr"; exit 1 }
    for (k = 0; k < 5; k++) if (f[k] + 0 < 1e9 || f[k] + 0 > 1e11) { print "error: point " k " has no frequency" > "/dev/stderr"; exit 1 }
    printf "code = %d\nvctl = %s\nf_nom_ghz = %.6f\n", code, vctl, f[0] / 1e9
    for (k = 0; k < 5; k++) if (v["df_mhz"] == "") { print "error: no frequency offset" > "/dev/stderr"; exit 1 }
    printf "pushing_vddh_mhz_v = %.2f\n", (f[2] - f[1]) / 0.1 / 1e6
    printf "pushing_vddh_down_mhz_v = %.2f\npushing_vddh_up_mhz_v = %.2f\n", (f[0] - f[1]) / 0.05 / 1e6, (f[2] - f[0]) / 0.05 / 1e6
    printf "pushing_vdd_mhz_v = %.2f\n", (f[4] - f[3]) / 0.1 / 1e6
    printf "pushing_vdd_down_mhz_v = %.2f\npushing_vdd_up_mhz_v = %.2f\n", (f[0] - f[3]) / 0.05 / 1e6, (f[4] - f[0]) / 0.05 / 1e6
    printf "hold_pushing_vddh_mhz_v = %.2f\nhold_pushing_vdd_mhz_v = %.2f\n", (fh[2] - fh[1]) / 0.1 / 1e6, (fh[4] - fh[3]) / 0.1 / 1e6
  }' "$run/run.log" | tee "$run/figures.txt"
echo "cpu_s = $(awk '{ print $1 + $2 }' "$run/time")" | tee -a "$run/figures.txt"
