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

**Runs.** See the figures below (filled from the runs named there).
