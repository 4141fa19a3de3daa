# Reader of the lock detector's walk (benches/lockdet/run.sh): walk.dat from wrdata, columns
# (time, value) for: 1 ref, 2 inp, 3 inn, 4 i(vam), 5 i(vld), 6 rh, 7 rl, 8 ld_hi, 9 ld_lo,
# 10 clk125, 11 trk, 12 pls, 13 replica hp, 14 replica hn, 15 sspd hp, 16 sspd hn, 17 ck, 18 vdd.
# Reference cycle j runs from the ref pin's rising mid-level crossing te[j] to te[j+1]:
#   dt[j]   te[j] to the next rising zero crossing of v(inp) - v(inn) (the sampler table's
#           convention, benches/sspd-char.sh), unwrapped along the walk
#   I[j]    the sampler's mean current into vctl over the cycle
#   hi[j], lo[j]  the lock detector's per-edge read (its capture flops rh, rl at te[j+1])
# Figures: the pump null (dt where I crosses zero rising, linear between the bracketing cycles),
# the two windows (runs of cycles read in-window; an edge is the midpoint between the last cycle
# out and the first in), relative to the null and wrapped to +-T/2; the latency check (ld_hi, ld_lo
# 0.6 ns after each rising clk125 edge after edge n against the OR of the reads of edges n - m - 3
# .. n - m, a side, for m = 0 .. 5: the block's rule holds for m = the latency; the latency itself from
# the timing: the capture flops' change after its edge against clk125's rise after its edge, which
# also gives the retiming flops' setup and hold margins); the supply current of the block.
# Fails (exit 1, an error line) on a missing column, no or several rising null crossings, not
# exactly two windows, or a latency that does not fit one edge count. Options (-v): lead (cycles
# before the first measured one, default 4), fe = 1 (front-end deck: no latency), w2pos = 1 (window
# 2's centre placed in (0, T) rather than within T/2 of the null), dump = 1 (a line a cycle), one = 1 (a
# walk across the lock window alone: window 2's figures then repeat window 1's). A walk of the timing
# earlier is read in the order of dt (the figures then compare with a walk later).
function v(k) { return $(2 * k) }
function xr(k, lev) { return (pv[k] < lev && v(k) >= lev) }
function xf(k, lev) { return (pv[k] >= lev && v(k) < lev) }
function at(k, lev) { return pt + (lev - pv[k]) / (v(k) - pv[k]) * (t - pt) }
function lin(k) { return pv[k] + (v(k) - pv[k]) * (ts - pt) / (t - pt) }
function wrap(x) { return x - T * int(x / T + (x >= 0 ? 0.5 : -0.5)) }
function fail(m) { print "error: " m; bad = 1; exit 1 }
NR == 1 && NF < 36 { fail("walk.dat has " NF " columns, 36 expected") }
{
  t = $1
  if (NR == 1) { vm = v(18) / 2; for (k = 1; k <= 18; k++) pv[k] = v(k); pt = t; pdd = v(2) - v(3); next }
  dd = v(2) - v(3)
  if (pv[1] < vm && v(1) >= vm) { te[ne++] = at(1, vm) }
  if (pdd < 0 && dd >= 0) { tz[nz++] = pt + (-pdd) / (dd - pdd) * (t - pt) }
  if (ne >= 1) { c = ne - 1; q[c] += 0.5 * (v(4) + pv[4]) * (t - pt); qs[c] += 0.5 * (v(5) + pv[5]) * (t - pt)
    if (dd > mx[c] || !(c in mx)) mx[c] = dd; if (dd < mn[c] || !(c in mn)) mn[c] = dd }
  # per-edge reads: rh, rl at te[j] + 2 ns (edge j's read, held from trk's rise to the next)
  for (k = 6; k <= 7; k++) if ((pv[k] - vm) * (v(k) - vm) < 0) { tch[nch++] = at(k, vm) }
  for (j = ne - 2; j <= ne - 1; j++) if (j >= 0 && !(j in rdone) && t >= te[j] + 2e-9) { ts = te[j] + 2e-9
    hi[j] = (lin(6) > vm); lo[j] = (lin(7) > vm); rdone[j] = 1 }
  # held differences: replica at ck's rise, sampler at pls's rise
  if (xr(17, vm) && ne >= 1) { ts = at(17, vm); hr[ne - 1] = lin(13) - lin(14) }
  if (xr(12, vm) && ne >= 1) { ts = at(12, vm); hm[ne - 1] = lin(15) - lin(16) }
  if (xr(10, vm)) { tc[nc] = at(10, vm); nc++ }
  for (a = 0; a < nc; a++) if (!(a in odone) && t >= tc[a] + 0.6e-9) { ts = tc[a] + 0.6e-9; oh[a] = (lin(8) > vm); ol[a] = (lin(9) > vm); odone[a] = 1 }
  for (k = 1; k <= 18; k++) pv[k] = v(k); pt = t; pdd = dd
}
END {
  if (bad) exit 1
  if (lead == "") lead = 4
  n = 0
  for (j = lead; j < ne - 1; j++) {
    for (a = 0; a < nz; a++) if (tz[a] > te[j]) break
    if (a == nz || !(j in rdone)) break
    d = tz[a] - te[j]; if (n > 0) { while (d < u[n - 1] - T / 2) d += T; while (d > u[n - 1] + T / 2) d -= T }
    u[n] = d; I[n] = q[j] / (te[j + 1] - te[j]); H[n] = hi[j]; L[n] = lo[j]; hrr[n] = hr[j]; hmm[n] = hm[j]
    am[n] = (mx[j] - mn[j]) / 2; jj[n] = j; n++ }
  # a walk of the timing earlier (WALK_PS < 0): the cycles in the order of dt, so that the null and
  # the windows are read as for a walk later (each read is still the one made in the walk's order)
  if (n > 1 && u[n - 1] < u[0]) { rev = 1; for (k = 0; k < n - 1 - k; k++) { b = n - 1 - k
    x = u[k]; u[k] = u[b]; u[b] = x; x = I[k]; I[k] = I[b]; I[b] = x; x = H[k]; H[k] = H[b]; H[b] = x
    x = L[k]; L[k] = L[b]; L[b] = x; x = hrr[k]; hrr[k] = hrr[b]; hrr[b] = x; x = hmm[k]; hmm[k] = hmm[b]; hmm[b] = x
    x = am[k]; am[k] = am[b]; am[b] = x; x = jj[k]; jj[k] = jj[b]; jj[b] = x } }
  if (dump) for (k = 0; k < n; k++) printf "cyc %d dt %.2f I %.2f hi %d lo %d hrep %.1f hmain %.1f\n", k, u[k] * 1e12, I[k] * 1e6, H[k], L[k], hrr[k] * 1e3, hmm[k] * 1e3
  if (n < 10) fail("only " n " measured cycles")
  # null: rising crossing of I against dt
  nn = 0
  for (k = 0; k < n - 1; k++) if (I[k] < 0 && I[k + 1] >= 0) { nn++; null = u[k] + (-I[k]) / (I[k + 1] - I[k]) * (u[k + 1] - u[k]); slope = (I[k + 1] - I[k]) / (u[k + 1] - u[k]) }
  if (nn != 1) fail(nn " rising crossings of the sampler's mean current (one expected)")
  # replica held difference: its zero crossing nearest the null (rising or falling)
  hz = ""; for (k = 0; k < n - 1; k++) if (hrr[k] * hrr[k + 1] < 0) { z = u[k] + (-hrr[k]) / (hrr[k + 1] - hrr[k]) * (u[k + 1] - u[k]); if (hz == "" || (z - null)^2 < (hz - null)^2) { hz = z; hs = (hrr[k + 1] - hrr[k]) / (u[k + 1] - u[k]) } }
  mz = ""; for (k = 0; k < n - 1; k++) if (hmm[k] * hmm[k + 1] < 0) { z = u[k] + (-hmm[k]) / (hmm[k + 1] - hmm[k]) * (u[k + 1] - u[k]); if (mz == "" || (z - null)^2 < (mz - null)^2) { mz = z; ms = (hmm[k + 1] - hmm[k]) / (u[k + 1] - u[k]) } }
  # windows: runs of in-window reads
  nw = 0
  for (k = 1; k < n - 1; k++) {
    inw = (!H[k] && !L[k])
    if (inw && (H[k - 1] || L[k - 1])) { ws[nw] = k }
    if (inw && (H[k + 1] || L[k + 1])) { if (!(nw in ws)) fail("a window starts before the walk"); we[nw] = k; nw++ } }
  if (nw != 2 - (one ? 1 : 0)) fail(nw " windows read (" (one ? "one" : "two") " expected)")
  if (one) { ws[1] = ws[0]; we[1] = we[0] }
  for (w = 0; w < 2; w++) { lo_e[w] = 0.5 * (u[ws[w]] + u[ws[w] - 1]); hi_e[w] = 0.5 * (u[we[w]] + u[we[w] + 1])
    cen = 0.5 * (lo_e[w] + hi_e[w]); sh = wrap(cen - null) - (cen - null); lo_e[w] += sh - null; hi_e[w] += sh - null
    fb[w] = (H[ws[w] - 1] ? "hi" : "lo"); fa[w] = (H[we[w] + 1] ? "hi" : "lo") }
  w1 = ((lo_e[0] + hi_e[0])^2 < (lo_e[1] + hi_e[1])^2) ? 0 : 1; w2 = 1 - w1
  if (w2pos && lo_e[w2] + hi_e[w2] < 0) { lo_e[w2] += T; hi_e[w2] += T }
  # both flags at once
  nboth = 0; for (k = 0; k < n; k++) if (H[k] && L[k]) nboth++
  # latency: clk125 rise a after edge e (the last te before it): outputs against the read of edge e - m
  for (m = 0; m <= 5; m++) { ok[m] = 0; cnt[m] = 0 }
  dmin = 1; dmax = 0
  for (a = 0; a < nc; a++) { if (!(a in odone)) continue
    for (e = ne - 1; e >= 0; e--) if (te[e] < tc[a]) break
    if (e < 0) continue
    d = tc[a] - te[e]; if (d < dmin) dmin = d; if (d > dmax) dmax = d
    for (m = 0; m <= 5; m++) if ((e - m) in rdone && e - m - 3 >= lead) { oh4 = hi[e - m] || hi[e - m - 1] || hi[e - m - 2] || hi[e - m - 3]
      ol4 = lo[e - m] || lo[e - m - 1] || lo[e - m - 2] || lo[e - m - 3]; cnt[m]++; if (oh[a] == oh4 && ol[a] == ol4) ok[m]++ } }
  # capture timing: each rh / rl change against the reference edge before it
  cmin = 1; cmax = 0; ncap = 0
  for (b = 0; b < nch; b++) { for (e = ne - 1; e >= 0; e--) if (te[e] < tch[b]) break
    if (e < lead) continue; x = tch[b] - te[e]; ncap++; if (x < cmin) cmin = x; if (x > cmax) cmax = x }
  if (!fe) {
    if (ncap == 0 || nc == 0) fail("no capture-flop change or no clk125 rise to time the latency")
    tr = 2e-9; lat = 0; while (cmax > dmin + lat * tr) lat++
    if (cmin < dmax + (lat - 1) * tr) fail("the capture time (" cmin * 1e12 " to " cmax * 1e12 " ps) straddles the clk125 edge")
    su = dmin + lat * tr - cmax; ho = cmin - (dmax + (lat - 1) * tr)
    if (cnt[lat] == 0 || ok[lat] != cnt[lat]) fail("the outputs do not show the OR of the reads of edges n - " (lat + 3) " .. n - " lat " at every clk125 edge")
  }
  amp = 0; for (k = 0; k < n; k++) amp += am[k]; amp /= n
  isup = -(qs_tot = 0); for (j = lead; j < ne - 1; j++) { qs_tot += qs[j]; tt += te[j + 1] - te[j] }
  printf "# %d cycles measured, dt from %.2f to %.2f ps (walked %s); pins %.4f V peak differential (mean)\n", n, u[0] * 1e12, u[n - 1] * 1e12, (rev ? "earlier, read here in the order of dt" : "later"), amp
  printf "# null: sampler slope %.3f uA/ps; replica held difference crosses zero at %.3f ps (slope %.2f mV/ps), sampler's held difference at %.3f ps (%.2f mV/ps)\n", slope * 1e-6, hz * 1e12, hs * 1e-9, mz * 1e12, ms * 1e-9
  printf "# window 1: read %s below, %s above; window 2: %s below, %s above; reads with both flags: %d\n", fb[w1], fa[w1], fb[w2], fa[w2], nboth
  for (m = 0; m <= 5; m++) printf "# latency %d: %d of %d clk125 reads match the OR of edges n - latency - 3 .. n - latency\n", m, ok[m], cnt[m]
  if (!fe) printf "# clk125 rises %.1f to %.1f ps after the reference edge before it; the capture flops change %.1f to %.1f ps after edge n (%d changes): the clk125 rise after edge n + %d takes them %.1f ps after the latest change (setup) and %.1f ps before the earliest next one (hold)\n", dmin * 1e12, dmax * 1e12, cmin * 1e12, cmax * 1e12, ncap, lat, su * 1e12, ho * 1e12
  printf "null_ps = %.3f\n", null * 1e12
  printf "win_lo_ps = %.3f\nwin_hi_ps = %.3f\nwin2_lo_ps = %.3f\nwin2_hi_ps = %.3f\n", lo_e[w1] * 1e12, hi_e[w1] * 1e12, lo_e[w2] * 1e12, hi_e[w2] * 1e12
  printf "win_width_ps = %.3f\nwin_centre_ps = %.3f\n", (hi_e[w1] - lo_e[w1]) * 1e12, 0.5 * (hi_e[w1] + lo_e[w1]) * 1e12
  if (!fe) printf "latency_edges = %d\n", lat
  printf "supply_ua = %.2f\n", -qs_tot / tt * 1e6
  printf "pins_v = %.4f\n", amp
}
