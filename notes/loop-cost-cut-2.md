# Loop bench: the held-off hdiv4 and the idle helper pump by views, the band's points cut

**Aim.** The loop bench was still the sign-off's largest part: in the clean-clone CI run of commit
e861a4a, cpu_s 2541 / 2548 / 2674 s at typ / slow / fast, of which the transistor run 1927 / 1872 /
2044 s (81 100 time points at 1.25 ps, about 24 ms a point, the matrix load most of it) and the
side run 613 / 675 / 629 s (sspd-char.sh 250 s at typ, the band's four or five 3 ns points 216 /
271 / 224 s, the vctl load deck about 146 s). The aim was 15 % off the transistor run and 30 % off
the side run, every figure the same to its printed digits or its move explained.

**What the deck still carried idle.** The two hdiv4 are off in the loop run (the helper's with
en = fll_en = 0, its Q twin with en at vss): 74 of the deck's 114 npn13G2, with 36 rppd and 18 MOS,
of which only the input followers see anything move. The helper pump fllcp is off (fcp_en = 0,
hold = 0, up = dn = 0): 55 MOS, 42 of them in eight kit cells that only hold its switch gates.

**Views (benches/views.spice).**
- hdiv4_off: the input followers with their off sinks, the input pins' and follower outputs'
  wire and the two output loads, as benches/params/bands.sp has them (notes/hdiv4-standin-bands.md).
  Its load on each input at 8 GHz (a scratch deck in build/h-loop2/cin: the block and the view side
  by side on sources at div2's DC level, differential small-signal and a 0.235 V sine):
  5.716 / 6.217 / 5.237 fF against 5.804 / 6.324 / 5.305 fF at typ / slow / fast, 1.5 % less (the
  four clock-pair bases behind the followers reach the input only through their floating emitter
  nodes: 1 fF more on each follower output adds 0.014 fF at the input). Trimmed by 0.088 fF on each
  input (scratch T3) the start moved the same as without the trim, so the trim was not taken.
  Off-state draw from vddh 0.016 nA against 0.11 nA.
- fllcp_off: every device on vctl and every device that holds their nodes on transistors (the
  switches, the mirror outputs under them, the bias with both cap_cmim, the hold divider), the
  enable gate a kit cell; the seven cells that drive the switch gates and the hold pmos by 10 kohm
  to their off levels. Tied straight to the rails (prof/F3), or by 10 kohm with the enable gate's
  output held by a resistor too (F2op), or without the unused mirror branch (F4op), KLU's operating point
  failed at typ (singular matrix at a varactor's resistor, the trap of notes/loop-op-klu.md); the
  form kept passed at typ, slow and fast (build/h-loop2/prof/F3op, F3op-slow, -fast, and with the
  final views.spice opfin-slow, -fast; 20 ps runs).

**Profile** (the deck's first 3 ns, 2436 time points at typ; CPU user + sys of the whole ngspice run with
its operating point; pairs run side by side on a machine loaded with 5 to 7 runs; run folders in
build/h-loop2/prof):

| deck | batch | CPU s | transient s | its load s |
|---|---|---|---|---|
| six views (the CI deck) | 1 | 60.1 | 46.0 | 39.0 |
| and hdiv4_off | 1 | 46.1 | 35.7 | 31.0 |
| and hdiv4_off | 2 | 46.2 | 36.2 | 31.4 |
| and hdiv4_off, fllcp_off (the new deck) | 2 | 46.2 | 32.9 | 28.4 |
| six views, then the new deck twice, then six views (one at a time, beside the bench's own run) | 3 | 51.0 / 39.8 / 39.0 / 51.3 | 39.0 / 30.7 / 30.1 / 39.8 | 33.1 / 26.6 / 26.0 / 33.9 |
| slow: six views / the new deck, side by side | 4 | 51.4 / 34.9 | 45.8 / 31.0 | 38.8 / 26.9 |
| fast: six views / the new deck, side by side | 5 | 62.8 / 48.2 | 49.1 / 38.9 | 42.1 / 33.9 |

Batch 3 (pA1, pN1, pN2, pA2, the new deck with the final views.spice alone) gives the cut: 23 % of
the transient (30.4 against 39.4 s) and of the whole segment (39.4 against 51.2 s); batches 1 and 2
read 22 % for hdiv4_off and 9 % of what is left for fllcp_off; slow and fast (sA-CORNER,
sN-CORNER) 32 and 21 % of the transient. Over those 3 ns the new deck's crossings of tp - tn lie
0.13 / 0.12 / 0.14 ps at most from the CI deck's at typ / slow / fast (the start, below).

The operating point with fllcp_off took 11.6 s against 8.7 s; over a whole run the transient is
all but the whole cost.

**What the views move.** Over the 3 ns every deck's crossings of tp - tn agreed with the CI deck's
within 0.01 ps over the first three carrier cycles, then moved by 0.1 to 0.2 ps while the oscillator grows
from its kick and the first reference edge's sampler kick meets a tank at a fifth of its amplitude
(0.45 to 0.6 ns): -0.19 ps with hdiv4_off, +0.14 ps with stage 1 of both hdiv4 whole and stage 2 by
its followers (S3), +0.09 ps more with fllcp_off, whose kept devices are all that vctl sees; after
that each difference stays and the loop pulls it in (vctl 0.7 mV apart at 3 ns). Deck changes with
no electrical effect (a floating node, a 1e12 ohm resistor on a held node: A3x, A3y) gave the same
crossings to 0.00001 ps, so these moves are the start's sensitivity to a change of the circuit
while its amplitude is small, not a load the views leave out; the band tables' 3 ns points (read
from 1 ns on) agreed within 0.1 MHz with the follower stand-in (notes/hdiv4-standin-bands.md). The
figures that read the start (phase_err0_ps at the first edge, pre_step_dev_ps) move with it; those
read 24 cycles after the step move by what is left of it. The bench at typ with the new deck
(signoff sim, build/h-loop2/sim-typ2) against the CI run of commit e861a4a, edge by edge: e at the
first edge 0.160 against 0.243 ps (-0.083), -0.014 to +0.011 ps at edges 3 to 5, +0.034 ps at the
step edge (8.518 against 8.484 ps), +0.042 ps two edges later, 0.0053 ps at most from edge 15 and under
0.001 ps from edge 30 on (the window is edges 30 to 50). Figures:

| figure | CI run (six views, the rule's points) | sim-typ2 (nine views, three points) |
|---|---|---|
| phase_err0_ps | 0.243 | 0.160 |
| pre_step_dev_ps | 5.280 | 5.269 |
| phase_step_ps | 13.056 | 13.064 |
| lock_ppm | 1.2402 | 1.2710 |
| f_osc_ghz | 16.0000198 | 16.0000203 |
| spur_dbc | -44.472 | -44.467 |
| power_mw | 33.4449 | 33.4451 |
| vctl load | 216.6 fF | 216.4 fF |
| step_err_pct | 29.30 | 29.01 |

and settle_ns 10, step_settle_ns 20, phase_dev_ps 0.028, ld_reads_final 5, ld_out_final 0,
ld_reads_step 5, ld_out_step 1 as before. lock_ppm reads the drift over the 40 ns window: 0.03 ppm
is 1.2 fs, the start's tail of 0.001 ps across it. step_err_pct is the model's 12 ps against the
transistors' first error at the step edge (3.481 against 3.515 ps). power_mw: vdd 1.162530 against
1.162531 mW, vddh 32.282521 against 32.282417 mW (+42 nA; the window's vctl is 0.536110 against
0.536062 V, 1.9 ppm of oscillator frequency, within the 0.1 MHz that the band tables' points read
with the follower stand-in; the stand-in draws 3.5 nA from vddh with the div2 output's swing
against the block's 4.8 nA, so its own draw is not it). Every row keeps its status (lock, spur,
power, the lock detector's three rows met; spur_stretch and agreement missed, as before).

**Side run.** `sspll-model step` reads the band's table only where its three runs take vctl (the
shifted table from the transistors' vctl before the step to the step's peak: 0.523 to 0.564 /
0.622 to 0.654 / 0.698 to 0.739 V at typ / slow / fast in the CI run) and at its 32 f_ref crossing
(the own-lock context run, 0.484 / 0.605 / 0.658 V on). The rule of bands.sp ran 0.25, 0.95, v1 and
v2 (and v3 at slow): the table over 0.4013 to 0.95 / 0.6019 to 0.7069 / 0.6368 to 0.95 V holds
every vctl read, so the bench now gives model-params.sh --points with those three points a corner
(the 0.25 V edge, and 0.95 V at slow, left out): the same segments, the same step_err_pct. The
points are the CI run's (as benches/loopgain.sh's are); the bench checks that every vctl of the
three model runs lies within their span and fails the agreement if not. The three points at typ
read the same frequencies and amplitudes to every printed digit (build/h-loop2/sim-typ). The vctl
load deck takes the new views with the loop's copy of the macro: 216.4 against 216.6 fF at typ
(within the 2.6 fF rms spread of its periods before the step; at typ the figure with no load at all
gives the same step_err_pct, at fast 0.2 fF is 0.003 points).

The sampler's table: the model reads e from the step's 12 to 13 ps down to its overshoot (-0.5 to
-2.2 ps), inside the walk's 2.5 ps steps to +-15 ps; the walk's three 5 ps steps each way (to
+-30 ps) are never read. They are three of sspd-char.sh's 21 reference cycles (about 14 % of its
250 s), and its lead-in's 10 cycles are its settling check; both are in benches/sspd-char.sh and
benches/model-params.sh, outside this bench, so they stay.

**Cost.** At typ in build/h-loop2/sim-typ2 (this machine, 5 to 8 runs on 8 cores): cpu_s
1338.2 s, the transistor run 1024.9 s (KLU; 81 071 time points, 292 072 iterations), the side run
312.3 s (sspd-char.sh 132.8 s, the band's three points 101.8 s, lpf 0.2 s, the vctl load deck about
77.5 s). This machine ran the CI run's sspd-char.sh deck (the same deck, the same table) in 132.8 s
against CI's 250.3 s, and the CI run's vctl load deck (build/h-loop2/vlold, the same 216.6 fF) in
95.9 s against the new one's 77.5 s (19 % less), so the whole run's figure is not comparable with
CI's; same-machine shares: the transistor run 23 % less (batch 3 above), the side run 14 % at typ
(364.6 s for the old side run at this machine's rates), and at CI's rates per part about 530 / 536 /
543 s against 613 / 675 / 629 s at typ / slow / fast (13 / 21 / 14 % less: slow drops two of its
five points). The transistor runs at CI's rate: about 1480 / 1440 / 1570 s against 1927 / 1872 /
2044 s.

**What is short of the aim.** The side run's 30 %: sspd-char.sh is 40 % of it and unchanged. Its
walk's three 5 ps steps (never read by the step) are 3 of its 21 cycles; cutting them for
--step-only (a change of benches/sspd-char.sh and of benches/model-params.sh's call) would take
about 14 % of 250 s, some 35 s a corner, to about 19 / 26 / 19 % for the whole side run. The rest
would have to come from the sampler deck's lead-in (10 cycles, its settling check) or the vctl load
deck's 4 ns before its step (the varactors' bias settling through 9.8 kohm), neither measured here.

**Other users of the loop's macro copy.** scripts/loop-presets runs this bench with the pump off, so
its presets now see the nine views; over the typ run the window's vctl moved 48 uV (1.9 ppm), far
under what a preset is read to (benches/corners.sh: 1 mV), so the presets stand. The datasheet
benches write their own decks from the whole macro and are not touched.

**A run lost.** The first signoff sim run of the new deck (build/h-loop2/sim-typ) ran its ngspice
decks to the end and then stopped in the bench's script ("ho: command not found"): the header of
benches/loop.sh was edited while bash was still reading the script, which bash reads as it goes.
Its transistor data gave the same figures as the rerun (build/h-loop2/sim-typ2, the file unedited
while it ran, its code the same as now).
