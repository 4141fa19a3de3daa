# Logic: at the slow corner four cold starts lock on a band that cannot reach the target

**What failed.** Run C1 (`logic_bench q-typ.txt q-slow.txt
q-fast.txt`, rtl/sspll_ctrl.sv with the end band's pull-in), file q-slow.txt:
cold_487.5 locked at band 5 with +814 ppm, sweep_492.5 at band 4 with +1910 ppm, sweep_510 at
band 1 with +2126 ppm and edge_498.9 at band 3 with +395 ppm, each 2.97 to 3.11 us after reset
release. Each verify window read 48 decisions of one kind, as a locked loop does. The same cases
at typ and fast lock on a locked loop.

**Cause.** The header's blind spot of a band that cannot reach the target by a small margin, at
the slow corner's narrower overlap. In each case the target lies within 0.12 % of the mid-rail
frequency of the band next to the chosen one, which reaches it with room: at 492.5, 510 and
498.9 MHz that band's trial read +169, +387 and +1178 ppm (fast) as slow, since a trial that near
its target sees the helper's phase walk less than 1 ns in its 48 decisions and reads the sign of
the start phase after the restart more than that of the error; at 487.5 MHz band 6's trial read
-926 ppm as slow, rightly, but band 5's reach below its mid-rail frequency ends 0.08 % above the
target. The search then ends one band higher in frequency, whose reach stops 0.04 to 0.2 % short
of the target. Stuck at the rail, the phase walks 3 to 17 ps a decision: no window that fits the
4 us crosses a boundary (a walk of 8 ns takes 1 / error decisions, 2500 at 0.04 %). The watch
after lock (768 decisions) saw three of them, after lock had risen (cold_487.5, sweep_492.5,
sweep_510: lol at 9.4, 9.3 and 9.0 us); edge_498.9 (+395 ppm) read 768 dn and stayed locked.

**Not fixed.** Neither a longer trial nor a longer verify fits: the errors are 0.02 to 0.2 %. A
pull-in by the helper alone on every cold start proves the reach but takes 1 to 2 us
(notes/logic-pull-in-turn.md; the end band's pull-in at fast took 1.18 us). Choosing the band
whose mid-rail frequency is nearest the target would reach every such target with margin (the
nearest band always lies within half a step, the reach is half of step plus overlap), but the
detector gives signs only at mid-rail, which cannot rank two bands' distances. What would settle
it: a second hold level (vctl tied a known step off mid-rail for one trial), or a detector output
that gives the size of the phase; both are circuit changes, beyond the ports of blocks.md.
