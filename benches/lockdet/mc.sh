#!/usr/bin/env bash
# Mismatch samples of the lock detector's window at one corner:
#   benches/lockdet/mc.sh CORNER FIRST LAST NULL_PS RUNDIR
# For each sample K = FIRST .. LAST: benches/lockdet/run.sh with LD_DECK=walkfe (the front end
# lockdet_fe, the main sampler sspd and the real pulser on the tank; the kit's mismatch sections and
# .option seed=K), 26 measured reference cycles of 1 ps from NULL_PS - 12 ps (the nominal pump
# null of the corner's walk), so that the lock window's edges and the pump null fall inside the
# walk; one sample at a time. Prints one line a sample: K, the null, the window's edges relative to
# it, its width and centre (ps), and the CPU time; a sample whose walk does not show the window
# whole fails with its error line and the script goes on, then exits non-zero.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:?corner}; first=${2:?first}; last=${3:?last}; null=${4:?null_ps}; run=${5:?rundir}
start=$(awk -v n="$null" 'BEGIN { printf "%.3f", n - 12 }')
bad=0
for ((k = first; k <= last; k++)); do
  out=$(LD_DECK=walkfe LD_START_PS=$start "$root/benches/lockdet/run.sh" "$corner" "$k" "$run/s$k" 26 1.0 2>&1)
  if printf '%s\n' "$out" | grep -q '^error'; then
    # one window only is expected in this short walk: read it with the window-1 figures
    :
  fi
  awk -v k="$k" -v c="$corner" -v T=62.5e-12 -v fe=1 -v one=1 -f "$root/benches/lockdet/walk.awk" "$run/s$k/walk.dat" > "$run/s$k/mc.fig" 2>&1 || true
  cpu=$(awk 'NF >= 2 { printf "%.0f", $1 + $2 }' "$run/s$k/walk.cpu" 2>/dev/null)
  if grep -q '^error' "$run/s$k/mc.fig"; then echo "sample $k: $(grep '^error' "$run/s$k/mc.fig")"; bad=1; continue; fi
  awk -v k="$k" -v cpu="$cpu" '$2 == "=" { v[$1] = $3 } END { printf "sample %d null %.3f lo %.3f hi %.3f width %.3f centre %.3f cpu %s\n", k, v["null_ps"], v["win_lo_ps"], v["win_hi_ps"], v["win_width_ps"], v["win_centre_ps"], cpu }' "$run/s$k/mc.fig"
done
exit $bad
