# Loop bench: the agreement measured on a reference step from the settled loop

**What failed.** The loop bench compared the loop model with the transistors on the start from
the preset (band, vctl and a phase error of about 12.5 ps at the first reference edge), where every
block starts from its DC operating point. The sampler's and the oscillator's start-up set the
first edges there; the model's first pulses were scaled by start-up fractions from
benches/sspdchar/startup.sh (down to -0.82 of the settled current at slow), and step_err_pct read
25 / 43 / 11 % at typ / slow / fast with the drawn sampler (notes/agreement-sampler-startup.md):
a figure of the start-up, not of the loop.

**Change.** The run keeps the start from the preset with its phase error (phase_err0_ps, still
checked at 10 ps or more), lets it settle, then steps the reference's phase: every edge of the
reference PWL from edge 16 on comes 12 ps earlier, so that the oscillator lies 12 ps late, the
other way from the start's error. The model is compared on that step alone: it starts from its
own settled state (the filter at rest at its own lock voltage plus the transistors' settled vctl
before the step less their vctl over the final window; its phase at its own lock), takes the same
12 ps step, and step_err_pct is the largest |e_model - e_tran| over the edges from the step on, as
a percentage of the step. The run is 16 + 24 + 20 = 60 reference cycles (benches/loop.sh says why:
the start's settling, the lock tail that lock_ppm reads over the window after the step, the
window). The start-up fractions are no longer used, and benches/sspdchar/startup.sh is removed.
The model's C2 is now lpf_c2 plus the load on vctl that the bench measures at the corner
(benches/params/vctl-load.sp); the pump current's centroid, 292 ps later than the model's pulse at
typ, is left as a context figure (notes/agreement-sampler-startup.md, "The lag, traced").

**Runs.** `signoff sim signoff/sspll.toml loop --corner C -j 1 --out build/loop-C` for C = typ,
slow, fast, side by side (LOOP_SIDE=after: one ngspice a corner at a time), on the working tree of
commit 483bce9, drawn sampler (extracted), 60 cycles at 1.25 ps:

| corner | phase_err0_ps | settle_ns | pre_step_dev_ps | phase_step_ps | step_settle_ns | phase_dev_ps | lock_ppm | spur_dbc | power_mw |
|---|---|---|---|---|---|---|---|---|---|
| typ  | 14.095 | 30 | 2.814 | 11.774 | 40 | 0.409 | 14.21 | -47.23 | 33.90 |
| slow | 14.395 | 30 | 2.565 | 11.792 | 32 | 0.256 |  9.87 | -45.16 | 31.65 |
| fast | 15.876 | 20 | 0.439 | 12.068 | 16 | 0.048 |  1.28 | -44.71 | 40.93 |

(step_ps 12 at every corner.) The transistors' errors at each edge (edges.txt of each run folder,
build/loop-C/spec/loop/C/): the start overshoots by 2.9 / 2.7 / 3.9 ps at edges 10-11 / 10-11 / 7
and is still 2.2 / 1.9 / 0.4 ps off at edge 15, the edge before the step: at typ and slow the
start's tail had not settled at edge 16 (the earlier runs' 24 to 30 ns were to 1 ps, and the tail
after the overshoot decays over about 18 ns). That tail runs on under the step's response, which
starts from it; the model starts from its own lock, so about 2 ps of each corner's difference at
the first edges after the step is the start's tail (16 to 19 % of the step at typ and slow).
After the step the transistors take 40 / 32 / 16 ns to come within 1 ps; lock_ppm over the final
20 cycles (24 cycles after the step) reads 14.2 / 9.9 / 1.3 ppm, under the 20 ppm limit.

**The model against the transistors.** The runs printed step_err_pct = 62.09 / 34.98 / 24.68 %
(typ / slow / fast) with the model started at its own lock voltage plus the transistors' offset
from theirs (the bench of commit 483bce9; 62.58 / 39.54 / 32.53 % with lpf_c2 alone on vctl). The
oscillator bench's table runs at a 1 ps step and the loop at 1.25 ps, which lowers the frequency by
about 1000 to 1500 ppm: from its own lock voltage the model sits 37 / 21 / 40 mV below the
transistors' vctl, on another part of the band's curve. The bench now starts the model at the
transistors' vctl with the band's table shifted by a constant to lock at their vctl (-1055 /
-738 / -1477 ppm; sspll-model step --lock-vctl, commit de5cc87): on the same run folders and their
own parameter files, by hand with that script's commands, 43.52 / 29.18 / 22.82 % (largest
difference 5.22 ps at edge 5, 3.50 ps at edge 3, 2.74 ps at edge 2 after the step; per edge in
build/post-CORNER-model-step.txt), and with the pump's later charge as a diagnostic (`--x-td-ps
292`, the typ figure of notes/agreement-sampler-startup.md, at every corner) 42.40 / 27.40 /
19.36 %. The vctl loads measured in the runs' side runs: 193.7 / 202.1 / 206.6 fF. All three stay
over the 20 % limit (fast at 19.4 % only with the diagnostic delay). What is left of the difference at typ: the transistors slew after the step at
about 1.7 ps an edge (14.0 to 7.0 ps over edges 0 to 5), the model at 2.2 ps an edge, with about
the same rise of vctl (+43 mV against +40 mV at the peak); the transistors then take vctl 18 mV
below their lock voltage (edge 17 after the step) where the model returns to it without
undershoot. Band 8's table has four points (0.25, 0.762, 0.862, 0.95 V: the oscillator bench's
points), so between 0.762 and 0.862 V the model's slope is 456 MHz/V and above 0.862 V 179 MHz/V,
while the loop works from 0.835 to 0.88 V where the real curve bends; the slew gives the
transistors an effective 340 MHz/V or so there. The table's resolution and the undershoot of vctl
are the model's to close; neither is the start-up's. At typ and slow about 2 ps of the largest
difference is also the start's tail at the step (the transistors' error at the edge before it:
2.2 / 1.9 ps): a step at a later edge (the tail is under 0.5 ps from about edge 24 on) would take
it out, at some 16 cycles more (about a quarter more CPU).
