#!/usr/bin/env bash
# The helper chain's wake on transistors: the time from fll_en rising to fb's first edges.
#   benches/hdiv4/hdiv4_wake.sh CORNER RUNDIR [TEMP_C] [PHASE_PS] [STEP_PS] [SPAN_NS]
# CORNER: typ, slow or fast (benches/corners.sh: the kit's sections and supplies); TEMP_C: the
# temperature (default the corner's; the specification's range is 0 to 100 C); PHASE_PS: fll_en's
# source edge at 2000 + PHASE_PS ps (the start phase against the 16 GHz drive and div2's 8 GHz
# phase, 125 ps a period); STEP_PS: trap's largest step (default 2, 31 steps a 16 GHz cycle: a
# timing figure to a few ps, not a frequency figure); SPAN_NS: the run after fll_en (default 30).
# The deck (benches/hdiv4/hdiv4_wake.sp says what it holds) goes to RUNDIR with a .spiceinit of one
# thread (benches/lib/ngspice.sh). Printed, from the waveforms (crossings at vdd / 2 for the CMOS
# nets, interpolated between the simulator's points):
#   wake_en_ns          fll_en's rise at vdd / 2 (after the kit buffer)
#   wake_fbhf_first_ns  fbhf's first rising edge after it, from fll_en (cml2cmos's output)
#   wake_fb_fall_ns     fb's first falling edge after fll_en (tspc4's out rests high), from fll_en
#   wake_fb_first_ns    fb's first rising edge after fll_en, from fll_en (the first edge that the
#                       pfd's fb divider counts)
#   wake_fb_regular_ns  the first rising edge of fb from which every period to the end of the run
#                       is 32 source periods (2 ns) within 1/4 of a source period, from fll_en
#   wake_fb_early       the number of fb rising edges before that one
#   wake_fb_first_phase_ps  (first rise - regular rise) modulo 2 ns, wrapped to -1 .. +1 ns: 0 when
#                       the first edges already sit on the steady edges' grid
#   wake_cpu_s          ngspice's CPU time (user + sys)
# Exits non-zero when ngspice fails, when fb has no edge after fll_en, or when fewer than 4
# regular periods close the run.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:?usage: hdiv4_wake.sh CORNER RUNDIR [TEMP_C] [PHASE_PS] [STEP_PS] [SPAN_NS]}
run=${2:?usage: hdiv4_wake.sh CORNER RUNDIR [TEMP_C] [PHASE_PS] [STEP_PS] [SPAN_NS]}
. "$root/benches/corners.sh"
corner_set "$corner" || exit 2
temp=${3:-$corner_temp}; phase=${4:-0}; step=${5:-2}; span=${6:-30}
source "$root/benches/lib/ngspice.sh"
mkdir -p "$run"; run=$(readlink -f "$run")
ngs_spiceinit "$run"
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
ten=$(awk -v p="$phase" 'BEGIN { printf "%.3fp", 2000 + p }')
tstop=$(awk -v p="$phase" -v s="$span" 'BEGIN { printf "%.0fp", 2000 + p + s * 1000 }')
{
  echo "* hdiv4_wake at $corner, $temp C, fll_en at $ten"
  echo ".lib $m/cornerMOSlv.lib mos_$corner_mos"
  echo ".lib $m/cornerMOShv.lib mos_$corner_mos"
  echo ".lib $m/cornerRES.lib res_$corner_rc"
  echo ".lib $m/cornerCAP.lib cap_$corner_rc"
  echo ".lib $m/cornerHBT.lib hbt_$corner_rc"
  echo ".lib $m/cornerDIO.lib dio_$corner_dio"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  echo ".temp $temp"
  echo ".param vdd=$corner_vdd vddh=$corner_vddh"
  for b in bias div2 cmlbuf hdiv4 cml2cmos tspc2 tspc4; do echo ".include $root/circuits/$b.spice"; done
  sed -e "s/@TEN@/$ten/g" -e "s/@STEP@/${step}p/g" -e "s/@TSTOP@/$tstop/g" "$root/benches/hdiv4/hdiv4_wake.sp"
  echo ".end"
} > "$run/wake.sp"
ngs_run --mark '^wake_done = 1' "$run" wake
awk -v cpu="$(ngs_cpu "$run" wake)" '
  function die(m) { print "error: hdiv4_wake: " m > "/dev/stderr"; bad = 1; exit 1 }
  function wrap(x) { while (x > 1e-9) x -= 2e-9; while (x <= -1e-9) x += 2e-9; return x }
  NR == 1 { for (i = 1; i <= NF; i++) c[$i] = i; if (!c["v(fb)"] || !c["v(fll_en)"]) die("columns missing"); next }
  {
    t = $1; vh = $(c["v(vdd)"]) / 2
    e = $(c["v(fll_en)"]); f = $(c["v(fb)"]); h = $(c["v(fbhf)"])
    if (n) {
      if (!ten && pe < vh && e >= vh) ten = pt + (t - pt) * (vh - pe) / (e - pe)
      if (ten) {
        if (pf < vh && f >= vh) R[++nr] = pt + (t - pt) * (vh - pf) / (f - pf)
        if (!tff && pf >= vh && f < vh) tff = pt + (t - pt) * (pf - vh) / (pf - f)
        if (!thf && ph < vh && h >= vh) thf = pt + (t - pt) * (vh - ph) / (h - ph)
      }
    }
    n++; pt = t; pe = e; pf = f; ph = h
  }
  END {
    if (bad) exit 1
    if (!ten) die("fll_en does not rise")
    if (nr < 6) die("fb has only " nr " rising edges after fll_en")
    tol = 0.25 / 16e9
    k = nr
    while (k > 1 && (R[k] - R[k-1]) > 2e-9 - tol && (R[k] - R[k-1]) < 2e-9 + tol) k--
    if (nr - k < 4) die("fewer than 4 regular fb periods close the run (" nr - k ")")
    printf "wake_en_ns = %.4f\n", ten * 1e9
    printf "wake_fbhf_first_ns = %.4f\n", thf ? (thf - ten) * 1e9 : -1
    printf "wake_fb_fall_ns = %.4f\n", tff ? (tff - ten) * 1e9 : -1
    printf "wake_fb_first_ns = %.4f\n", (R[1] - ten) * 1e9
    printf "wake_fb_regular_ns = %.4f\n", (R[k] - ten) * 1e9
    printf "wake_fb_early = %d\n", k - 1
    printf "wake_fb_first_phase_ps = %.1f\n", wrap(R[1] - R[k]) * 1e12
    printf "wake_fb_rises = %d\n", nr
    printf "wake_cpu_s = %s\n", cpu
  }' "$run/wake.txt" | tee "$run/wake-figures.txt"
