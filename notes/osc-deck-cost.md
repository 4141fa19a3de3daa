# The oscillator decks' CPU: a direct operating point at fast, and what else was weighed

Topic: the CPU of benches/osc.sp (the bench osc, and phase 1 of the bench model's band tables,
which runs the same deck cut to the band edges) and of benches/params/bands.sp (the tables' 3 ns
points, phase 2), with every printed figure kept. Earlier history: notes/osc-op-cost.md (the OP
options tried: gminsteps, gminfactor, itl1) and notes/band-tables-points.md (the two phases).

## What it cost before

`signoff sim signoff/sspll.toml osc --corner C --out build/h-osc/before-C` (schematic blocks,
sspd extracted; load 5 to 6 on 8 cores): 573.9 / 523.7 / 1135.6 CPU-s at typ / slow / fast, 36 /
35 / 38 points, every oscpt line the same as the CI run of commit e861a4a. At typ and slow every
operating point converges by dynamic gmin stepping (noopiter: no direct iteration); at fast every
one fails dynamic and true gmin stepping and converges by source stepping. In the CI run (load
about 12) the bench model's band streams cost 930 / 1038 / 1834 s at typ / slow / fast, of which
phase 1 (osc.sp, 32 edge points in three streams osc-1..3) 745 / 801 / 1484 s and phase 2
(bands.sp, osc-bN) 183 / 235 / 346 s.

## Method

Dev decks: the CI run's own run.sp and cells.spice for each corner (build/h-osc/ref), the
`.option` and a `.nodeset` file swapped in by build/h-osc/dev/gen.py, run with the sign-off's
.spiceinit (one thread) by build/h-osc/dev/run.sh; CPU from /usr/bin/time. OP alone: the 6 points
codes 0, 7 and 15 at 0.25 and 0.95 V (op6-*, every node printed) or code 0 alone (op2-*),
compared node by node (dev/cmp.py) with the operating points of build/h-e/op-base-C (copied to
build/h-osc/ana). Tables: the named nodes (no device-internal `#` node) of a converged OP, 6
digits (ns-*.sp).

## The operating point

| table (.nodeset), no noopiter | typ | slow | fast |
|---|---|---|---|
| none, noopiter (the deck before) | 1686 iterations, 6 OPs, dynamic gmin | 4136, dynamic gmin | 12816: dynamic and true gmin fail, source stepping |
| 42 nodes nothing holds at DC (latch qh/ql, sampler dp/dn, hdiv4 internals), fast values (op-nsx-fast) | - | - | direct fails (NaN in the core's self-heating), then the same three steppings; 13422 iterations, 170 s |
| the same with the latch set to 0 / vdd (op2-l0-fast) | - | - | the same |
| all 673 named nodes, typ values (op6-all-C) | direct fails, 99 s | - | direct, 138 iterations, 4.1 s |
| 358: all but the hdiv4 internals and the thermal nodes (s8), typ values (op6-s8-C) | direct, 559 iterations, 22.1 s (base 11.8 to 15.7 s) | direct fails, 68.8 s (base 21.6 to 25.6 s) | direct, 240 iterations, 6.8 s |
| s8 with noopiter (op6-s8-nooi-C) | 1686, the same as base | - | dynamic gmin fails, true gmin converges, 260 s |
| s8 with the fast values of all (if8f, op2) | - | - | direct fails |
| s8, typ values but xld and xsspd from the fast OP (s8L, op6-s8L-fast) | - | - | direct, 186 iterations, 7.8 s; latch at its balanced 0.6185 V as before |
| s8, slow values, at slow (op6-s8own-slow) | - | direct fails, 130 s | - |

Smaller tables at fast (op2-sN-fast, code 0): xld alone, xld and the top-level nodes, xpul alone,
xv with xb and xl fail; xld with xpul and the top level (135 nodes) converge for code 0 but not
for every code (op6-s13-fast). The direct iteration is fragile here: the same table converges at
fast and not at typ or slow, and tables nearer the corner's own solution do no better. Without
noopiter a failed direct iteration costs far more CPU an iteration than gmin stepping (about
75 ms against 5 to 7 ms at slow), so a table that fails at a corner makes that corner dearer.

Fix in benches/osc.sp: the s8L table under `.if (vdd > 1.23)` (the fast corner alone), and the
control block turns noopiter off there (`option noopiter=0` for vdd above 1.23 V: the direct
iteration runs, op2-u-fast, 58 iterations for two OPs), so typ and slow keep the former `.option`
line, path and solution. A `.option` inside `.if` is not honoured (both branches' options took
effect, op2-if8t-fast). A first form left noopiter out of `.option` and set it from the control
block at typ and slow (the same iteration counts: op2-if8t2-typ and op2-base-typ both 492); the
scripts that take the deck's netlist with its `.option` line (benches/vco/osc_dev.sh, so
benches/datasheet/osc_stress.sh and osc_pushing.sh) would then have lost noopiter, hence the
final form. The committed table leaves out the 12 internal nodes of the drawn sampler's devices
(xsspd.x6.dt and the like), which signoff renames in its copy of the deck: ngspice warned
"Nodeset on non-existent node" and ignored them in build/h-osc/after-fast-t358, so the bench ran
without them; 346 nodes.

The solution at fast: every node within the solver's tolerance of the source-stepped one (thermal
nodes within 1 mK, dp/dn within 0.3 mV). With the typ table's latch (qh = 0, a stable state in
place of the balanced one) the bench read code 4 at 0.25 V and code 5 at 0.25 V 0.1 MHz high in
its first 15 points (build/h-osc/after-fast-try1, stopped); with s8L, four points to ten digits
(dev/p45-base-fast, p45-new-fast, one after the other): code 4 at 0.25 / 0.95 V -0.0002 /
-0.0035 MHz, code 5 at 0.25 / 0.95 V +0.0082 / -0.0042 MHz; CPU 162 s against 94 s for the four
points.

## Runs after (build/h-osc/after-C)

| corner | CPU s before / after | oscpt lines | figures |
|---|---|---|---|
| typ | 573.9 / 707.0 (the same path) | all 36 the same | the same |
| slow | 523.7 / 724.7 (first form, the same path) | all 35 the same | the same |
| fast | 1135.6 / 824.4 (686.5 with the 358-node table, after-fast-t358; 829.5 the first form, after-fast-try2; every line the same in the three) | 36 of 38 f the same; code 4 at 0.95 V 17.2748 -> 17.2747 GHz, code 5 at 0.25 V 16.6830 -> 16.6831 GHz; 6 amplitudes by 1e-5 V | the same (f_low 15.2844, f_high 18.0114, overlap 191.4, bands16 3, kvco16 458 / 592 / 517, vctl16 0.41402 / 0.67748 / 0.93087, amp_min 1.21499) |

CPU-s of one deck on this machine varied by up to 40 % with the hour's load: the typ and slow
decks on the same path took 707.0 and 724.7 s after against 573.9 and 523.7 s before, the same
fast deck in its three forms (every line the same) 829.5, 686.5 and 824.4 s within an hour.
Compared one after the other: 4 fast points 94 s with the .nodeset against 162 s without (p45);
the band streams' osc-1 deck at fast (codes 0, 3, 6, 9, 12, 15 at the edges, 12 points, the CI
run's deck and the same with the new osc.sp, build/h-osc/devs): 477.3 s before, 266.7 s after with
the first table (the two partly at the same time, -44 %) and 248.2 s with the committed one (the
same lines), every frequency the same, three amplitudes by 1e-5 V (as in the bench's fast run).
Scaled to the CI run's fast streams: phase 1 about 1484 x 0.56 = 830 s, with phase 2 (unchanged,
346 s) about 1180 s against 1834 s, about 64 % (about 61 % at the committed table's 248.2 s).

The two moved fast points are band edges of the model's fast tables (phase 1). In the CI run's
fast params.txt with both moved (build/h-osc/mdl), `sspll-model cold --fref 500e6 --fref 487.5e6
--fref 512.5e6` reads the same lock_us (2.8400 / 2.9128 / 2.7707 us) and bands at lock (11 / 14 /
8); the lock band's Kvco (band 11) takes neither point.

## bands.sp (phase 2, 3 ns points)

Its operating point at fast converges by dynamic gmin stepping already (the .ic on the core's
base and the hdiv4 stand-in), about 1 s of a 45 s point. With such a .nodeset and the direct
iteration (build/h-osc/devb/after-fast-osc-bN against before-fast-osc-bN, the CI run's decks):
b10 95.5 -> 95.7 s, b11 93.2 -> 90.6 s, b12 104.4 -> 103.0 s, every frequency the same. Not worth
the change: bands.sp is unchanged. Its cost is the 3 ns transient (the window of one whole
reference period).

## Weighed on the transient and not taken

6 points (codes 0, 7, 15 at the edges), typ, build/h-osc/dev/f6-*-typ against f6-base-typ (95.9 s):

| variant | CPU s | frequencies against the deck |
|---|---|---|
| fixed 1.25 ps step (50 steps a 16 GHz cycle) | 84.1 (-12 %) | -8.5, -9.3, -6.4, -6.7, -5.1, -5.3 MHz (trap's phase error) |
| 0.7 ns, window 0.3-0.7 ns | 87.0 (-9 %) | -0.2, -0.7, -0.2, -0.3, -0.3, -0.9 MHz |
| 0.7 ns, window 0.2-0.7 ns (as many cycles) | 89.3 (-7 %) | +0.1, -0.8, -0.5, -0.5, -1.4, -1.7 MHz |

Each moves f_low (band 15 at 0.25 V) past its printed 0.1 MHz, so none is kept. The 0.8 ns length
and its 0.3 ns settling stay as benches/osc.sp's header gives them.

## What is left

- typ and slow: each point there is about 16 s of transient and 1.5 to 4 s of gmin-stepped
  operating point, and no cut above keeps the transient within the digits, so neither reaches
  400 CPU-s a corner (574 / 524 s before on this machine, the same path after); fast neither
  (1135.6 -> 686.5 to 824.4 s here).
- The band streams: at fast about 64 % of before (phase 1 as the bench osc's fast deck, phase 2
  unchanged); at typ and slow unchanged. The 60 % aim is not reached.
- A direct operating point at typ and slow would need a table that converges there at every
  point for less CPU than gmin stepping; none of those tried did (the direct iteration meets a
  NaN in the transistors' self-heating from most starting points).
