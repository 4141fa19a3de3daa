# The lock detector's retimed reads in the loop deck (benches/loop.sh), formed from the first
# history flops of the block (the view lockdet_reads of benches/views.spice) by the rule of
# the block's back end (circuits/lockdet.spice): at each rising clk125 edge the retiming flop takes
# the OR of the four history stages a side, stage 1 holding the read of the latest ck falling edge
# (ckb rising) and stage k the read k - 1 edges before it. So at a rising clk125 edge
#   hi = rh now OR the values rh held just before each of the last three ckb rising edges
# (the value rh holds just before an edge is the read of the edge before it), and lo the same of rl;
# the block's outputs ld_hi, ld_lo show that after the edge, and the logic's input flops take it at
# the next rising clk125 edge, where this reader counts it. A read is in the window when both are 0. Each edge's values are those at the last time point
# before its crossing of vdd / 2, as a flop takes them.
# Input: ld.txt of the loop deck, wrdata with a header line, columns time clk125 rh rl ckb vdd
# (their names are checked). Where the file also holds ld_hi and ld_lo (a deck with the whole
# block, for the comparison in notes/loop-views.md) the block's own retimed outputs, read the same
# way, are compared edge by edge and the count of differences is printed as a # line.
# Variables: wa, wb (the final window, s), ts, te (the span after the step, s).
# Prints ld_reads_final, ld_out_final, ld_reads_step, ld_out_step and # lines: the reads' count,
# the smallest time from a ckb rising edge to the next clk125 rising edge (the back end's stage 1
# needs its clock-to-Q, about 0.2 ns, before the retiming edge; the rule above assumes it).
NR == 1 {
  for (i = 1; i <= NF; i++) { name = $i; gsub(/^v\(|\)$/, "", name); col[name] = i }
  split("clk125 xdut.xld.rh xdut.xld.rl xdut.xld.ckb vdd", need, " ")
  for (i = 1; i <= 5; i++) {
    if (!(need[i] in col)) { print "error: ld.txt has no column " need[i] > "/dev/stderr"; bad = 1; exit 1 }
  }
  cc = col["clk125"]; ch = col["xdut.xld.rh"]; cl = col["xdut.xld.rl"]; ck = col["xdut.xld.ckb"]; cv = col["vdd"]
  both = ("ld_hi" in col) && ("ld_lo" in col); if (both) { coh = col["ld_hi"]; col_ = col["ld_lo"] }
  next
}
{
  t = $1; c = $cc; h = $ch; l = $cl; k = $ck; th = $cv / 2
  if (n > 0 && pk < th && k >= th) {
    nh++; H[nh] = (ph >= th); L[nh] = (pl >= th)
    tk = pt + (th - pk) / (k - pk) * (t - pt)
  }
  if (n > 0 && pc < th && c >= th && nh >= 3) {
    tc = pt + (th - pc) / (c - pc) * (t - pt)
    if (tk != "" && (gap == "" || tc - tk < gap)) gap = tc - tk
    # what the logic's input flops take at this edge: the retiming flop's value from the edge before
    if (have) {
      out = (hi || lo) ? 1 : 0
      if (tc >= wa && tc <= wb) { nf++; of += out }
      if (tc >= ts && tc <= te) { ns++; os += out }
      if (both) { nb++; if (hi != (pbh >= th) || lo != (pbl >= th)) diff++ }
      ne++
    }
    # what the retiming flop takes at this edge
    hi = (ph >= th) || H[nh] || H[nh - 1] || H[nh - 2]
    lo = (pl >= th) || L[nh] || L[nh - 1] || L[nh - 2]
    have = 1
  }
  pt = t; pc = c; ph = h; pl = l; pk = k; if (both) { pbh = $coh; pbl = $col_ }; n++
}
END {
  if (bad) exit 1
  if (ne < 2) { print "error: ld.txt shows fewer than 2 rising clk125 edges after three ckb edges" > "/dev/stderr"; exit 1 }
  printf "ld_reads_final = %d\nld_out_final = %d\nld_reads_step = %d\nld_out_step = %d\n", nf, of, ns, os
  printf "# lock detector: %d reads formed at rising clk125 edges from %d ckb edges; a ckb rising edge comes at least %.3f ns before the next clk125 rising edge\n", ne, nh, gap * 1e9
  if (both) printf "# lock detector: the block's own ld_hi / ld_lo differ from the formed reads at %d of %d clk125 edges\n", diff + 0, nb
}
