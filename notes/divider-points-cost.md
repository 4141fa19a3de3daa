# model bench: the divider points' CPU cut to about a quarter

What cost too much: each divider point of the bench `model` (row helper_range, figure
model.fb_fmax_ghz) cost about 580 s of CPU in the clean-clone CI run of commit e861a4a (583 / 1673
/ 631 s at typ / slow / fast; at slow 12.0 GHz fails and 10.5 and 9.0 GHz run after it). A point
is 11.5 fb periods (5 of settling, 6.5 checked) at a fixed step of 1/50 of the source period,
0.83 ps at 12.0 GHz: 18 400 steps, about 22 ms a step on the machine below.

How it was measured: benches/model.sp filled in as benches/model.sh fills it, on the header and
netlist of that CI run (copied to build/h-div/ref/CORNER), run by hand, one or two ngspice at a
time beside other work on a machine of 8 cores (load 5 to 7); CPU = user + sys of the ngspice
process (bash's time, as benches/lib/ngspice.sh takes it). Each run's folder holds its deck, log,
.cpu and the stage traces (model-F10-chain.txt, with the three supply currents added for the
reading below). Figures are from the schematic.

## The ideas, each measured

| run (build/h-div/) | deck | CPU s | result, worst_period_err, i_hdiv4_ma, i_cml2cmos_ua, i_tspc4_ua |
|---|---|---|---|
| base-typ-120 | before | 400.2 | pass 0.088976 2.31897 381.482 84.3362 |
| fc-typ-120 | fcount stand-in | 118.1 | pass 0.088976 2.31897 381.482 84.3362 |
| step-typ-120 | step 1.25 ps | 260.3 | pass 0.089096 2.31895 381.476 84.3373 |
| fcstep-typ-120 | stand-in + step | 86.8 | pass 0.089096 2.31895 381.476 84.3373 |
| new1-typ-120 | stand-in + step + run in parts (the deck now) | 88.2 | pass 0.089072 2.31896 381.485 84.3373 |

1. fcount's idle flops (taken). The deck carried the whole fcount on fbhf, idle (en = clr = 0),
   448 MOS against about 200 transistors in the rest of the deck, and every one is evaluated at
   every step. With the prescaler held off its output p1b is held low (0.14 to 0.42 uV at the
   operating point) and nothing behind the clock buffer moves (the operating point has every flop
   low: s1, s2, c0 to c9 below 0.3 uV at all corners). The stand-in keeps the live part as in
   circuits/fcount.spice: the prescaler tspc2 (the clock pin's only devices) and its wire, the
   enable gate with its inputs at vss, the clock buffer with its wire and the input inverters of
   the three flops it clocks; 420 MOS go. Same figures to every printed digit and the same fb
   edges (to 0.0001 ps) at 0.30 of the CPU time (table). benches/params/chain.sp, the chain deck of
   the parameter file, keeps the whole fcount.
2. The step (taken). 1.25 ps, 50 steps a 16 GHz cycle, in place of 1/50 of the 24 GHz source's
   period: 12 267 steps in place of 18 400 at 12.0 GHz (at 10.5 and 9.0 GHz, 1.25 ps in place of
   0.95 and 1.11 ps); the deck keeps 1/50 of the source period where that is longer (8.0 GHz and
   below). 0.65 of the CPU time; worst_period_err +0.00012 at typ, currents within 0.002 %; the fb
   edges moved by at most 0.038 ps at typ (0.032 ps at fast, new1 against base).
3. The run in parts (taken). One transient, paused (ngspice's stop when / resume) once an fb
   period from 1.6 fb periods after the settling; at each pause the check of the part so far ends
   the run when the point has failed whatever follows (a period off 32 by more than 1/4 of a source
   period, an edge more than 32.25 source periods after the one before, or too little time left
   for the edges still to come, each at least 31.75 source periods after the one before). Each is
   a fail of the whole window's check too, so no verdict changes; a point that passes runs whole.
   The failing point at slow, 12.0 GHz, ends at 8.8 ns of 15.3 (52 s against 402 s before). On a
   passing point the pauses cost 1.4 s (within the runs' spread) and moved worst_period_err by
   0.00002 (new1 against fcstep).
   At its first pause ngspice prints "doAnalyses: Too many iterations without convergence" and
   "tran simulation interrupted" on stderr (later pauses: "pause requested"); the run resumes
   and its figures are those of the run without pauses, as above. No error pattern of
   benches/lib/ngspice.sh matches these lines.
4. Fewer settling periods (not taken). The stage traces of the runs before (base-*), read with
   the deck's check for settling counts of 1 to 5 fb periods (a reading in Python that gives the
   runs' printed worst_period_err to 0.0001 and currents to 0.01 %):
   - typ 12.0 GHz: fb divides from its first edge (1.08 ns); the first period is 32.275 source
     periods, then 31.90 to 32.09; pass from 1 period on, but worst_period_err 0.0960 with 1 to 3
     periods (the 31.904 period at 5.10 to 6.43 ns) against 0.0890 with 4 or 5, and i_hdiv4_ma
     falls over the run (2.358 over the window after 1 period, 2.319 after 5).
   - slow 10.5 GHz: fbhf misses edges until 3.6 ns, fb's first periods 32.70 and 31.82: with 1 or
     2 periods of settling the point fails (0.696), with 3 it passes at 0.185, with 4 and 5 at
     0.120.
   - slow 9.0 GHz: 1 period fails (0.477); 2 to 4 pass at 0.0936, 5 at 0.0829.
   - fast 12.0 GHz: pass from 1 period on, 0.0769 with 1 to 3, 0.0729 with 4 or 5.
   - slow 12.0 GHz fails at every count from 0.5 to 5 periods (below).
   So 1 or 2 would change slow's figure (10.5 GHz would fail, with 1 period 9.0 GHz too), and 4
   would save 9 % of a point at a 13 % higher worst_period_err at slow 9.0 GHz: the deck keeps 5.
5. The order of the points (left as it is). At slow, 12.0 GHz now ends after 52 s, and 10.5 and
   9.0 GHz then run side by side (99 and 108 s): the points' line takes about 160 s of wall time,
   no core waits for it, and each of its runs decides the figure (9.0 GHz is the check below
   10.5 GHz of the rule "the highest pass below the lowest fail"). 10.5 and 9.0 GHz beside
   12.0 GHz from the start would spend two runs at typ and fast, where 12.0 GHz passes.

## Before and after, per point (CPU s, same machine and load)

| corner | point | before: run, CPU, figures | after: run, CPU, figures |
|---|---|---|---|
| typ | 12.0 | base-typ-120, 400.2, pass 0.088976 2.31897 381.482 84.3362 | new1-typ-120, 88.2, pass 0.089072 2.31896 381.485 84.3373 |
| slow | 12.0 | base-slow-120, 401.5, fail (edges 4 to 6 missing) 0.15952 1.90837 235.785 51.1634 | new1-slow-120, 52.2, fail (no edge by 8.8 ns; the run ends there) 0 1.91133 229.424 18.9176 |
| slow | 10.5 | base-slow-105, 372.5, pass 0.120425 1.90841 249.693 69.789 | new1-slow-105, 98.6, pass 0.121034 1.9084 249.687 69.7922 |
| slow | 9.0 | base-slow-90, 385.4, pass 0.08294 1.90851 241.329 60.3651 | new1-slow-90, 108.0, pass 0.08294 1.90851 241.329 60.3655 |
| fast | 12.0 | base-fast-120, 425.7, pass 0.072944 2.88368 520.08 91.1981 | new1-fast-120, 127.8, pass 0.072968 2.88368 520.089 91.1995 |

The bench's own step 1 (benches/model.sh's point, upper_line side and fmax_decide, on the same
files) at slow, run flow2-slow: the same lines, fb_fmax_ghz 10.5, 48.7 + 97.4 + 111.1 s. The
8.0 GHz point (run only where no point above it passes; its step was 1.25 ps already) at typ
through point, run flow-typ-80: pass, worst_period_err 0.064896, 79.8 s (383 s at typ with the
whole fcount, when it ran at every corner: benches/model.sh's header).

Per corner: typ 400 -> 88 s, slow 1159 -> 259 s, fast 426 -> 128 s; fb_fmax_ghz 12.0 / 10.5 / 12.0
before and after. The before runs gave the CI run's printed figures to every digit (its CPU there
was 1.4 to 1.5 times these, at its load: 582, 565 / 547 / 559, 631 s); at that ratio a point now
costs about 75 to 190 s in CI. A failing point's printed figures are now those of the part that
it ran (the window from the settling to the pause at which it ended).

## Found: the slow 12.0 GHz fail is a late start

At slow 12.0 GHz the chain does not fail from speed: fbhf's periods are 8 source periods from
5.2 ns on, but cml2cmos's output swing grows slowly (0 to 0.60 V at 4 to 5 ns, 0 to 0.86 V at
7.3 to 8 ns, 0 to 0.97 V at 15 ns, vdd 1.14 V), and tspc4 gives no fb edge from 4.08 to 11.66 ns;
from there fb's periods are 32.14 and 32.16 source periods (build/h-div/base-slow-120, traces).
With five fb periods of settling (to 6.7 ns) the window sees only three edges, so the point
fails, and the figure at slow is 10.5 GHz. A longer settling might let 12.0 GHz pass at slow;
that changes the figure and was not run.
