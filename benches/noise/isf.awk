# isf.awk: the oscillator's impulse sensitivity from the kicked transient (benches/model-noise.sh).
# Input: wrdata of the deck osc_isf.sp (columns: t vd t v(tp) t v(tn) t v(bq1) t v(bq2)).
# Variables (-v): nk kicks, tk0 first kick's centre, dtk kick spacing (s), qk kick charge (C),
#   nb before-window crossings, a0 a1 after-window crossings (counted from the first crossing
#   after the kick), np bias points, out_isf, out_bias (files).
# Rising zero crossings of vd = v(tp) - v(tn) by linear interpolation between time points.
# For kick k (centre t_k): j = first crossing after t_k; before: crossings j-nb .. j-1, after:
#   j+a0 .. j+a1. Fit t_i = a + b i + c [i after] with one slope b (least squares, the slope
#   pooled within the two windows): the phase jump is dphi = -2 pi c / b (a later crossing is a
#   phase lag), the phase of the kick theta = 2 pi (t_k - t_{j-1}) / b, and h = dphi / q_k.
# Bias points: the cycle from the crossing 2 before the first kick's window; np points at
#   theta = pi m / np over its first half (the second half is the first with tp and tn, and the
#   two bases, swapped: the core is symmetric), each the interpolated v(tp), v(tn), v(bq1), v(bq2).
# The kicks' phases must cover the cycle: no gap wider than 3/nk of it, or the run fails.
# Also prints f0 (from the fitted slopes' mean) and the differential peak amplitude of that cycle.
NR > 0 && NF >= 10 {
  n++; t[n] = $1; vd[n] = $2; vp[n] = $4; vn[n] = $6; b1[n] = $8; b2[n] = $10
  if (n > 1 && vd[n-1] <= 0 && vd[n] > 0) {
    nc++; c[nc] = t[n-1] + (0 - vd[n-1]) * (t[n] - t[n-1]) / (vd[n] - vd[n-1]); ci[nc] = n - 1
  }
}
function interp(arr, tt,   lo, hi, mid) {
  lo = 1; hi = n
  while (hi - lo > 1) { mid = int((lo + hi) / 2); if (t[mid] <= tt) lo = mid; else hi = mid }
  return arr[lo] + (arr[hi] - arr[lo]) * (tt - t[lo]) / (t[hi] - t[lo])
}
END {
  pi = atan2(0, -1)
  if (n < 100 || nc < 20) { print "error: too few points or crossings in the transient" > "/dev/stderr"; exit 1 }
  sumb = 0; nbsum = 0
  for (k = 0; k < nk; k++) {
    tk = tk0 + k * dtk
    j = 0
    for (i = 1; i <= nc; i++) if (c[i] > tk) { j = i; break }
    if (j == 0 || j - nb < 1 || j + a1 > nc) { print "error: kick " k " has no full window of crossings" > "/dev/stderr"; exit 1 }
    # group means
    sb = 0; si = 0; for (i = j - nb; i <= j - 1; i++) { sb += c[i]; si += i }; mtb = sb / nb; mib = si / nb
    na = a1 - a0 + 1
    sa = 0; si = 0; for (i = j + a0; i <= j + a1; i++) { sa += c[i]; si += i }; mta = sa / na; mia = si / na
    num = 0; den = 0
    for (i = j - nb; i <= j - 1; i++) { num += (i - mib) * (c[i] - mtb); den += (i - mib) ^ 2 }
    for (i = j + a0; i <= j + a1; i++) { num += (i - mia) * (c[i] - mta); den += (i - mia) ^ 2 }
    b = num / den
    cc = (mta - b * mia) - (mtb - b * mib)
    dphi = -2 * pi * cc / b
    th = 2 * pi * (tk - c[j-1]) / b
    if (th < 0 || th >= 2 * pi) { print "error: kick " k " phase outside one cycle" > "/dev/stderr"; exit 1 }
    printf "%.6f %.6e %.6e\n", th, dphi / qk, dphi > out_isf
    sumb += b; nbsum++; ths[k] = th
  }
  # coverage: no gap between the kicks' phases (sorted, around the cycle) wider than 3 / nk cycles
  for (i = 1; i < nk; i++) { x = ths[i]; m = i - 1; while (m >= 0 && ths[m] > x) { ths[m + 1] = ths[m]; m-- }; ths[m + 1] = x }
  gap = ths[0] + 2 * pi - ths[nk - 1]
  for (i = 1; i < nk; i++) if (ths[i] - ths[i - 1] > gap) gap = ths[i] - ths[i - 1]
  if (gap > 3 * 2 * pi / nk) { printf "error: the kicks leave a gap of %.3f rad in the cycle\n", gap > "/dev/stderr"; exit 1 }
  T = sumb / nbsum
  # bias points over one cycle before the first kick
  j = 0
  for (i = 1; i <= nc; i++) if (c[i] > tk0) { j = i; break }
  j0 = j - nb - 2
  if (j0 < 2) { print "error: no cycle before the first kick" > "/dev/stderr"; exit 1 }
  tc = c[j0]; Tc = c[j0+1] - c[j0]
  vmax = -1e9; vmin = 1e9
  for (i = ci[j0]; i <= ci[j0+1] + 1; i++) { if (vd[i] > vmax) vmax = vd[i]; if (vd[i] < vmin) vmin = vd[i] }
  for (m = 0; m < np; m++) {
    tt = tc + Tc * 0.5 * m / np
    printf "%.6f %.6f %.6f %.6f %.6f\n", pi * m / np, interp(vp, tt), interp(vn, tt), interp(b1, tt), interp(b2, tt) > out_bias
  }
  printf "f0 %.6e\namp %.6f\ncrossings %d\n", 1 / T, (vmax - vmin) / 2, nc
}
