# Loop bench: the operating point failed under KLU once the lock detector and the counter joined

**What failed.** `signoff sim signoff/sspll.toml loop --corner typ` (2026-12-20, the macro with
lockdet and fcount, presets band 7 at 0.648 V) stopped at the operating point: dynamic and true
gmin stepping and source stepping failed ("singular matrix" at off devices of the lock detector's
replica, hdiv4's held-off latches and the varactor), then "Transient op failed, timestep too
small". The same deck with the preset's .ic at 0.65 V in place of 0.648 V passed, and so did the
pump-off preset runs: the operating point had become marginal.

**Cause.** KLU, which the deck used since it cut the transient's CPU time (35.1 s against 42.9 s
over the first 1.5 ns at typ, before these blocks), fails some operating points with a singular
matrix (a known trap on this machine). The new blocks add nodes that are only weakly defined at the
operating point (the comparators' tails with their clock low, the counter's idle TSPC stage).

**Fix.** benches/loop.sp and benches/params/vctl-load.sp run without `klu`. Short runs of the deck
(5 ps, or one reference cycle through scripts/loop-by-hand) reached their operating point with the
default solver at typ (the signoff deck itself, build/optest R.sp), slow and fast (build/optest/op-slow,
op-fast). Cost: the transistor run takes the default solver's time, about a fifth more than KLU's
on the earlier deck (not remeasured on this one).

**Then.** With the lock detector's final circuit (its inverters and nor latches, the four-edge
history) short runs of the deck with KLU (5 reference cycles through scripts/loop-by-hand, stopped
once the transient had begun; scratch folders) reached the operating point at slow and fast, and at
typ with the preset's .ic at 0.650 V, not at 0.648 V. KLU is back in the deck (`@KLU@`), the typ
preset is 0.650 V (2 mV above the preset runs' interpolated 0.6479 V: 1.2 MHz at 608 MHz/V), and
benches/loop.sh runs the deck again with the default solver wherever KLU's operating point fails,
saying on stderr which solver ran. The vctl load deck (the side run) keeps the default solver.

**With the views (notes/loop-views.md).** The deck with the five views of benches/views.spice
reached KLU's operating point at typ and slow, not at fast (`signoff sim signoff/sspll.toml loop
--corner fast`, 2026-12-20: "singular matrix" at clk125, then the operating point failed; 23 s),
where the bench ran the default solver as designed. Short runs of that fast deck (5 ps, KLU,
scratch folders): the retiming flops' two clock pins put back on clk125, gminsteps=50, itl1=2000 or
srcsteps=50 did not pass; rshunt=1e10 in place of 1e12 passed. Not taken: rshunt is a conductance
on every node at every corner, and the presets and figures were made with 1e12; the default solver
costs the fast run about a fifth more.

**With six views (notes/loop-cost-cut.md).** With cml2cmos_off, tspc4_off and retime_off as well
(398 MOS in place of 526), KLU's operating point passed at typ, slow and fast with the presets of
benches/corners.sh (20 ps runs, build/h-loop/op-typ, -slow, -fast) and in the bench's own runs at
every corner (build/h-loop/sim-typ, -slow, -fast, 2026-12-21): the default solver is no longer
used at typ. The fallback stays.
