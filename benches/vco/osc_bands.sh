#!/usr/bin/env bash
# Hand-run an oscillator deck restricted to some band codes, as the model bench's osc step does:
#   benches/vco/osc_bands.sh DECK CORNER RUNDIR "CODES"      (e.g. "8" or "4 12")
# RUNDIR/run.sp = DECK's first line, the corner's header and every leaf block (as
# benches/vco/osc_dev.sh writes them; sspd extracted), then the rest of DECK with its line
# 'foreach cd 0 1 ... 15' replaced by 'foreach cd CODES' (the sed of benches/model-params.sh).
# RUNDIR/time holds "user sys wall" seconds of ngspice.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$(readlink -f "$1"); corner=$2; run=$3; codes=$4
mkdir -p "$run"; run=$(readlink -f "$run")
# the header and cells: osc_dev.sh's, with an empty control block
: > "$run/empty.ctl"
echo ".end" > "$run/empty.ctl"
bash "$root/benches/vco/osc_dev.sh" "$run/empty.ctl" "$corner" "$run/hdr" /dev/null >/dev/null 2>&1 || true
sed -n '2,/^\.end\s*$/p' "$run/hdr/run.sp" | grep -v '^\.end\s*$' > "$run/lib.spice"
{
  head -1 "$deck"
  echo ".include $run/lib.spice"
  tail -n +2 "$deck" | sed -E "s/^foreach cd 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15\s*$/foreach cd $codes/"
} > "$run/run.sp"
grep -qE "^foreach cd $codes\$" "$run/run.sp" || { echo "error: the band restriction did not take" >&2; exit 1; }
cp "$run/hdr/.spiceinit" "$run/.spiceinit"
cd "$run" && SPICE_USERINIT_DIR="$run" PDK=ihp-sg13g2 /usr/bin/time -f "%U %S %e" -o time \
  ngspice -b run.sp > run.log 2> run.err
