# The oscillator bench's operating points: what they cost, and the options tried

Topic: the operating point (OP) that benches/osc.sp computes at every point (no .ic, `.option
method=trap noinit noopiter`), and whether another OP option cuts its cost while every printed
`oscpt` line (code, vctl, f, amp) stays the same to its printed digits. Result: no option tried
keeps every line the same at all three corners and costs less, so benches/osc.sp and
benches/params/bands.sp are unchanged (bands.sp, with KLU and the hdiv4 stand-in, was not run).

## Method

A reduced copy of the deck, build/h-e/osc-base.sp: benches/osc.sp with `adapt = 0` and
`foreach cd 0 7 15`, so it runs 6 points (codes 0, 7 and 15 at vctl 0.25 and 0.95 V). Its two
`.include ../` lines point into the project. Only the `.option` line differs between the variants
(build/h-e/osc-VARIANT.sp). Schematic blocks, sspd extracted (build/extracted/sspd.spice), run by
benches/vco/osc_dev.sh with the deck's own control block (build/h-e/run.sh VARIANT CORNER, run
folder build/h-e/VARIANT-CORNER). CPU = user + sys of ngspice from /usr/bin/time, on a machine
loaded with 5 to 9 runs on 8 cores. The reduced base run at typ prints the same six lines as the
full typ run build/meas/osc, so the points do not depend on the points run before them.

The OP alone: the same decks with a control block that runs `op` at the same 6 points and prints
every node (build/h-e/ctrl-op.sp, runop.sh, folders build/h-e/op-VARIANT-CORNER). Then ngspice's
iteration count (`rusage totiter`), which does not depend on the machine's load (ctrl-it.sp,
runit.sh, folders build/h-e/it-VARIANT-CORNER).

## What the OP costs today (variant base)

| corner | whole point, CPU s (6 points) | OP alone, CPU s (6 OPs) | OP iterations (6 OPs) | OP path |
|---|---|---|---|---|
| typ  | 24.5 (147.2, base-typ)  | 2.0 to 2.6 (11.8 op-rep-typ, 15.7 op-base-typ; 10.9 it-base-typ) | 1686 | dynamic gmin stepping converges |
| slow | 26.1 (156.8, base-slow) | 3.6 to 4.3 (21.6 it-base-slow, 25.6 op-base-slow) | 4136 | dynamic gmin stepping converges |
| fast | 43.3 (260.0, base-fast) | 16.8 to 18.5 (100.6 it-base-fast, 111.2 op-base-fast) | 12816 | dynamic and true gmin stepping fail, then source stepping converges |

The OP is about a tenth of a point at typ, a sixth at slow and about two fifths at fast. The OP
figures include the netlist's parsing, about 2.2 s a run.

## The options tried

| variant | `.option` added | typ | slow | fast | lines against base |
|---|---|---|---|---|---|
| g0    | `gminsteps=0` (source stepping at once) | source stepping fails, the tran aborts (g0-typ) | not run | 160.9 s, 26.8 s a point; OP alone 7.3 s, 681 iterations | fast: point 1 the same, points 2 to 6 read 3.2 to 5.3 MHz higher |
| gs10  | `gminsteps=10` (spice3 gmin stepping) | spice3 gmin and source stepping fail, the tran aborts (gs10-typ, stopped) | not run | not run | no lines |
| g0s20 | `gminsteps=0 srcsteps=20` | source stepping fails (g0s20-typ, stopped) | not run | not run | no lines |
| i30   | `itl1=30` | 136.9 s; 1686 iterations | 153.4 s; 4136 iterations | 255.5 s; 12816 iterations | the same at all three; every OP node the same to 10 digits |
| gf100 | `gminfactor=100` | 153.9 s; 2062 iterations | 177.6 s; 5132 iterations | 157.1 s, 26.2 s a point; OP alone 8.4 s, 1176 iterations | typ: 3 lines move in the last digit (f +0.1 MHz at codes 0 and 15, 0.25 V; amp +1e-6 to +7e-6 at codes 7 and 15, 0.25 V); fast: one amp +1e-5 (code 15, 0.95 V); slow the same |

- `itl1=30` changes no iteration at any corner (the same counts: no gmin or source step ever
  takes 30 Newton iterations, converged or not), so it saves nothing; its CPU differences are
  the machine's load.
- Source stepping alone (`gminsteps=0`) is the cheapest OP at fast (113 iterations an OP against
  2136), but it fails at typ, and at fast it lands on another solution from the second point on:
  the sampler's pump nodes xsspd.dp/dn 0.164 V lower, the lock detector's front end xld.xfe.dp/dn
  83 mV lower, the held-off hdiv4 internals 30 to 65 mV lower (the tank nodes are the same). The
  likely cause: after the base's failed gmin steppings, source stepping starts afresh at each
  point; run at once, it starts from the former point's state (point 1 agrees with the base).
- `gminfactor=100` lets dynamic gmin stepping converge at fast (196 iterations an OP against 2136:
  40 % less CPU a point there) but costs 22 % and 24 % more iterations at typ and slow, and it moves
  printed digits at typ and fast: the tank nodes tp/tn of the OP are the same to 3e-10 V, but the nodes
  that the OP leaves nearly free differ: at typ the lock detector's front-end latch outputs
  xld.qh/ql sit at 1.2 V instead of 0 V and the sampler's xsspd.dp/dn move 0.2 to 1.1 mV; at fast
  the held-off hdiv4 internals move up to 2.2 mV and xsspd.dp/dn up to 0.25 mV. (At slow the
  latch flips too, at code 15, and no line moves: the latch alone does not decide the digits.)

## What the runs show of the deck

The OP of this deck is not unique in the nodes that nothing holds at DC: the lock detector's
front-end latch (xld.qh/ql: 0 V at typ in the base, 1.14 V at slow codes 0 and 7 and 0 V at code
15 there, 0.62 V, its balanced state, at fast), the sampler's pump nodes with the pump's tail off
(ss_en = 0) and the held-off hdiv4. Which solution the OP finds depends on the solver's path, and
the printed lines follow it in the last digit or two (up to 5 MHz at fast with source stepping
alone). Any OP option that changes the path can move printed digits; an option that keeps the
path (such as `itl1` above the largest step's count) saves nothing. A cut of the OP's cost at
fast therefore needs these nodes defined at DC (e.g. a nodeset on them, as the deck has on the
divider's outputs), checked against the full bench at the three corners, with the moved figures
stated in the header if any move.
