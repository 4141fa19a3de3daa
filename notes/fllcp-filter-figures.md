# fllcp: the header's figures against the loop filter used R1 before it was raised

**What failed.** circuits/fllcp.spice's header gave the loop filter as R1 2.21 kohm (pin vctl) and
computed its figures against the present filter with R1 2206 / 2455 / 1981 ohm (typ / slow /
fast), while circuits/lpf.spice has R1 rppd 2 x 21 um, 2749 / 3061 / 2468 ohm.

**Cause.** R1 was raised from l = 16.8 um to 21 um for the bandwidth at slow (commit 1c1e111,
lpf header); the fllcp header's figures were not computed again.

**Fix.** The figures from the same formulas with lpf.spice's R1, C1 and C2 and the header's
50 fF of other loads on vctl (computed, not simulated, as before):
- (Rh + R1) C1 = 33 / 40 / 27 ns (was 28 / 34 / 23 ns), (Rh || R1) C2 = 0.2 ns;
- hold settling from 0.30 V to within 5 mV of the held value: 89 / 105 / 75 ns (was 80 / 95 /
  67 ns): the two-pole step response of vctl (C2 + 50 fF, Rh to the held value, R1 in series
  with C1) evaluated on a 1 ps grid over 400 ns at each corner; the same evaluation with the old
  R1 gives 80.3 / 95.1 / 67.4 ns, the header's earlier figures;
- I x R1 during a long pulse 89 / 94 / 86 mV (was 72 mV at typ), R1 C2 0.89 / 1.08 / 0.72 ns.

**History moved from the header.** "(An earlier version of this section used the lpf block's
former 53 x 53 and 14 x 14 um capacitors, 8.44 and 0.30 pF at typ: notes/lpf-cap-value.md.)"
The slow and fast settling figures were then "scaled from the 53 um filter's 89 / 63 ns by the
ratio of C1"; they are now evaluated at each corner.
