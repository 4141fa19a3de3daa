#!/usr/bin/env bash
# The helper chain's wake on transistors: the time from fll_en rising to fb's first edges.
#   benches/hdiv4/hdiv4_wake.sh CORNER RUNDIR [TEMP_C] [PHASE_PS] [STEP_PS] [SPAN_NS] [IMB_UA]
# CORNER: typ, slow or fast (benches/corners.sh: the kit's sections and supplies); TEMP_C: the
# temperature (default the corner's; the specification's range is 0 to 100 C); PHASE_PS: fll_en's
# source edge at 2000 + PHASE_PS ps (the start phase against the 16 GHz drive and div2's 8 GHz
# phase, 125 ps a period); STEP_PS: trap's largest step (default 2, 31 steps a 16 GHz cycle: a
# timing figure to a few ps, not a frequency figure); SPAN_NS: the run after fll_en (default 30);
# IMB_UA: the latches' static imbalance in uA (default 2; benches/hdiv4/hdiv4_wake.sp says why).
# The deck (benches/hdiv4/hdiv4_wake.sp says what it holds) goes to RUNDIR with a .spiceinit of one
# thread (benches/lib/ngspice.sh); benches/hdiv4/hdiv4_wake.awk reads its waveforms. Printed (crossings at vdd / 2 for the CMOS
# nets, interpolated between the simulator's points):
#   wake_en_ns          fll_en's rise at vdd / 2 (after the kit buffer)
#   wake_fbhf_first_ns  fbhf's first rising edge after it, from fll_en (cml2cmos's output)
#   wake_fbhf_regular_ns  the first rising edge of fbhf from which every period to the end of the
#                       run is 8 source periods (0.5 ns) within 1/4 of a source period, from fll_en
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
temp=${3:-$corner_temp}; phase=${4:-0}; step=${5:-2}; span=${6:-30}; imb=${7:-2}
source "$root/benches/lib/ngspice.sh"
mkdir -p "$run"; run=$(readlink -f "$run")
ngs_spiceinit "$run"
ten=$(awk -v p="$phase" 'BEGIN { printf "%.3fp", 2000 + p }')
tstop=$(awk -v p="$phase" -v s="$span" 'BEGIN { printf "%.0fp", 2000 + p + s * 1000 }')
{
  echo "* hdiv4_wake at $corner, $temp C, fll_en at $ten, imbalance ${imb} uA"
  corner_libs
  echo ".temp $temp"
  echo ".param vdd=$corner_vdd vddh=$corner_vddh"
  for b in bias div2 cmlbuf hdiv4 cml2cmos tspc2 tspc4; do echo ".include $root/circuits/$b.spice"; done
  sed -e "s/@TEN@/$ten/g" -e "s/@IMB@/${imb}u/g" -e "s/@STEP@/${step}p/g" -e "s/@TSTOP@/$tstop/g" "$root/benches/hdiv4/hdiv4_wake.sp"
  echo ".end"
} > "$run/wake.sp"
ngs_run --mark '^wake_done = 1' "$run" wake
awk -v cpu="$(ngs_cpu "$run" wake)" -f "$root/benches/hdiv4/hdiv4_wake.awk" "$run/wake.txt" | tee "$run/wake-figures.txt"
