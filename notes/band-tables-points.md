# The model's band tables in two phases: 0.8 ns band edges, 3 ns points where a slope is read

**What was wanted.** The bench model's 16 band tables (benches/params/bands.sp, 35 to 38 points of
3 ns a corner) cost 1619 / 1620 / 1836 CPU-s at typ / slow / fast in the clean-clone CI run of
commit 7b3088d, the largest part of the bench; the aim was about 700 s a corner with the model's
figures (lock_us at the three references, bw_mhz, pm_deg, jitter_ps) the same within their
printed digits, or the change explained.

**What the model reads of the tables** (src/model, src/tools/model; traces of
`sspll-model cold --trace` on tests/cases/model/params-CORNER.txt):
- the band search: a binary search from band 8 (8, then 4 or 12, then 2, 6, 10 or 14, then an odd
  band, and at slow 512.5 MHz a fifth trial to band 0), each trial reading its band at the hold
  voltage hold_v_mid (0.595 / 0.564 / 0.629 V), then the hand-over one band on or back: seven to
  nine bands a corner over the three references, each at hold_v_mid alone;
- the loop: the band it ends in over the vctl of its pull-in and lock (typ 500 MHz: band 6 from
  0.44 to 0.64 V; slow 512.5 MHz: band 0 from 0.35 to 0.61 V);
- openloop and jitter: the lock band's slope on the segment that holds 32 f_ref (Kvco), and for the
  band choice of openloop's rule the table's vctl range;
- the logic's bench (tests/logic/closed_bench.cpp, on the committed files) needs all 16 tables and
  reads each one's range (a band reaches 32 f_ref inside its table's ends).
A table needs two points at least, so 32 points (every band at 0.25 and 0.95 V) are the least any
set of tables can hold; the point count could not fall much, only the points' cost.

**How tight lock_us is.** A uniform shift of every band by 0.05 or 0.1 MHz, below the tables' own
print step (six digits), moved lock_us by 0.008 to 0.05 us (one to six clk125 edges): typ 2.921 ->
2.920 / 2.929, slow 3.926 -> 3.910 / 3.934 / 3.973, fast 2.896 -> 2.905 / 2.913 (tables of the CI
run, `sspll-model cold` on copies, build/h-b2/ev). The count of the search and the helper's pull-in
end on an edge of clk125 that a fraction of a count moves. So no change of the tables, not even a
rerun of the same deck that reads 0.1 MHz apart, keeps lock_us within its printed digits; bw_mhz
and pm_deg did not move at all for such shifts. A shift of 2 to 5 MHz of the bands that do not
reach 16 GHz (as the 0.8 ns points read) moved lock_us by up to 0.08 us; +3 MHz at slow took the
500 MHz search to band 2 (lock_us 4.07 us): at slow band 3 sits within a count of the target at
the hold voltage (notes/logic-search-slow-dummy.md).

**Fix.** benches/model-params.sh's osc step, with all bands, in two phases:
1. every code at its band edges (0.25, 0.95 V) on the oscillator bench's deck benches/osc.sp
   (0.8 ns points; its rule cut to the edges, adapt = 0): 32 points;
2. for each code whose edges lie either side of 16 GHz (two a corner in the runs below),
   benches/params/bands.sp (3 ns points) with those edges given (given = 1): its rule from there,
   v1 on the line between the edges, v2 0.1 V towards the crossing, v3 where both lie on one side;
   where v2 would reach an edge, that edge again at 3 ns (phase 3), so that the segment that holds
   16 GHz, whose slope is the lock band's Kvco, has two 3 ns ends.
Each table row names its deck. With some bands (the loop bench's side run) or --points
(benches/loopgain.sh), bands.sp alone, as before.

**Check.** The tables of the two phases spliced into copies of tests/cases/model/params-CORNER.txt
(every other entry the CI run's), `sspll-model cold ... --fref 500e6 --fref 487.5e6 --fref
512.5e6` and `sspll-model openloop` with and without --band:

| corner | lock_us (per reference 500 / 487.5 / 512.5 MHz) | bands at lock | bw_mhz | pm_deg | openloop's own band |
|---|---|---|---|---|---|
| typ, CI run | 2.921 (2.896 / 2.921 / 2.763) | 6 / 9 / 4 | 39.610 | 61.52 | 6 |
| typ, two phases | 2.905 (2.888 / 2.905 / 2.763) | 6 / 9 / 4 | 39.610 | 61.52 | 6 |
| slow, CI run | 3.926 (2.848 / 2.946 / 3.926) | 3 / 5 / 0 | 29.097 | 62.69 | 3 |
| slow, two phases | 3.949 (2.864 / 2.962 / 3.949) | 3 / 5 / 0 | 29.639 | 62.56 | 3 |
| fast, CI run | 2.896 (2.848 / 2.896 / 2.771) | 11 / 14 / 8 | 58.781 | 57.40 | 11 |
| fast, two phases | 2.913 (2.840 / 2.913 / 2.779) | 11 / 14 / 8 | 58.971 | 57.35 | 11 |

Phase 1's points at typ and fast came from a trial of osc.sp with the held-off hdiv4 by their
stand-in, which read within 0.1 MHz of the whole blocks at fast and 0.4 to 0.5 MHz below them at
slow (notes/hdiv4-standin-bands.md); osc.sp keeps the whole blocks, and the slow row above takes
their edges (build/h-b2/osc-before-slow, the deck as committed before: f_low, f_high and overlap
13.981 / 16.710 GHz / 113.4 MHz, the CI run's). On the stand-in's edges slow read lock_us 3.910,
with every other figure of the row the same.
Runs: typ, the script itself (`scripts/params-by-hand typ build/h-b2/tp-typ --bands all
--step-only` on a snapshot of the scripts, build/h-b2/tp-typ/params-typ.txt); slow and fast, phase
1 from the oscillator deck's run of every point (build/h-b2/osc-before-slow, osc-after-fast, whose
edges phase 1 repeats: at typ the script's 32 edges read the same as that run's to the digit) and
phase 2 by hand (build/h-b2/p2-CORNER, bands.sp with given = 1, from the stand-in trial's edges,
0.1 mV from where the whole blocks' edges put v1); at slow, band 2's v2 would reach the 0.25 V
edge, and its phase-3 point is the 3 ns deck's own 0.25 V point (build/h-b2/fin-bands-slow). The
script's --jobs path (streams, phase 2 in parallel) ran on short points for its flow alone
(build/h-b2/func-typ).
- lock_us moved by -0.016 us at typ, +0.023 us at slow and +0.016 us at fast (two or three clk125
  edges), within the spread that a 0.1 MHz shift of the tables gives (above); every reference
  locked in the same band, and the search took the same trials but at fast 487.5 MHz, where its
  fourth trial went to band 13 instead of 15 before the same hand-over to band 14: there band 14
  reads 1022 ppm slow of 32 f_ref at the hold voltage on the 0.8 ns edges against 685 ppm on the
  3 ns ones (`--trace` of each run, build/h-b2/ev), a trial near the count's threshold.
- bw_mhz and pm_deg at typ: the same to the digit (phase 2 put band 6's points at 0.401 and
  0.501 V against 0.4013 and 0.5013 V, 641 MHz/V either way; the jitter's band and Kvco are the
  same, so jitter_ps is too).
- at fast bw_mhz 58.97 against 58.78 (+0.3 %) and pm_deg 57.35 against 57.40: phase 2 put band
  11's segment at 0.6466-0.7466 V (608 MHz/V) against 0.6368-0.7368 V (606 MHz/V), since v1 is
  placed from the 0.8 ns edges, a few MHz below the 3 ns ones; the jitter's band is the same, its
  Kvco 0.3 % higher (jitter_ps was not rerun: the noise decks were not run here).
- at slow bw_mhz 29.64 against 29.10: the lock point lies on a segment 5 mV wide (v3 of the rule
  lands 5 mV from v2: 0.6052-0.6104 V here, 0.6018-0.6068 V in the CI run), whose slope the
  six-digit points give to 20 MHz/V (a print step of 0.1 MHz over 5 mV, 3 %): 673 against
  660 MHz/V. The stand-in deck alone, the same rule and points 0.1 mV apart, read 680 MHz/V there
  and bw_mhz 29.93 (build/h-b2/fin-bands-slow). So the slow figure is known to about 3 % either
  way; a v3 kept 0.1 V from v2 would take the slope over 0.1 V as at the other corners (not done).

**Cost** (CPU-s of the ngspice runs; this machine was loaded with 11 to 15 runs on 8 cores, which
raised a run's CPU time by about a quarter against the CI runs: the 3 ns deck alone took 2059 s at
slow here, build/h-b2/fin-bands-slow, against 1620 s in CI):

Measured with the stand-in trial's osc.sp in phase 1 (the whole blocks cost about a quarter more
a point of it on this machine: 29 against 22.6 s at slow, about 42 against 34 s at fast; the
estimates after the table take that in):

| corner | phase 1 (32 points of 0.8 ns) | phase 2 | in all | the 3 ns deck alone |
|---|---|---|---|---|
| typ | 624 s (build/h-b2/tp-typ) | 245 s, 4 points | 869 s | 1619 s (CI) |
| slow | about 720 s (the 35-point run osc-after-slow, 790 s, less its 3 straddle points) | 229 s, 4 points (p2-slow) + one phase-3 point (about 57 s) | about 1010 s | 1620 s (CI), 2059 s here |
| fast | about 1100 s (osc-after-fast, 1307 s for 38 points) | 395 s, 6 points (codes 10, 11, 12; p2-fast) | about 1495 s | 1836 s (CI) |

With phase 1 on the whole blocks (a quarter more) and scaled by the load (2059 / 1620 = 1.27),
about 810 / 950 / 1390 s a corner on CI's machine, against 1619 / 1620 / 1836 s (half, three fifths
and three quarters of before): the aim of about 700 s is missed, at about 1.2, 1.4 and 2 times it
at typ, slow and fast. At fast the oscillator deck's operating point fails dynamic and true
gmin stepping before source stepping converges, at every point (the deck before the stand-in
does the same: build/h-b2/osc-before-fast), so a fast point of 0.8 ns costs 34 s here against
about 20 s at typ and slow; going straight to source stepping there (ngspice's gminsteps = 0)
is the next cut, not tried. Three codes straddle 16 GHz at fast (10, 11, 12), two at typ and slow.
