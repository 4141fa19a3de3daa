#!/usr/bin/env bash
# Hand-run development runs of the oscillator bench's netlist with a control block of one's own:
#   benches/vco/osc_dev.sh CTRL CORNER RUNDIR [NETDECK]
# RUNDIR/run.sp = a title line, the corner's header (the kit's models, .temp, vdd, vddh; as
# scripts/params-by-hand writes it), every leaf block of circuits/ (sspd: its extracted netlist,
# build/extracted/sspd.spice, or SSPD_CELL), benches/views.spice, the netlist of NETDECK (default
# benches/osc.sp: every line before its .control, its .ic lines and its two relative includes left
# out) and then CTRL (its own .ic lines, .option and .control block). ngspice runs with one
# thread; RUNDIR/time holds "user sys wall" seconds of it.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
ctrl=$(readlink -f "$1"); corner=$2; run=$3; net=$(readlink -f "${4:-$root/benches/osc.sp}")
mkdir -p "$run"; run=$(readlink -f "$run")
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $corner in
  typ)  mos=tt; rc=typ; vdd=1.2;  vddh=2.5;   temp=27 ;;
  slow) mos=ss; rc=wcs; vdd=1.14; vddh=2.375; temp=100 ;;
  fast) mos=ff; rc=bcs; vdd=1.26; vddh=2.625; temp=0 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
dio=$([ $mos = tt ] && echo tt || echo $mos)
sspd_cell=${SSPD_CELL:-$root/build/extracted/sspd.spice}
[ -f "$sspd_cell" ] || { echo "error: no $sspd_cell" >&2; exit 1; }
{
  echo "* osc_dev: $(basename "$ctrl") on $(basename "$net") at $corner"
  echo ".lib $m/cornerMOSlv.lib mos_$mos"
  echo ".lib $m/cornerMOShv.lib mos_$mos"
  echo ".lib $m/cornerRES.lib res_$rc"
  echo ".lib $m/cornerCAP.lib cap_$rc"
  echo ".lib $m/cornerHBT.lib hbt_$rc"
  echo ".lib $m/cornerDIO.lib dio_$dio"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  echo ".temp $temp"
  echo ".param vdd=$vdd vddh=$vddh"
  for f in "$root"/circuits/*.spice; do
    case $(basename "$f" .spice) in
      tspc4|refdiv4|sspll) ;;
      sspd) cat "$sspd_cell" ;;
      *) cat "$f" ;;
    esac
  done
  # osc.sp's two relative includes (lockdet, already above, and the views) are left out and the
  # views file written here, as benches/lib/oscdecks.sh does for the bench osc
  cat "$root/benches/views.spice"
  tail -n +2 "$net" | awk '/^\.control/ { exit } /^\.ic / { next }
    /^\.include \.\.\/(circuits\/lockdet|benches\/views)\.spice[ \t]*$/ { next } { print }'
  cat "$ctrl"
  grep -q '^\.end\s*$' "$ctrl" || echo ".end"
} > "$run/run.sp"
source "$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)/benches/lib/ngspice.sh"
ngs_spiceinit "$run" || exit 1
cd "$run" && SPICE_USERINIT_DIR="$run" PDK=ihp-sg13g2 /usr/bin/time -f "%U %S %e" -o time \
  ngspice -b run.sp > run.log 2> run.err
