# sspd: 14 mV of ripple on vctl at lock (typ)

- What: `benches/sspd/sspd_ripple.sp` at typ, tank at the lock timing, vctl on the lpf block (its present
  values): 14.4 mV peak-to-peak on vctl over a reference cycle (run folder build/sim/sspd/ripple-typ),
  although the mean current there is near zero.
- Cause: between pulses the main pair carries no current, so the load diodes P1/P2 sit at vdd and the
  nmos diode N1 at vss (operating point with pls = 0: d1 = d2 = 1.20 V, d3 = 0.02 V). At each pulse
  the diode nodes slew before the mirrors copy; the sourcing path (one mirror, P1 -> P3) follows
  faster than the sinking path (two mirrors, P2 -> P4 -> N1 -> N2). At a zero held difference the
  output is therefore a doublet: +35 uA at mid-pulse (gain bench, typ, the timing where the held
  difference is 1 mV) and a sink after it, with a mean near zero.
- Not fixed (no time left in this pass). Candidates: a small bleed current into P1/P2 (or N1) so the
  mirrors never turn fully off, an equal-delay sourcing path, or a larger C2 in the filter. Each
  moves the offset trim of notes/sspd-offset-trim.md and needs the gain bench rerun.
