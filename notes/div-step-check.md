# div: the bench's step and window made coarser, and the check that allows it

**What was wrong.** The div bench (benches/div.sp; rows quadrature and duty, 20 mismatch samples at
each of typ, slow and fast) ran 4.2 ns at a fixed 0.3125 ps step (13440 steps), about an hour of one
core for its 60 runs, too much of the sign-off's 200 CPU-minutes.

**Change.** A fixed 1 ps step (62.5 steps an input cycle, 125 an output cycle) and a run of 3.2 ns:
the post step leaves out 16 output cycles (2 ns) in place of 24 and averages the next 8 as before
(`--settle 16 --cycles 8` in signoff/sspll.toml); the deck's own figures are read from 2 ns to the
end, 1.2 ns as before. 3200 steps a run. Corners, samples, seeds, devices, loads and drive are
unchanged. A 1.25 ps step is not possible: sspll-measure refuses a step above 1/100 of the output
period (it read 1.249996e-10 s).

**Check.** The acceptance: one sample at both forms must agree within 0.1 deg in quad_err_deg and
0.1 % in duty_pct. Sample 14 at slow is the worst of the rows' 20 there (2.647 deg with the old
deck, notes/div-mismatch-quadrature.md). Hand runs of the deck made by `signoff sim` (seed and
step changed in its run.sp, 4.2 ns, both windows read from the same waveform; build/div-hand/):

| slow, sample 14 | quad_err_deg after 24 / 16 cycles | duty_pct after 24 / 16 cycles | CPU s |
|---|---|---|---|
| 0.3125 ps (slow-s14-0.3125p) | 2.6470 / 2.6561 | 50.3251 / 50.3247 | 125.0 |
| 0.625 ps (slow-s14-0.625p) | 2.6472 / 2.6570 | 50.3275 / 50.3271 | 69.7 |
| 1 ps (slow-s14-1p) | 2.6225 / 2.6319 | 50.3263 / 50.3260 | 46.4 |

Slow, sample 2: 1.4536 deg, 49.6574 % at 0.3125 ps after 24 cycles (`signoff sim ... --samples 2`,
build/div-slow-s2-p3125, 121 s of CPU a run), against 1.4581 / 1.4382 deg and 49.6568 / 49.6575 %
at 1 ps after 24 / 16 cycles (build/div-hand/slow-s2-1p, 40.5 s). At typ, sample 14 (the worst
at typ too): 1.9233 / 1.9305 deg and 50.2382 % at 0.3125 ps after 24 / 16 cycles
(build/div-hand/typ-s14-0.3125p, 98.4 s of CPU), 1.9505 deg and 50.2404 % with the new deck itself
(1 ps, 3.2 ns, 16 cycles; build/div-hand/typ-s14-1p-3.2n, 28.7 s). The largest moves: the
step 0.025 deg and 0.001 %, the window 0.02 deg and 0.001 %, together -0.015 deg (slow, sample
14), -0.015 deg (slow, sample 2) and +0.027 deg (typ, sample 14): within the acceptance, a quarter
of it or less. The deck's own figures at slow, sample 14, old deck (0.3125 ps, 3 to 4.2 ns) against
the new (1 ps, 2 to 3.2 ns; build/div-slow-final): sw_i_v 0.8975 / 0.8974 V, i_div2_ma 3.8799 /
3.8774, i_bufi_ma 2.0908 / 2.0908, p_div_mw 19.007 / 19.001, cin_ls_ff 26.24 / 26.26.

**Final run.** `signoff sim signoff/sspll.toml div --corner slow -j 1 --out build/div-slow-final`
with the new deck, the row's 20 samples: worst quad_err_deg 2.6319 (sample 14; 2.647 before),
2.3600 (16; 2.368) and 2.1727 (6; 2.134) over 2, as before (3 of 20: the row still misses at
slow); duty_pct 49.630 - 50.459 (49.63 - 50.46 before). 716.9 s of CPU for the 20 runs with
signoff itself (35.8 s a run), against about 121 s a run for the old deck measured on the same
loaded machine (build/div-slow-s2-p3125; 75-81 s a run on a quieter one, as the old header said).

**KLU, tried and not taken.** With `.option method=trap klu` the same deck (slow, sample 14, 1 ps,
4.2 ns) took 27.1 s of CPU against 38.3 s with the default solver, run one after the other
(build/div-hand/slow-s14-1p-ab-klu, -ab-nok), every figure equal to its last printed digit. But
the row's 20 samples at slow with KLU (build/div-slow-final-klu) lost sample 7: "Transient op
failed, timestep too small" after gmin stepping (the divider's balanced operating point,
notes/div-bench-op.md); the default solver converges there. A run that fails is a failed row, so
the deck keeps the default solver.

**Cost.** CPU of one run with signoff's share, on this machine while it carried a load of about 16
on 8 cores (so higher than alone):

| corner | old deck (0.3125 ps, 4.2 ns) | new deck (1 ps, 3.2 ns) |
|---|---|---|
| slow | 121 s (build/div-slow-s2-p3125, 2 samples), 125 s (sample 14 by hand) | 35.8 s (build/div-slow-final, 20 samples) |
| typ | 98 s (sample 14 by hand) | 25.1 s, 31.7 s (build/div-typ-final2, build/div-typ-final, 2 samples each), 28.7 s (sample 14 by hand) |
| fast | not run | 32.5 s (build/div-fast-final, 2 samples) |

About 30 CPU-minutes for the 60 runs on the loaded machine; the old deck's hour on a quieter one
(46-47 s typ, 75-81 s slow) scales to about 20 minutes. At fast, sample 2 (the worst there with
the old deck, 1.609 deg, notes/div-mismatch-quadrature.md) reads 1.5808 deg with the new one.

**A shorter settling count does not hold.** Could the deck end 1 ns sooner, with 8 output cycles
of settling in place of 16? The 20 samples at slow of the present deck (`signoff sim
signoff/sspll.toml div --corner slow --samples 20 -j 2 --out build/div-slow`, 359 CPU-seconds in
all on this session's machine, 18 s a sample), each measured again by `sspll-measure div` with
`--settle 8` and `--settle 4` (8 cycles measured each time): the quadrature error moves by up to
0.156 degree at 8 (sample 2: 1.4382 at 16, 1.2822 at 8) and 0.45 at 4, and the worst sample (14)
reads 2.6319 / 2.6843 / 2.7660. The outputs are still settling after 8 cycles (hdiv4's start on
I and the cmlbufs' common mode), so the deck keeps its 16 and its 3.2 ns.
