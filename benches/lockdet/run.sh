#!/usr/bin/env bash
# The lock detector's walk bench at one corner and one mismatch sample:
#   benches/lockdet/run.sh CORNER SAMPLE RUNDIR [NCYC] [WALK_PS]
# CORNER: typ, slow or fast (benches/corners.sh); SAMPLE: 0 for the nominal devices, K = 1 .. 20
# for the kit's mismatch sections (mos_*_mismatch, res_*_mismatch, cap_*_mismatch) with
# `.option seed=K`; RUNDIR: the run folder (deck, logs, data); NCYC: reference cycles walked
# (default 128); WALK_PS: the walk a reference edge (default 0.5 ps; the tank then runs at
# 16 GHz - WALK_PS / 62.5 ps / 2 ns, 4 MHz below 16 GHz for 0.5 ps).
# The deck: benches/lockdet/walk.sp after the corner's models, every circuit and the parameters.
# The walk starts 20 ps before the corner's lock timing estimate (benches/corners.sh), or at
# LD_START_PS, after 4 lead-in cycles, so the lock window is crossed after the sampler has settled, and covers
# NCYC x WALK_PS of timing (64 ps by default: both windows). The reader benches/lockdet/walk.awk
# prints the figures; the CPU time of the ngspice run is printed last (cpu_s). LD_ONE=1: a walk
# across the lock window alone (the front-end walks of a few tens of cycles), read with the
# reader's option one = 1 (window 2's figures then repeat window 1's).
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:?corner}; sample=${2:?sample}; run=${3:?rundir}; ncyc=${4:-128}; walk=${5:-0.5}
source "$root/benches/lib/ngspice.sh"
source "$root/benches/corners.sh"
corner_set "$corner" || exit 2
[[ $sample =~ ^[0-9]+$ ]] || { echo "error: sample '$sample' is not a whole number" >&2; exit 2; }
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
mm=''; [ "$sample" -gt 0 ] && mm=_mismatch
mkdir -p "$run"; run=$(cd "$run" && pwd)
lead=4
tstop_ps=$(( 500 + (lead + ncyc + 1) * 2000 + 200 ))
start=${LD_START_PS:-$(awk -v g="$corner_lock_ps" 'BEGIN { print g - 20 }')}
par=$(awk -v w="$walk" -v g="$start" -v lead="$lead" 'BEGIN {
  f = 16e9; T = 62.5; dfw = -(w / T) / 2e-9
  # the walk begins at the first measured edge (lead): timing g - 20 ps there
  tc = 525e-12 + lead * 2e-9 + g * 1e-12
  c = (f + dfw) * tc; c -= int(c); printf "%.6e %.6f", dfw, -360 * c }')
read -r dfw ph0 <<< "$par"
{
  echo "* lock detector walk at $corner, sample $sample, $ncyc cycles of $walk ps"
  echo ".lib $m/cornerMOSlv.lib mos_${corner_mos}$mm"
  echo ".lib $m/cornerMOShv.lib mos_${corner_mos}"
  echo ".lib $m/cornerRES.lib res_${corner_rc}$mm"
  echo ".lib $m/cornerCAP.lib cap_${corner_rc}$mm"
  echo ".lib $m/cornerHBT.lib hbt_${corner_rc}"
  echo ".lib $m/cornerDIO.lib dio_$corner_dio"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  echo ".temp $corner_temp"
  [ "$sample" -gt 0 ] && echo ".option seed=$sample"
  echo ".param vdd=$corner_vdd vddh=$corner_vddh"
  echo ".param ftank=16e9 dfw=$dfw iamp=${LD_IAMP:-2.73m} ph0=$ph0 vcv=$corner_vctl ctune=${LD_CTUNE:-452f} tstop=${tstop_ps}p"
  for f in "$root"/circuits/*.spice; do echo ".include $f"; done
  [ -n "${LD_EXTRA:-}" ] && echo "$LD_EXTRA"
  cat "$root/benches/lockdet/${LD_DECK:-walk}.sp"
} > "$run/walk.sp"
ngs_spiceinit "$run"
ngs_run --mark '^walk_done' "$run" walk || exit 1
cpu=$(ngs_cpu "$run" walk)
fe=0; [ "${LD_DECK:-walk}" = walkfe ] && fe=1
awk -v T=62.5e-12 -v walk="$walk" -v fe="$fe" -v one="${LD_ONE:-0}" -f "$root/benches/lockdet/walk.awk" "$run/walk.dat" > "$run/walk.fig" ||
  { echo "error: the reader failed on $run/walk.dat" >&2; cat "$run/walk.fig" >&2; exit 1; }
cat "$run/walk.fig"
echo "cpu_s = $cpu"
