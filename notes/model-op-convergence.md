# Bench model: the operating point of the helper chain failed at slow and typ

What failed: the first signoff run of the bench `model` at slow (build/h1-helper/signoff-model-slow,
first run, 8.0 GHz point): dynamic gmin stepping, true gmin stepping and source stepping all failed
("Transient op failed, timestep too small"), and ngspice exited non-zero, so the bench failed as it
must. The same body deck had converged at slow 25 minutes earlier (build/h1-helper/model-slow-8.2).

Runs made to find the cause (operating point only, 20 ps runs, build/h1-helper/optest-slow/*):
- the earlier deck, unchanged, with today's circuits: fails (i); with hdiv4 stripped of its wire
  capacitors: fails (j); with the pfd replaced by a kit flip-flop (k) or by the pfd as it was before
  it gained TSPC dividers on ref and fb (l): converges. So the pfd's new dividers, running at the
  operating point with the rest of the chain, are one cause.
- .ic v(h4p)=2.0 (hdiv4's output, to start its second stage) with the pfd's en ramped: fails (m, o,
  p, q, r); the same without that .ic: converges with or without rshunt and itl1 (s, t). A forced
  2.0 V on a latch output that its own hold pair drives is the second cause.
- with .ic only inside stage 1 and the pfd's en tied to fll_en from the start: fails at slow and typ
  (u).

Fix (benches/model.sp): the pfd's en rises from 0 to vdd over 20-70 ps, so that the operating point
is solved with the pfd's TSPC dividers held static (en = 0: q = 1, no floating node), and from 70 ps
on the pfd runs as with fll_en; hdiv4's second stage starts from a 200 uA, 20 ps current kick into
h4p (as div2's into ip) instead of .ic; rshunt = 1e12 and itl1 = 500 as in the loop deck. The
operating point then converged at typ, slow and fast (w-typ, w-slow, w-fast). Holding all of
fll_en low at the operating point also converged (f), but hdiv4's bias then takes about 10 ns to
come up (its reference node charges through 12 kOhm into the bases of all twelve tails: 0.37 V of
0.83 V after 1.5 ns at slow, run h), which would double the run time of each grid point.

Later (same day): once div2 and cmlbuf took new sizes, the bench's operating point failed at typ
again (build/h1-helper/signoff-model-typ-run2, 8.0 GHz point), with the fix above in place.
Operating-point runs (build/h1-helper/optest2/*, typ): the deck as it was fails (w), and so do the
same with tspc4's en ramped with the pfd's (x) and with all of fll_en ramped (y); without rshunt
and itl1 it converges (z), also at slow and fast (z-slow, z-fast). So rshunt and itl1, which fixed
the loop deck, broke this one; the deck now runs without them. The operating point of this deck
is fragile: a change in any block of the chain can break it again, and the bench then fails (as it
must) with "Transient op failed" in its point's log.
