# A coarser time step for the loop bench moved its lock figures past their limits

**What was tried.** The loop bench's transistor run is most of the sign-off's cost (the whole
macro for 60 reference cycles at a fixed 1.25 ps step, 50 steps a 16 GHz cycle). To cut it by a
fifth, the same bench ran at typ with a 1.5625 ps step (40 steps a cycle), beside a run at the
bench's 1.25 ps, both `signoff sim signoff/sspll.toml loop --corner typ` on commit f108a61 in two
worktrees of this session, the coarser one with LOOP_STEP_PS=1.5625 (benches/loop.sh reads it).

| figure | 1.25 ps | 1.5625 ps |
|---|---|---|
| lock_ppm (limit 20) | 14.213 | 66.022 |
| spur_dbc | -47.234 | -49.009 |
| power_mw | 33.904 | 33.906 |
| phase_err0_ps | 14.095 | 12.945 |
| pre_step_dev_ps | 2.814 | 7.107 |
| step_settle_ns | 40 | 88 |
| phase_dev_ps | 0.409 | 1.583 |
| step_err_pct | 43.51 | 76.71 |
| time points / ngspice analysis time | 97 206 / 2090 s | 77 956 / 1666 s |

The 1.25 ps run gave the clean-clone CI run's figures of commit 7dd083b to the digit.

**Cause.** Trapezoidal integration lowers an LC oscillator's frequency by about (w h)^2 / 12: 0.13 %
at 1.25 ps and 0.20 % at 1.5625 ps, about 11 MHz more at 16 GHz. The loop takes that up with vctl,
about 16 mV at the band's slope, so the preset control voltage (benches/corners.sh, made from
runs at 1.25 ps) no longer sits where the loop settles: the start has a larger tail (7.1 ps at
the step against 2.8) and the step's response is still moving in the window, so lock_ppm reads
66 ppm. The presets would have to be made again at the coarser step, and the model's band tables
(1 ps points) would sit further from the transistors' own frequency.

**Fix.** None taken: the bench keeps 1.25 ps. A fifth of the loop's cost is not worth new presets
and a larger numerical offset between the bench and the model's tables.
