#!/usr/bin/env bash
# phase_diff: the difference of two benches/datasheet/supply_phase.sh runs' lock timing, edge by
# edge, to take out what the two runs share (a development tool for the datasheet).
#   benches/datasheet/phase_diff.sh RUN_A RUN_B FIRST LAST SCALE
# Two runs of the same deck that differ in one supply step (the same start from the preset, the
# same step times, so the same time grid) have the same start-up tail and the same response to
# the steps they share; d_A(k) - d_B(k), with d the time from reference edge k to the oscillator's
# next rising crossing (sspll-measure loop --edges, column 3), is then the response to the step in
# which they differ alone. Prints that difference at each edge from FIRST to LAST times SCALE
# (e.g. 0.2 to give a 50 mV step per 10 mV, 1 for 10 mV), and the mean of the last 8 edges of
# that range with the largest |difference - mean| among them and the drift of the mean between
# their first and last 4.
set -euo pipefail
[ $# -eq 5 ] || { echo "usage: phase_diff.sh RUN_A RUN_B FIRST LAST SCALE" >&2; exit 2; }
for r in "$1" "$2"; do [ -s "$r/edges.txt" ] || { echo "error: no $r/edges.txt" >&2; exit 1; }; done
paste <(grep -v '^#' "$1/edges.txt") <(grep -v '^#' "$2/edges.txt") |
awk -v k0="$3" -v k1="$4" -v sc="$5" '
  NF >= 4 && $1 > k1 { next }
  NF != 8 || $1 != $5 { print "error: the two runs edge files do not line up" > "/dev/stderr"; bad = 1; exit 1 }
  { t = $2 - $6; if (t < 0) t = -t; if (t > 1e-12) { print "error: edge " $1 " at different times" > "/dev/stderr"; bad = 1; exit 1 } }
  $1 >= k0 && $1 <= k1 { x = ($3 - $7) * 1e12 * sc; printf "edge %d  diff %.4f ps\n", $1, x; v[++n] = x }
  END {
    if (bad) exit 1
    if (n < 8) { print "error: fewer than 8 edges from " k0 " to " k1 > "/dev/stderr"; exit 1 }
    for (i = n - 7; i <= n; i++) s += v[i]; m = s / 8
    for (i = n - 7; i <= n; i++) { d = v[i] - m; if (d < 0) d = -d; if (d > w) w = d }
    for (i = n - 7; i <= n - 4; i++) { a += v[i]; b += v[i + 4] }
    printf "diff_mean_last8_ps = %.4f\nwander_ps = %.4f\ndrift_ps = %.4f\n", m, w, (b - a) / 4
  }'
