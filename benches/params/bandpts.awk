# The oscillator points of benches/model-params.sh's osc step, merged into the model's band tables.
# Input: lines "T oscpt code=<n> vctl=<V> f=<Hz> amp=<V>", T = e (the oscillator bench's deck,
# benches/osc.sp, 0.8 ns points) or f (benches/params/bands.sp, 3 ns points); a later f point
# replaces an earlier point of the same code at the same vctl, and an e point that lies within
# 0.1 V of an f point of its code is left out (the phase-1 mid-rail point, 0.6 V, beside a lock
# band's 3 ns points: 0.8 ns points read the frequency within about 5 MHz of the 3 ns deck, which
# over a segment of 0.06 V would move that segment's slope, the lock band's Kvco, by some 13 %;
# each lock band's table is then as without the mid-rail point).
#   awk -v want="CODES" -v mode=table -f bandpts.awk FILE   the tables vco_band_N of the codes in
#       want, in that order, rows sorted by vctl, each row "  vctl f  # 3 ns" or "# 0.8 ns"; fails
#       (exit 1) on a code not asked for, a frequency that is not a positive number, a code with
#       fewer than 2 points
#   awk -v want="CODES" -v mode=edge -f bandpts.awk FILE    for each code in want whose table
#       straddles 16 GHz on a segment with an end from the 0.8 ns deck: "code vctl" of that end
BEGIN { n = split(want, w, " "); for (k = 1; k <= n; k++) asked[w[k] + 0] = 1 }
{
  if ($2 != "oscpt") next
  t = $1
  for (i = 3; i <= NF; i++) { split($i, kv, "="); v[kv[1]] = kv[2] }
  c = v["code"] + 0; x = v["vctl"]; f = v["f"]
  if (!(c in asked)) { if (mode == "table") { print "error: oscpt of code " c " not asked for" > "/dev/stderr"; bad = 1; exit 1 } else next }
  if (f !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ || !(f + 0 > 0)) { print "error: code " c " at " x " V: frequency " f > "/dev/stderr"; bad = 1; exit 1 }
  key = c SUBSEP sprintf("%.6f", x + 0)
  if (!(key in fy)) { np[c]++; px[c, np[c]] = x; pk[c, np[c]] = key }
  else if (t == "e" && tg[key] == "f") next
  fy[key] = f + 0; tg[key] = t
}
END {
  if (bad) exit 1
  for (k = 1; k <= n; k++) {
    c = w[k] + 0; m = np[c] + 0
    if (m < 2) { if (mode == "table") { print "error: code " c " has " m " points" > "/dev/stderr"; exit 1 } else continue }
    m0 = m; m = 0
    for (i = 1; i <= m0; i++) {
      if (tg[pk[c, i]] == "e") { near = 0
        for (j = 1; j <= m0; j++) if (tg[pk[c, j]] == "f" && (px[c, j] - px[c, i] < 0.1 - 1e-9) && (px[c, i] - px[c, j] < 0.1 - 1e-9)) near = 1
        if (near) continue }
      m++; xs[m] = px[c, i]; ys[m] = fy[pk[c, i]]; ts[m] = tg[pk[c, i]]
    }
    if (m < 2) { if (mode == "table") { print "error: code " c " has " m " points" > "/dev/stderr"; exit 1 } else continue }
    for (i = 2; i <= m; i++) { x = xs[i]; y = ys[i]; tt = ts[i]; j = i - 1
      while (j >= 1 && xs[j] + 0 > x + 0) { xs[j+1] = xs[j]; ys[j+1] = ys[j]; ts[j+1] = ts[j]; j-- }
      xs[j+1] = x; ys[j+1] = y; ts[j+1] = tt }
    for (i = 2; i <= m; i++) if (!(xs[i] + 0 > xs[i-1] + 0)) { print "error: code " c ": vctl " xs[i] " repeated" > "/dev/stderr"; exit 1 }
    if (mode == "edge") {
      for (i = 1; i < m; i++) if ((ys[i] - 16e9) * (ys[i+1] - 16e9) <= 0 && ys[i] != ys[i+1]) {
        if (ts[i] == "e") print c, xs[i]; else if (ts[i+1] == "e") print c, xs[i+1]
        break
      }
      continue
    }
    ne = 0; for (i = 1; i <= m; i++) if (ts[i] == "e") ne++
    printf "# band %d: %d points (%d of 3 ns, %d of 0.8 ns), %.6g to %.6g Hz\n", c, m, m - ne, ne, ys[1], ys[m]
    printf "table vco_band_%d\n", c
    for (i = 1; i <= m; i++) printf "  %s %.6e  # %s\n", xs[i], ys[i], (ts[i] == "e" ? "0.8 ns" : "3 ns")
    print "end"
  }
}
