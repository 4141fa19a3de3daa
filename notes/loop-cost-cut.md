# Loop bench: the transistor run and its side run made cheaper

**Aim.** The sign-off's CI run has to fit 200 CPU-minutes; the loop bench was its largest part
(the CI run of commit 7b3088d: transistor runs 2424 / 2071 / 2304 s of CPU at typ / slow / fast,
97 202 time points of 60 reference cycles; the side run about 650 s a corner). Its cost is
devices times time points (the matrix load 85 % of the transient, 3.6 Newton iterations a point).

**Profile by block** (the typ deck, its first 3 ns: 2435 time points, 8670 Newton iterations in
every variant; CPU of the whole ngspice run, operating point included; runs three at a time in
build/h-loop/prof on a machine with 9 to 13 runnable processes on 8 cores, so that only runs of the
same batch compare; MOS counts of the deck's macro, 114 npn13G2 in all):

| deck (default solver unless KLU) | MOS | batch | CPU s |
|---|---|---|---|
| three views (pfd_off, fcount_off, lockdet_reads), as in CI | 526 | B / D | 98.0 / 115.0 |
| and retime_off | 448 | C | 88.0 |
| and cml2cmos_off | 508 | C | 103.5 |
| and tspc4_off | 494 | C | 101.7 |
| the six views | 398 | A / D | 74.2 / 86.9 |
| the six views, KLU | 398 | A / D | 77.5 / 88.1 |
| three views, KLU | 526 | A | operating point failed (34.3 s) |
| three views and retime_off, KLU | 448 | B | 81.2 |
| three views and cml2cmos_off, KLU | 508 | B | operating point failed (30.5 s) |

The six views take 24 % off (batch D), as their share of the MOS (128 of 526). KLU takes about
9 % off the transient (ngspice's transient analysis time 60.7 against 67.0 s in batch A, 101.2
against 111.7 s in batch D) and adds about 10 s to the operating point. Over the 3 ns every rising
crossing of tp - tn agreed within 0.0002 ps, vctl at 3 ns to every printed digit (0.521633 V) and
vddh's mean current (13.3989 mA); vdd's fell 3.4 uA with retime_off (0.9183 to 0.9149 mA: its
clocked flops' own draw, 0.004 mW), not with the other two. With the six views KLU's operating
point passed at typ, slow and fast (build/h-loop/op-*, 20 ps runs), so the deck no longer falls
back to the default solver at typ.

**Run shape.** The run used to start 14 to 16 ps early of lock (corner_delay_ps) and step at edge
16: 60 cycles. It now starts near lock (corner_loop_delay_ps = 450 / 458 / 542 ps, the old delay
less the starting error CI read) and steps at edge 6, then the same 24 cycles of the step's
response and 20 of window: 50 cycles, 81 100 time points. Measured (build/h-loop/try1-* and
sim-*, the same figures): the starting error 0.24 / 0.40 / 0.06 ps, but the sampler's start-up
from its operating point (its zero crossing some 5 ps early over its first cycles,
notes/agreement-sampler-startup.md) pulls the oscillator early to -5.3 / -2.6 / -3.3 ps at edges
3 to 5, and the step comes at -4.6 / -2.6 / -1.3 ps (pre_step_dev_ps 5.28 / 2.58 / 3.26 against
2.41 / 2.43 / 0.59). The error's jump at the step edge is 13.1 / 12.1 / 12.8 ps. What moved:
- lock_ppm 0.0145 / 8.76 / 0.955 -> 1.24 / 12.74 / 0.65: the window reads the step's own tail;
  the old start's tail had the other sign and took part of it away. The loop model gives 11 / 13
  / 4 ppm for a 12 ps step with the window 24 cycles after it; slow's 12.7 ppm is that tail.
- spur_dbc -44.60 / -43.82 / -44.36 -> -44.47 / -43.86 / -44.32; power_mw 33.45 -> 33.44
  (retime_off, above).
- ld_reads_step 6 -> 5 (the 24 cycles from the step now hold 5 rising clk125 edges with three reads
  behind them), ld_out_step 2 -> 1 at every corner (the step lands at +8.5 / +9.5 / +11.5 ps from
  the start's pull, past the window's upper edge for one read): row lockdet_step still met, at its
  limit.
- step_err_pct 25.28 / 35.28 / 24.78 -> 29.30 / 20.68 / 21.56 %: at typ and slow the largest
  difference is at the step edge itself (3.5 / 2.5 ps: the transistors start from the start's pull,
  the model from its lock), and the model's filter starts at the transistors' vctl over the 4
  cycles before the step, 13 mV under their lock at typ. A later step would take the start's pull
  out at some cycles more; the pull does not depend on the starting phase (the sampler's own
  start-up), so a preset cannot.

**Side run.** benches/model-params.sh --step-only (the sampler, the filter and the band; no block
decks) and the vctl load deck cut from 7 to 6.6 ns (the figure's last period ends by 6.53 ns: the
same 2.1656e-13 F from both at typ, build/h-loop/vl). The vctl load deck takes the six views too:
216.6 fF at typ against 216.1 fF with the three views and the old reference delay (vold, 7 ns),
within the 2.6 to 2.9 fF rms spread of its periods before the step. Side runs of the final runs:
about 730 / 792 / 727 s (sspd-char.sh 274 / 266 / 272 s, the band's osc deck 240 / 327 / 272 s).
An edit of model-params.sh while a side run read it broke one run ("sd: unbound variable" from
a line of the new text); the bench now reads the script whole before it runs it.

**Cost, measured.** The final runs (signoff sim, build/h-loop/sim-typ, -slow, -fast, side by side,
typ's side run beside, slow's and fast's after, with 11 to 14 runnable processes on the machine):
cpu_s 2935 / 2988 / 3119 s, the transistor runs 2204 / 2195 / 2391 s (try1, the same deck). This
machine was slower than CI's: the old deck's first 20 ns took 705 s (16 140 points, 43.7 ms a
point) and the new deck's 492 s (16 142 points), one after the other (build/h-loop/cmp): a
ratio of 0.70 a point, 0.58 for the whole run with 50 cycles in place of 60. At CI's rate (the old
deck's 2424 s for 97 202 points at typ) the transistor run is about 1400 s at typ, the side run
about 420 to 450 s.
