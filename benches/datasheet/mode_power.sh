#!/usr/bin/env bash
# mode_power: the macro's supply draw in each mode of the control logic (a development bench for
# the datasheet; not a sign-off bench).
#   benches/datasheet/mode_power.sh [CORNER] [RUNDIR] [MODE...]     (default typ, every mode)
# What it runs: the loop bench's deck (benches/loop.sp with the header, cells and levels that
# benches/loop.sh gives it, sspd as its extracted layout build/extracted/sspd.spice; the four
# phases into 30 fF, clk125 into 20 fF, dec_up/dec_dn into 5 fF each, the reference through
# 50 ohm with 50 ps edges), its control inputs tied to the levels that the logic drives in each
# mode (the logic's states in the RTL header: PD, the band search, LOCKED, FAIL), one transient each,
# one ngspice at a time:
#   mode      pd   hold  fll_en  ss_en  band  vctl at t = 0         step      window from
#   pd        1    1     0       0      8     0.6 V (hold holds it)  5 ps      edge 2
#   search    0    1     0 -> 1  0      8     0.6 V (hold holds it)  2.5 ps    edge 9
#   locked    0    0     0       1      the corner's loop preset (band and vctl, benches/corners.sh)
#                                                                   1.25 ps   edge 2
#   cal_fail  1    1     0       0      15    0.6 V                  5 ps      edge 2
# (PD and FAIL drive the same levels; cal_fail is run at band 15, the code a search ends at below
# the bank: every band bit high also switches in tail fingers of the vco, which has no current
# with pd = 1.) Each run starts from its operating point (with pd = 0 the oscillator's base kicked
# by 0.1 V, as in the loop bench; with pd = 1 no kick, which fails the operating point with every
# bias off) at the corner's first reference edge (466 ps at typ). With pd = 1 and the loop bench's
# KLU solver the operating point converged at band 8 (mode pd) and failed at bands 15 and 0 (gmin
# and source stepping, then timestep too small at the vco core's xq1); with ngspice's default
# solver it converges at band 15, so cal_fail runs without `klu`. With the helper on the operating
# point does not converge (singular matrices in the pfd's flops and hdiv4's latches, then gmin and
# source stepping fail: the dividers have no DC state), so search starts with fll_en low and
# raises it over 50 to 100 ps, as the logic does at the search's first trial; hdiv4 takes 10 to
# 15 ns to full current from its en (its header), so its window starts at the ninth reference
# edge, 16 ns after. Its step is 2.5 ps (25 a 16 GHz cycle), for the cost of its longer run; it
# was not checked against 1.25 ps (the step sets the oscillator's numerical frequency; the CML
# blocks' draw is set by their tails), nor was fb's division read. pd and cal_fail have nothing
# at 16 GHz and run at 5 ps.
# The draw is the mean over 8 ns from a reference edge, one whole clk125 cycle, so that every
# block clocked by the reference or its divisions is counted over a whole period of its own.
# Printed for each mode, each a mean over that window: idd_ua (from vdd), iddh_ma (from vddh),
# each control input's current drawn from its driver (the logic, on vdd; hdiv4 draws its
# reference current from fll_en), the total power in mW (vdd x (idd + the control inputs) +
# vddh x iddh), the two 4 ns halves of the window's total (a check that the draw is steady), the
# tank's differential peak-to-peak over the window (is the oscillator running) and vctl.
# Not run: the hand-over and verify (helper and pump on together), the pull-in (helper on, hold 0),
# the slow and fast corners.
# Current figures (typ, runs of 2026-12-20 on the circuits of commit 79e0744, run folder
# build/datasheet/mode-power-typ; total power in mW): pd 2.216, search 40.288, locked 34.022,
# cal_fail 2.216 (the split by supply and each run's check: notes/mode-power.md).
# Cost: each run's CPU seconds are printed in its row; at typ pd 58 s, search 429 s, locked 186 s,
# cal_fail 61 s (734 s in all, one ngspice at a time).
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
. "$root/benches/datasheet/lib.sh"
corner=${1:-typ}; run=${2:-$root/build/datasheet/mode-power-$corner}; shift $(( $# > 2 ? 2 : $# ))
modes=${*:-pd search locked cal_fail}
mkdir -p "$run"; run=$(readlink -f "$run")
corner_set "$corner"
ds_loop_setup "$corner" "$run"
ds_loop_ref "$run" "$corner_delay_ps" 13
window() {  # mode -> t1 tm t2 tstop (ps): 8 ns from reference edge 2, or 9 for search
  local e=2; [ "$1" = search ] && e=9
  t1=$((corner_delay_ps + (e - 1) * 2000)); tm=$((t1 + 4000)); t2=$((t1 + 8000)); tstop=$((t2 + 34))
}

deck() {  # mode
  local mode=$1 pd=0 hold=0 fll=0 ss=0 code vctl step fllsrc pdsrc
  window "$mode"
  case $mode in
    pd)       pd=1; hold=1; code=8;  vctl=0.6; step=5p ;;
    search)   hold=1; fll=1; code=8; vctl=0.6; step=2.5p ;;
    locked)   ss=1; code=$corner_code; vctl=$corner_vctl; step=1.25p ;;
    cal_fail) pd=1; hold=1; code=15; vctl=0.6; step=5p ;;
    *) echo "error: no mode '$mode' (pd, search, locked, cal_fail)" >&2; return 1 ;;
  esac
  lv() { [ "$1" = 1 ] && echo '{vdd}' || echo 0; }
  fllsrc=$(lv $fll); [ "$fll" = 1 ] && fllsrc='PWL(0 0 50p 0 100p {vdd})'
  pdsrc=$(lv $pd)
  echo "* mode_power at $corner, mode $mode: pd $pd hold $hold fll_en $fll ss_en $ss, band $code, vctl $vctl V at t = 0, step $step (sspd: $ds_sspd_cell)"
  echo ".include $run/header.spice"
  echo ".include $run/cells.spice"
  for level in tspc4 refdiv4 sspll; do echo ".include $root/circuits/$level.spice"; done
  echo ".include $run/ref.spice"
  ds_loop_body "$code" "$vctl" "${tstop}" "$(lv $ss)" |
    sed -e "s/^vctlpd pd 0 0$/vctlpd pd 0 $pdsrc/" -e "s/^vhold hold 0 0$/vhold hold 0 $(lv $hold)/" \
        -e "s/^vfllen fll_en 0 0$/vfllen fll_en 0 $fllsrc/" \
        -e "s/^\.tran 1\.25p ${tstop}p 0 1\.25p$/.tran $step ${tstop}p 0 $step/" |
    if [ "$mode" = cal_fail ]; then sed 's/^\(\.option method=trap rshunt=1e12 itl1=500\) klu$/\1/'; else cat; fi |
    if [ "$pd" = 1 ]; then sed 's/^\.ic .*$/* .ic left out: with pd = 1 no block has a bias current, and the kick fails the operating point/'; else cat; fi |
    awk '/^\.save / { print ".save i(vvdd) i(vvddh) i(vctlpd) i(vhold) i(vfllen) i(vssen) v(xdut.tp) v(xdut.tn) v(xdut.vctl)"; skip = 1; next }
         skip && /^\+/ { next } { skip = 0 }
         /^\.control/ { exit } { print }'
  cat <<EOC
.control
run
meas tran idd avg i(vvdd) from=${t1}p to=${t2}p
meas tran iddh avg i(vvddh) from=${t1}p to=${t2}p
meas tran ipd avg i(vctlpd) from=${t1}p to=${t2}p
meas tran ihold avg i(vhold) from=${t1}p to=${t2}p
meas tran ifll avg i(vfllen) from=${t1}p to=${t2}p
meas tran iss avg i(vssen) from=${t1}p to=${t2}p
meas tran idd_a avg i(vvdd) from=${t1}p to=${tm}p
meas tran iddh_a avg i(vvddh) from=${t1}p to=${tm}p
meas tran idd_b avg i(vvdd) from=${tm}p to=${t2}p
meas tran iddh_b avg i(vvddh) from=${tm}p to=${t2}p
let vt = v(xdut.tp) - v(xdut.tn)
meas tran vt_max max vt from=${t1}p to=${t2}p
meas tran vt_min min vt from=${t1}p to=${t2}p
meas tran vctl_avg avg v(xdut.vctl) from=${t1}p to=${t2}p
echo "mp_idd_ua = \$&idd"
echo "mp_iddh_ma = \$&iddh"
echo "mp_ipd_ua = \$&ipd"
echo "mp_ihold_ua = \$&ihold"
echo "mp_ifll_ua = \$&ifll"
echo "mp_iss_ua = \$&iss"
echo "mp_idd_a = \$&idd_a"
echo "mp_iddh_a = \$&iddh_a"
echo "mp_idd_b = \$&idd_b"
echo "mp_iddh_b = \$&iddh_b"
echo "mp_vt_pp = \$&vt_max \$&vt_min"
echo "mp_vctl = \$&vctl_avg"
echo "mode_power_done = 1"
rusage all
quit 0
.endc
.end
EOC
}

printf '# %s (vdd %s V, vddh %s V); each mode averaged over 8 ns from the reference edge its header gives\n' "$corner" "$corner_vdd" "$corner_vddh"
printf '%-9s %9s %9s %8s %8s %8s %8s %9s %9s %9s %9s %8s %9s\n' mode idd_ua iddh_ma pd_ua hold_ua fll_ua ss_ua p_mw p_1st_mw p_2nd_mw tank_vpp vctl_v cpu_s
for mode in $modes; do
  deck "$mode" > "$run/$mode.sp"
  grep -q "^\.tran " "$run/$mode.sp" && ! grep -q '^\.tran 1\.25p' "$run/$mode.sp" || [ "$mode" = locked ] ||
    { echo "error: the .tran line of benches/loop.sp was not replaced for $mode" >&2; exit 1; }
  [ "$mode" != cal_fail ] || grep -q '^\.option method=trap rshunt=1e12 itl1=500$' "$run/$mode.sp" ||
    { echo "error: no .option line in benches/loop.sp to take klu out of" >&2; exit 1; }
  [ "$mode" != search ] || grep -q '^vfllen fll_en 0 PWL' "$run/$mode.sp" ||
    { echo "error: no fll_en source in benches/loop.sp to set" >&2; exit 1; }
  ngs_run --mark '^mode_power_done = 1' "$run" "$mode"
  awk -v vdd="$corner_vdd" -v vddh="$corner_vddh" -v mode="$mode" -v cpu="$(ngs_cpu "$run" "$mode")" '
    /^mp_/ { v[$1] = $3; if ($1 == "mp_vt_pp") w = $4 }
    END {
      n = split("mp_idd_ua mp_iddh_ma mp_ipd_ua mp_ihold_ua mp_ifll_ua mp_iss_ua mp_idd_a mp_iddh_a mp_idd_b mp_iddh_b mp_vt_pp mp_vctl", k, " ")
      for (i = 1; i <= n; i++) if (!(k[i] in v) || v[k[i]] == "") { print "error: no " k[i] " in the log of " mode > "/dev/stderr"; exit 1 }
      # source currents flow into the source: the draw is minus them
      idd = -v["mp_idd_ua"] * 1e6; iddh = -v["mp_iddh_ma"] * 1e3
      c = -(v["mp_ipd_ua"] + v["mp_ihold_ua"] + v["mp_ifll_ua"] + v["mp_iss_ua"]) * 1e6
      p = vdd * (idd + c) * 1e-3 + vddh * iddh
      pa = -(vdd * v["mp_idd_a"] + vddh * v["mp_iddh_a"]) * 1e3 + vdd * c * 1e-3
      pb = -(vdd * v["mp_idd_b"] + vddh * v["mp_iddh_b"]) * 1e3 + vdd * c * 1e-3
      printf "%-9s %9.1f %9.3f %8.2f %8.2f %8.2f %8.2f %9.3f %9.3f %9.3f %9.3f %8.3f %9s\n", mode, idd, iddh,
        -v["mp_ipd_ua"] * 1e6, -v["mp_ihold_ua"] * 1e6, -v["mp_ifll_ua"] * 1e6, -v["mp_iss_ua"] * 1e6,
        p, pa, pb, v["mp_vt_pp"] - w, v["mp_vctl"], cpu
    }' "$run/$mode.log"
done
