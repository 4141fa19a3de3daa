# Reader of the lock detector's latency run (benches/params/lockdet.sh, its latency deck: the whole
# block lockdet on the tank with an ideal clk125, the timing set edge by edge): latency.dat from
# wrdata, columns (time, value) for: 1 ref, 2 inp, 3 inn, 4 i(vam), 5 i(vld), 6 rh, 7 rl, 8 ld_hi,
# 9 ld_lo, 10 clk125, 11 trk, 12 pls, 13 to 17 unused here, 18 vdd (the columns of
# benches/lockdet/walk.awk, whose latency reading this is).
# Options (-v): lead (the edges before the first one whose read is checked), want (the read the
# timing of each edge from edge 0 is set for, one letter an edge: l = lo, i = in the window,
# h = hi, x = not checked).
# Reference edge j: the ref pin's rising mid-level crossing te[j]; its read hi[j], lo[j]: the
# capture flops rh, rl at te[j] + 2 ns. The outputs: ld_hi, ld_lo 0.6 ns after each rising clk125
# edge. The latency from the timing: the capture flops' changes after edge n (cmin .. cmax after
# it) against clk125's rises after the edge before them (dmin .. dmax): the count lat of reference
# edges such that the clk125 rise after edge n + lat is the first to take a change of edge n; then
# the rule checked at every clk125 read whose four edges n - lat - 3 .. n - lat all lie at or after
# the lead: ld_hi / ld_lo the OR of those reads, a side.
# Fails (exit 1, an error line) on a missing column, a read that is not the one its edge's timing
# is set for, no capture change or no clk125 read to time, a capture time that straddles a clk125
# edge, or a clk125 read against the rule (or none checked).
function v(k) { return $(2 * k) }
function at(k, lev) { return pt + (lev - pv[k]) / (v(k) - pv[k]) * (t - pt) }
function lin(k) { return pv[k] + (v(k) - pv[k]) * (ts - pt) / (t - pt) }
function fail(m) { print "error: " m; bad = 1; exit 1 }
NR == 1 && NF < 36 { fail("latency.dat has " NF " columns, 36 expected") }
{
  t = $1
  if (NR == 1) { vm = v(18) / 2; for (k = 1; k <= 18; k++) pv[k] = v(k); pt = t; next }
  if (pv[1] < vm && v(1) >= vm) { te[ne++] = at(1, vm) }
  for (k = 6; k <= 7; k++) if ((pv[k] - vm) * (v(k) - vm) < 0) { tch[nch++] = at(k, vm) }
  for (j = ne - 2; j <= ne - 1; j++) if (j >= 0 && !(j in rdone) && t >= te[j] + 2e-9) { ts = te[j] + 2e-9
    hi[j] = (lin(6) > vm); lo[j] = (lin(7) > vm); rdone[j] = 1 }
  if (pv[10] < vm && v(10) >= vm) { tc[nc] = at(10, vm); nc++ }
  for (a = 0; a < nc; a++) if (!(a in odone) && t >= tc[a] + 0.6e-9) { ts = tc[a] + 0.6e-9; oh[a] = (lin(8) > vm); ol[a] = (lin(9) > vm); odone[a] = 1 }
  for (k = 1; k <= 18; k++) pv[k] = v(k); pt = t
}
END {
  if (bad) exit 1
  if (lead == "") lead = 1
  nw = length(want)
  # every read as its edge's timing was set
  for (j = 0; j < nw; j++) { if (!(j in rdone)) fail("edge " j " has no read (the run ended before it)")
    w = substr(want, j + 1, 1); got = (hi[j] && lo[j]) ? "both" : hi[j] ? "h" : lo[j] ? "l" : "i"
    if (w != "x" && got != w) fail("edge " j " read " got ", its timing was set for " w)
    rs = rs got }
  # capture timing: each rh / rl change against the reference edge before it
  cmin = 1; cmax = 0; ncap = 0
  for (b = 0; b < nch; b++) { for (e = ne - 1; e >= 0; e--) if (te[e] < tch[b]) break
    if (e < lead) continue; x = tch[b] - te[e]; ncap++; if (x < cmin) cmin = x; if (x > cmax) cmax = x }
  # clk125 rises against the reference edge before each
  dmin = 1; dmax = 0; nck = 0
  for (a = 0; a < nc; a++) { if (!(a in odone)) continue
    for (e = ne - 1; e >= 0; e--) if (te[e] < tc[a]) break
    if (e < 0) continue
    ce[a] = e; nck++; d = tc[a] - te[e]; if (d < dmin) dmin = d; if (d > dmax) dmax = d }
  if (ncap == 0 || nck == 0) fail("no capture-flop change or no clk125 rise to time the latency")
  tr = 2e-9; lat = 0; while (cmax > dmin + lat * tr) lat++
  if (cmin < dmax + (lat - 1) * tr) fail("the capture time (" cmin * 1e12 " to " cmax * 1e12 " ps) straddles the clk125 edge")
  su = dmin + lat * tr - cmax; ho = cmin - (dmax + (lat - 1) * tr)
  # the rule at every clk125 read whose four edges lie at or after the lead, for m = 0 .. 5
  for (m = 0; m <= 5; m++) { ok[m] = 0; cnt[m] = 0 }
  for (a = 0; a < nc; a++) { if (!(a in ce)) continue; e = ce[a]
    for (m = 0; m <= 5; m++) if ((e - m) in rdone && e - m - 3 >= lead) { oh4 = hi[e - m] || hi[e - m - 1] || hi[e - m - 2] || hi[e - m - 3]
      ol4 = lo[e - m] || lo[e - m - 1] || lo[e - m - 2] || lo[e - m - 3]; cnt[m]++; if (oh[a] == oh4 && ol[a] == ol4) ok[m]++
      if (m == lat) seen = seen sprintf(" %d%d", oh[a], ol[a]) } }
  if (cnt[lat] == 0 || ok[lat] != cnt[lat]) fail("the outputs do not show the OR of the reads of edges n - " (lat + 3) " .. n - " lat " at every clk125 edge")
  printf "# reads of edges 0 .. %d: %s (as set); ld_hi ld_lo at the checked clk125 reads:%s\n", nw - 1, rs, seen
  for (m = 0; m <= 5; m++) printf "# latency %d: %d of %d clk125 reads match the OR of edges n - latency - 3 .. n - latency\n", m, ok[m], cnt[m]
  printf "# clk125 rises %.1f to %.1f ps after the reference edge before it; the capture flops change %.1f to %.1f ps after edge n (%d changes): the clk125 rise after edge n + %d takes them %.1f ps after the latest change (setup) and %.1f ps before the earliest next one (hold)\n", dmin * 1e12, dmax * 1e12, cmin * 1e12, cmax * 1e12, ncap, lat, su * 1e12, ho * 1e12
  printf "latency_edges = %d\n", lat
}
