#!/usr/bin/env bash
# The lock detector's tank load and kick-back at one corner (nominal devices):
#   benches/lockdet/load.sh CORNER RUNDIR
# Deck: benches/lockdet/load.sp after the corner's models and every circuit; prints its figures
# (load_inp_ff, load_inn_ff, loss_*_us, kick_mv, kick_diff_mv, supply_drive_ua, supply_en0_ua,
# en0_hi_min_v, en0_lo_min_v) and cpu_s.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:?corner}; run=${2:?rundir}
source "$root/benches/lib/ngspice.sh"
source "$root/benches/corners.sh"
corner_set "$corner" || exit 2
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
mkdir -p "$run"; run=$(cd "$run" && pwd)
{
  echo "* lock detector load and kick-back at $corner"
  echo ".lib $m/cornerMOSlv.lib mos_${corner_mos}"
  echo ".lib $m/cornerMOShv.lib mos_${corner_mos}"
  echo ".lib $m/cornerRES.lib res_${corner_rc}"
  echo ".lib $m/cornerCAP.lib cap_${corner_rc}"
  echo ".lib $m/cornerHBT.lib hbt_${corner_rc}"
  echo ".lib $m/cornerDIO.lib dio_$corner_dio"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  echo ".temp $corner_temp"
  echo ".param vdd=$corner_vdd vddh=$corner_vddh"
  for f in "$root"/circuits/*.spice; do echo ".include $f"; done
  cat "$root/benches/lockdet/load.sp"
} > "$run/load.sp"
ngs_spiceinit "$run"
ngs_run --mark '^load_done' "$run" load || exit 1
grep -E '^[a-z0-9_]+ = ' "$run/load.log"
echo "cpu_s = $(ngs_cpu "$run" load)"
