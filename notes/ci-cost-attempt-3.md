# The sign-off's cost: the third attempt, and why 200 CPU-minutes is out of reach as specified

**Aim.** The whole clean-clone `.ci/run` within 200 CPU-minutes (/usr/bin/time) and 45 minutes of
wall time on 8 cores, every row, corner, sample and fault kept. First attempt: commit e861a4a,
459.8 CPU-minutes and 74.0 minutes; second: commits 5554fab and f6fa595, 376.0 / 63.4 and
372.8 / 63.8 (notes/ci-run-slots.md, notes/divider-points-cost.md, notes/lockdet-deck-cost.md,
notes/osc-deck-cost.md, notes/loop-cost-cut-2.md).

**What the third attempt changed** (commits 6b57d3e and de78cad):
- The bench osc is a command bench (benches/osc.sh): benches/osc.sp in three ngspice runs side by
  side, the same oscpt lines to the digit (typ: 36 lines, diff empty against the CI run of commit
  5554fab). Its planted fault's rerun at typ, the CI run's tail with seven cores idle (10.3 minutes
  of faults in the run of commit 5554fab, most of it this one run), takes three cores for a third
  of the time.
- The bench loopgain runs its band deck beside its sampler deck (model-params.sh --jobs 2; the
  same figures, 41.842 MHz and 60.95 deg at typ), so the other fault's rerun takes the sampler
  deck's time alone.
- `make test` runs beside the sign-off (2.6 minutes before it in the run of commit f6fa595).
- ngs_run runs ngspice line-buffered (notes/osc-log-split.md: the first CI run of the command bench
  failed on a split log line, and was stopped 44 minutes in).
None of these lowers the work; they take idle cores out of the wall time.

**Measured** (the clean-clone CI run of commit de78cad, green, both configurations SIGNOFF OPEN
with every failed item in signoff/pending, every figure the same to its printed digit as in the
runs of commits f6fa595 and 5554fab): 49.7 minutes of wall time and 319.7 CPU-minutes (372.8 and
63.8 for commit f6fa595). The faults took 224 s of wall time (638 s), the spec check 45.3 minutes
(49.7 for commit 5554fab), and make test ran beside it. The benches whose decks did not change
cost 11 to 20 % less CPU than in the run of commit f6fa595 (the loop 0.86 to 0.88 times, the bench
model 0.83 to 0.86, the divider 0.80 to 0.89), the bench osc 0.83 to 0.86 with its runs the same to
the line: the CPU's drop is the host's speed of the hour, not less work (notes/ci-run-slots.md,
measured again the same day). By bench (CPU-s, typ / slow / fast): model 1982 / 2390 / 2226, loop
1858 / 1825 / 1955 (transistor runs 1395 / 1364 / 1501), osc 727 / 772 / 806, div 440 / 465 / 444
(20 samples each), sspd 274 / 274 / 280, loopgain 269, logic 383, flow 630, faults 265 (loopgain)
and 585 (osc).

**Why the CPU budget is out of reach without a change to what the sign-off runs.**
- The wall time is bound by the work: in the run of commit de78cad the spec check kept the 8
  cores about 83 % busy for its 45.3 minutes (about 300 CPU-minutes of benches); 45 minutes of
  wall time would need about 30 CPU-minutes less work at that speed, about 290 in all.
- The host's own speed moves by a third from hour to hour (notes/ci-run-slots.md: the same deck
  alone 109.4 s and 142.4 s a few hours apart), so one CI run's figure holds about a tenth either
  way.
- What each bench's CPU buys (per corner unless said; CPU-s of the CI run of commit 5554fab):
  - the loop's transistor run, 1555 to 1728 s: 50 reference cycles at 50 steps a 16 GHz cycle
    (80,000 time points, about 20 ms each, the matrix load most of it), the rows' own windows
    (the step at edge 6, its 24 cycles of response, the final 20 cycles for lock, spur and the
    lock detector's reads); every analog block on transistors (notes/loop-cost-cut-2.md for what
    is a view);
  - the oscillator's points, 850 to 979 s in the bench osc and 775 to 900 s again in the bench
    model's phase 1: a point costs 21.5 s alone at typ, of which 4.5 s the operating point and
    17 s the 0.8 ns transient at 1 ps (a one-point deck, scratch runs); a fixed 1.25 ps step, a
    shorter run or a shorter window each moved a row's printed digit (benches/osc.sp's header);
  - the divider's 60 mismatch samples, 27 CPU-minutes: 3.2 ns at 1 ps each, and the divider is
    not yet settled at the window's start (sample 1 at typ re-read from its waveform: quad_err_deg
    0.8134 after 16 cycles, 0.8041 after 12, 0.7985 after 10), so no cycle can go;
  - the lock detector's decks, 511 to 516 s, the divider points, 159 to 416 s, the band tables'
    3 ns points, about 200 s, the sampler's characteristic, 203 to 252 s, the model's noise decks,
    about 180 s: each already cut to the points its entries read (the notes above).
- Repeats across benches that the sign-off's layout keeps: each bench simulates what it prints
  and nothing writes a cache, so the bench model's phase 1 runs 32 of the bench osc's points
  again at each corner (about 40 CPU-minutes in all), and the sampler's characteristic runs in
  the bench model, in the loop bench's side run and, at typ, in the bench loopgain (about 16
  CPU-minutes), the preset band's 3 ns points in the bench model and the side run (about 8): some
  65 CPU-minutes of the run's 370, the same decks at the same corner, line for line (their logs
  the same to the byte in the run of commit 5554fab).
- So the work of today's rows is about 300 CPU-minutes of this machine even without the repeats,
  and 200 would need a third of it gone: fewer time steps on the loop's transistor run (50 a
  16 GHz cycle now; at 40 lock_ppm read 66 ppm at typ, notes/loop-step-1p5625.md), fewer corners or samples (the locked limits name them), or shorter
  oscillator points (each one tried moved a row's printed digit). On a machine of 2 cores the
  run needs about 185 minutes, past CI's 120.
