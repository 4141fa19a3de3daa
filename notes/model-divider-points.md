# model bench: the divider search replaced by fixed points

What was too slow: the bench `model`'s divider search (row helper_range, figure
model.fb_fmax_ghz, limit at least 8.2 GHz) was a bisection on a 0.1 GHz grid from 8.0 to
12.0 GHz, run after the parameter file was made. In the clean-clone CI run of commit 7b3088d it
cost 648 / 2289 / 743 s of CPU at typ / slow / fast, figures 12.0 / 11.7 / 12.0 GHz. At slow the
12.0 GHz point failed, and the bisection's points (10.0, 11.0, 11.5, 11.7, 11.8 GHz after 8.0 and
12.0, by the bisection's rule) ran one after another, about 5 minutes each, alone on one core for about 40 minutes at the
end of the CI run while seven cores stood idle.

Cause: a bisection is serial by nature, and its points waited for the parameter file (step 2)
although nothing reads them.

Fix (benches/model.sh): fixed points. 8.0 GHz first (its traces give model-params.sh its
div_delay, MODEL_CHAIN_TRACE / MODEL_DECKS_AFTER, as before), 12.0 GHz beside it from the start of
the bench, and 10.5 and 9.0 GHz only if 12.0 GHz fails, in the same line. fb_fmax_ghz is the
highest pass below the lowest fail; a pass above a fail is printed and not counted; when 12.0 GHz
passes it is the figure and the points between are not run (the bisection assumed the same: the
chain divides below a point where it divides). If 8.0 GHz fails, 7.0, 6.0, 5.0 and 4.0 GHz run in
turn, as before. Each point's deck and check are the search's, unchanged (benches/model.sp: NSET 5,
NSET80 1, NEDGE 6, trap at 50 steps a source cycle), so each point passes or fails as it did in
the search. With MODEL_JOBS > 1 the points above 8.0 GHz run in a line of their own beside the
band streams, the lock detector's segments and the block decks, so they end before the parameter
file is made or beside the noise decks; no point runs alone at the end.

Figures, before (the search, CI run of commit 7b3088d) / after:

| corner | points run | fb_fmax_ghz | CPU of the points |
|---|---|---|---|
| typ | 8.0, 12.0 (both pass) / the same | 12.0 / 12.0 | 648 s / the same two decks |
| slow | 8.0, 12.0, 10.0, 11.0, 11.5, 11.7, 11.8 / 8.0, 12.0, 10.5, 9.0 | 11.7 / 10.5 | 2289 s / about 1260 s (estimate at CI's times) |
| fast | 8.0, 12.0 (both pass) / the same | 12.0 / 12.0 | 743 s / the same two decks |

At slow, the fixed points on a header and netlist made by hand as scripts/params-by-hand makes
them (the drawn sampler's extraction): the bench's own points (MODEL_JOBS = 1, stand-ins for
model-params.sh and model-noise.sh, scratch run folder build/h-b1/div-slow: 8.0, 12.0, 10.5 GHz)
and 9.0 GHz alone on the same deck (build/h-b1/pt-slow-90), on a machine of 8 cores loaded 7 to 13:

| point | result | worst_period_err | CPU s |
|---|---|---|---|
| 8.0 GHz | pass | 0.0787 | 427 |
| 12.0 GHz | fail (fb edges 4 to 6 after the settling missing) | 0.1595 | 664 |
| 10.5 GHz | pass | 0.1204 | 595 |
| 9.0 GHz | pass | 0.0829 | 641 |

Each point above 8.0 GHz costs about the same (1600 steps an fb period, 11.5 periods), so the
search's 2289 s at slow in the CI run (8.0 GHz and six points) put a point at about 340 s and
8.0 GHz at about 230 s there: the four points about 1260 s. In wall time the points' line at slow
is 12.0 GHz and then 10.5 and 9.0 GHz side by side, about 11 minutes from the bench's start at
CI's times, beside the band streams, instead of about 40 minutes alone after them.

The figure at slow falls from 11.7 to 10.5 GHz: the grid point below the search's figure that the
fixed points hold. The limit is 8.2 GHz; the row shows the limit met with 28 % to spare instead
of 43 %; the chain itself is unchanged.

Flow check: the bench with a stand-in ngspice (a point fails above a set frequency) and a
stand-in model-params.sh, MODEL_JOBS 4 and 1 (scratch run folders build/h-b1/flow-fake-j4, -j1):
with 12.0 GHz failing, 8.0 and 12.0 GHz ran at once, then 10.5 and 9.0 GHz side by side (one
after another with MODEL_JOBS 1); fb_fmax_ghz 10.5; the block decks waited for the 8.0 GHz
point's traces; a crashed point fails the figure (build/h-b1/flow-fake3); every pass/fail pattern of the rule (a pass
above a fail, 8.0 GHz failing, no pass at all) gave the figure and lines of the rule
(build/h-b1/unit/t.sh). The flow of the whole bench with the real
model-params.sh was not run.

## From the bench's header as it stood before commit 59da7f3

```
Why fixed points: the search that they replace (a bisection on a 0.1 GHz grid from 8.0 to
12.0 GHz) ran its points one after another after 12.0 GHz had failed, seven at slow in the CI run
of commit 7b3088d (2289 s of CPU, figure 11.7 GHz), the last of them alone at the end of the run;
the figure needs only to show the limit met with its margin, not the chain's own top to 0.1 GHz.
Each point's deck and check are the search's (the same counts), so each point passes or fails
as it did there. Figures: 12.0 / 10.5 / 12.0 GHz at typ / slow / fast. At typ and fast 12.0 GHz
passes (the CI run of commit 7b3088d, the same two decks). At slow (this bench's own points,
MODEL_JOBS = 1, with stand-ins for model-params.sh and model-noise.sh, run build/h-b1/div-slow;
9.0 GHz in build/h-b1/pt-slow-90, the same deck; a header and netlist made by hand as
scripts/params-by-hand makes them, the drawn sampler's extraction): 8.0 GHz passes
(worst_period_err 0.0787), 12.0 GHz fails (fb edges 4 to 6 after the settling missing, as in the
CI run), 10.5 GHz passes (0.1204), 9.0 GHz passes (0.0829): fb_fmax_ghz 10.5, the point below
the search's 11.7 GHz of the CI run of commit 7b3088d that the fixed points hold (the limit,
8.2 GHz, met with 28 % to spare instead of 43 %; the chain is unchanged).
Cost: 7.5 fb periods at 8.0 GHz and 11.5 at each other point, at 1600 steps each: 1 point when
12.0 GHz passes, 3 when it fails (4 where 8.0 GHz must run too; until the present version 8.0 GHz
ran at every corner, so 2 and 4). CPU in the CI run of commit 7b3088d (the search): 648 / 2289 /
743 s at typ / slow / fast; the points: the same two decks at typ and fast; at slow 427 + 664 +
595 + 641 s for 8.0, 12.0, 10.5 and 9.0 GHz on a machine of 8 cores loaded 7 to 13 (runs
above), where each point above 8.0 GHz costs about the same (the same steps), so about 230 +
3 x 340 = 1260 s at the CI run's times against its 2289 s for 8.0 GHz and six more. Before (runs
build/model-typ, build/model-slow, the search's 8.0 and 12.0 GHz points): 296 s of CPU at typ
(106 + 190 s), 290 s at slow (97 + 193 s) (the search with every point of 11.5 periods and the
whole pfd and held-off hdiv4: about 700 s at typ, build/hm-before-typ; notes/model-bench-cost.md).
Both points gave the baseline's figures: 12.0 GHz the same worst_period_err (0.089 typ, 0.12656
slow) and currents to the digit, 8.0 GHz 0.0648 / 0.0786 over its earlier window against
0.0590 / 0.0733 (the baseline's runs/model-typ, model-slow, fmax.err). The history of the points:
notes/model-divider-points.md.

```

## The divider points' check, as the bench model's header gave it (moved here to keep the header short)

```
# The divider points (benches/model.sp says why each load and stand-in): the real div2 driven by a
# differential sine at twice the phase frequency through 231 ohm a side (half the tank's parallel
# resistance), both cmlbufs into 30 fF, the held-off hdiv4 by its input followers, the chain
# loaded as in the macro (the pfd's fb divider, the live part of the idle fcount, the wires). The
# check, by counts: NSET = 5 fb periods of settling (1 at 8.0 GHz), then 6 rising fb crossings
# give 5 periods, each 32 source periods within 1/4 of one, and fb's full swing; trap at 1/50 of
# a source cycle but not below 1.25 ps; a failing point ends at its first sure miss. Five periods
# because at 12.0 GHz cml2cmos starts late (at slow fb's first two periods were 88 and 95 source
# periods), and fewer move slow's figures (notes/divider-points-cost.md). The points: 12.0 GHz
# (46 % above the specification's 8.2 GHz), and only where it fails 10.5 and 9.0 GHz; 8.0 GHz only
# where all three fail (then 7.0 down to 4.0 GHz); fb_fmax_ghz is the highest pass below the
# lowest fail.
```
