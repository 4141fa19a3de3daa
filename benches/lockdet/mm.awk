# Reader of the lock detector's mismatch bench (benches/lockdet/mm.sh): mm.dat from wrdata, columns
# (time, value) for: 1 ref, 2 tp, 3 tn, 4 q (the sampler's charge into vctl, 1 V = 1 pC), 5 vdd,
# 6 rh, 7 rl (the lock detector's per-edge reads: 1 = fired, late / early).
# Cycle j runs from the ref pin's rising mid-level crossing te[j] to te[j+1]:
#   dt[j]  te[j] to the next rising zero crossing of v(tp) - v(tn) at the pins (ps)
#   Q[j]   the sampler's charge into vctl over the cycle (fC)
#   hi[j], lo[j]  edge j's read, taken at te[j] + 1.5 ns (the first history flops hold it from
#          pls's fall after edge j to pls's fall after edge j + 1)
# The run's phases (-v, cycle counts): s1 cycles to settle at the low control voltage, c cycles
# counted there, s2 to settle at the high one, c counted there, w cycles walking later from the
# high one's null (w ps, 1 ps an edge), r cycles back at that null (not read), w walking earlier.
# Prints "name = number" lines; "# cycle" lines with dump = 1. Fails (exit 1, an error line) on a
# missing column, too few cycles, a cycle with no tank crossing, a walk that reads out on the wrong
# side, a walk that does not reach its edge, or a read with both flags after the first settling.
function v(k) { return $(2 * k) }
function at(k, lev) { return pt + (lev - pv[k]) / (v(k) - pv[k]) * (t - pt) }
function fail(m) { print "error: " m; bad = 1; exit 1 }
function mean(a, b,   j, s) { s = 0; for (j = a; j < b; j++) s += dt[j]; return s / (b - a) }
function outs(a, b,   j, n) { n = 0; for (j = a; j < b; j++) if (hi[j] || lo[j]) n++; return n }
BEGIN { ne = 0 }
NR == 1 && NF < 14 { fail("mm.dat has " NF " columns, 14 expected") }
{
  t = $1
  if (NR == 1) { vm = v(5) / 2; for (k = 1; k <= 7; k++) pv[k] = v(k); pt = t; pdd = v(2) - v(3); next }
  dd = v(2) - v(3)
  if (pv[1] < vm && v(1) >= vm) { te[ne] = at(1, vm); qe[ne] = pv[4] + (v(4) - pv[4]) * (te[ne] - pt) / (t - pt); ne++ }
  if (pdd < 0 && dd >= 0 && ne >= 1 && !((ne - 1) in tz)) tz[ne - 1] = pt + (-pdd) / (dd - pdd) * (t - pt)
  for (j = ne - 2; j <= ne - 1; j++) if (j >= 0 && !(j in hi) && t >= te[j] + 1.5e-9) { hi[j] = (v(6) > vm); lo[j] = (v(7) > vm) }
  for (k = 1; k <= 7; k++) pv[k] = v(k); pt = t; pdd = dd
}
END {
  if (bad) exit 1
  want = s1 + c + s2 + c + 2 * w + r
  if (ne - 1 < want) fail((ne - 1) " whole reference cycles, " want " expected")
  for (j = 0; j < want; j++) {
    if (!(j in tz)) fail("no rising zero crossing of the tank after edge " j)
    if (!(j in hi)) fail("no read of edge " j)
    dt[j] = (tz[j] - te[j]) * 1e12; Q[j] = (qe[j + 1] - qe[j]) * 1e3
    if (dump) printf "# cycle %d t %.3f ns dt %.3f ps Q %.3f fC hi %d lo %d\n", j, te[j] * 1e9, dt[j], Q[j], hi[j], lo[j]
    # both flags: the latches' state from the operating point until the first reads, so the
    # settling cycles at vlo are not checked
    if (j >= s1 && hi[j] && lo[j]) fail("edge " j " read both early and late")
  }
  a0 = s1; a1 = s1 + c; b0 = a1 + s2; b1 = b0 + c
  nlo = mean(a0, a1); nhi = mean(b0, b1)
  for (j = a0; j < a1; j++) qlo += Q[j]; for (j = b0; j < b1; j++) qhi += Q[j]
  # the walk later from the high control voltage's null: the upper edge is the midpoint between
  # the last cycle read in the window and the first read out (late)
  w0 = b1
  for (j = w0; j < w0 + w; j++) if (hi[j] || lo[j]) {
    if (!hi[j]) fail("the walk later read early at cycle " j)
    p = (j == w0) ? nhi : dt[j - 1]; eh = 0.5 * (p + dt[j]); break }
  if (eh == "") fail("the walk later stayed in the window up to " dt[w0 + w - 1] - nhi " ps from the null")
  # back at the null for r cycles (not read: the jump's first read carries a memory of the walk), then earlier
  w1 = w0 + w + r
  for (j = w1; j < w1 + w; j++) if (hi[j] || lo[j]) {
    if (!lo[j]) fail("the walk earlier read late at cycle " j)
    p = (j == w1) ? nhi : dt[j - 1]; el = 0.5 * (p + dt[j]); break }
  if (el == "") fail("the walk earlier stayed in the window down to " dt[w1 + w - 1] - nhi " ps from the null")
  m1 = nlo - el; m2 = eh - nlo; m3 = nhi - el; m4 = eh - nhi
  mn = m1; if (m2 < mn) mn = m2; if (m3 < mn) mn = m3; if (m4 < mn) mn = m4
  printf "null_lo_ps = %.3f\n", nlo
  printf "null_hi_ps = %.3f\n", nhi
  qlo /= c; qhi /= c; if (qlo < 0) qlo = -qlo; if (qhi < 0) qhi = -qhi
  printf "null_q_fc = %.4f\n", (qlo > qhi) ? qlo : qhi
  printf "out_null = %d\n", outs(a0, a1) + outs(b0, b1)
  printf "edge_lo_ps = %.3f\n", el
  printf "edge_hi_ps = %.3f\n", eh
  printf "lo_margin_vlo_ps = %.3f\n", m1
  printf "hi_margin_vlo_ps = %.3f\n", m2
  printf "lo_margin_vhi_ps = %.3f\n", m3
  printf "hi_margin_vhi_ps = %.3f\n", m4
  printf "margin_ps = %.3f\n", mn
  printf "width_ps = %.3f\n", eh - el
  printf "centre_ps = %.3f\n", 0.5 * (eh + el) - 0.5 * (nlo + nhi)
}
