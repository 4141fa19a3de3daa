# div and sspd benches: KLU for the divider, a three-copy fine pass for the sampler

**Why.** The sign-off must fit 200 CPU-minutes. The divider bench (benches/div.sp, rows
quadrature and duty, 20 fixed-seed samples at each of typ, slow and fast, 60 runs of 3200 fixed
1 ps steps) cost about 27 s of CPU a sample at typ (build/meas/div: 541 s for 20) and more at slow;
the sampler bench (benches/sspd.sp, row detector_gain of signoff/sspd.toml on the extracted
layout, nine copies of the sampler in two passes of 10.6 ns) about 460 s at typ (build/meas/sspd).
Each cut had to keep every printed figure (per sample for div) as it was.

## div: KLU, with an aid for its operating point

**Why KLU was out.** KLU took about 29 % less CPU with the same figures, but its operating point
failed at slow, sample 7 (notes/div-step-check.md). Operating-point runs of the deck that
`signoff sim` wrote (its header and cells, seed changed, `op` in place of the transient;
build/h-c/op/) show it again: with plain KLU 59 of the 60 samples converge and slow 7 fails
("singular matrix" at the held-off hdiv4's floating emitter nodes, xh4q.*, then dynamic and true
gmin stepping and source stepping fail, "Transient op failed, timestep too small"). The default
solver converges there in dynamic gmin stepping, to the operating point that KLU reaches with an
aid (v(ip) 2.1471713759 against 2.1471713772 V). Where KLU converges, its log keeps a few
"Warning: singular matrix" lines from the first iterations; they are warnings, and the run stands.

**Aids tried** (all 20 samples at slow unless said; "fails" = no operating point):

| options besides `method=trap klu` | result |
|---|---|
| none | slow 7 fails; typ and fast all converge |
| itl1=1000, srcsteps=100, gminsteps=100, pivtol=1e-20 (sample 7) | 7 still fails |
| pivrel=0.1 | 7 converges; 16 fails |
| pivrel=0.5, pivrel=1 (samples 7, 12, 16) | 16 fails (and 12 with pivrel=1) |
| noopiter | 7 fails |
| gminfactor=3 | 4 and 9 fail; with pivrel=0.1, 6 fails |
| gminfactor=5 | 20 fails |
| .nodeset of the 41 xh4q nets (slow sample 7's values) | slow all converge; typ 6, 9, 15 fail |
| .nodeset of div2's outputs at the balanced state | 9 at slow, 11 at typ fail |
| rshunt=1e12 | all 60 converge, but see below |
| gminfactor=2 | all 60 converge (one at fast only in true gmin stepping) |
| **gminfactor=20** | **all 60 converge, every one at once or in dynamic gmin stepping** |

rshunt (1 pS from every node to ground, in the transient too) is not an operating-point aid: the
20 slow samples with `klu rshunt=1e12` (build/h-c/div-rshunt-slow) moved quad_err_deg by up to
0.0017 deg (sample 1: 1.0519 to 1.0504) and duty_pct by up to 0.0003 %: the off hdiv4's floating
nodes take another bias and load Q otherwise. Not taken.

gminfactor sets only the step of dynamic gmin stepping (10 by default), so the operating point is
the same solution and the transient that of the default solver. The deck now has
`.option method=trap klu gminfactor=20`. Which factor passes is a matter of the iteration's path,
not a principle: a change of the circuits can break it again, as it broke the plain KLU deck; a
failed operating point fails the run loudly.

**Check: every sample against the old deck** (default solver; `signoff sim ... div --corner C
--samples 20 -j 1`; the old deck run through a copy of the configuration pointing at a copy of
the old deck, build/h-c/sspll-div-old.toml, so that the deck could change under it):

| corner | old runs | new runs | quad_err_deg, duty_pct, the deck's other figures |
|---|---|---|---|
| slow | build/h-c/div-old-slow | build/h-c/div-new-slow | all 20 samples equal in every printed digit |
| typ | build/meas/div | build/h-c/div-new-typ | all 20 samples equal in every printed digit |
| fast | build/h-c/div-old-fast | build/h-c/div-new-fast | equal but two figures by one unit of the last digit: sample 11 quad_err_deg 1.1884 -> 1.1885 (its spacings 91.1884, 89.1035, 90.5298, 89.1783 -> 91.1885, 89.1034, 90.5299, 89.1782 deg), sample 16 i_bufq_ma 2.39615 -> 2.39616 |

The last-digit moves are the two solvers' rounding (0.0001 deg is 0.03 fs at 8 GHz). The rows'
worst figures are unchanged: quad_err_deg 1.9505 (typ, sample 14), 2.6319 (slow, 14; 3 of 20
over 2, the known miss), 1.5808 (fast, 2); duty_pct 49.739-50.309, 49.630-50.459, 49.813-50.251 %.

**Cost** (CPU a sample with signoff's share, user + system, over the row's 20 samples; the machine
loaded about 10 to 11 on 8 cores, except build/meas/div; in brackets ngspice's own cpu_s):

| corner | old deck (default solver) | new deck (KLU, gminfactor=20) |
|---|---|---|
| slow | 38.7 s (38.4), build/h-c/div-old-slow | 26.8 s (26.6), build/h-c/div-new-slow: -31 % |
| typ | 27.1 s, build/meas/div (another load) | 28.1 s (27.8), build/h-c/div-new-typ |
| fast | 33.8 s (33.6), build/h-c/div-old-fast | 33.4 s (33.1), build/h-c/div-new-fast: -1 % |

The runs' spread on this machine is about +-15 % (21 to 33 s for the typ samples), so the two
solvers were also run one after the other on sample 1 with `rusage all` (build/h-c/hand/ab-*):
typ 31.4 -> 28.8 s, fast 36.9 -> 33.5 s, the same 11219 and 12592 Newton iterations over 3220
time points; slow sample 7: 39.2 -> 31.5 s (build/h-c/hand/slow7-def, slow7-klu; KLU with pivrel=0.1 there,
the same transient and figures). The devices'
evaluation (PSP, VBIC and r3_cmc for every iteration) is most of the CPU, the matrix solve 1 to
2 s of it, so the solver saves 8 to 9 % at typ and fast and about a fifth to a third at slow.
For the 60 runs: about 33 CPU-minutes before, 30 after.

## sspd: the fine pass on three copies

**What the fine pass reads.** Pass 2 places the eight copies 0.977 ps apart around pass 1's
crossing and reads kpd_ua_ps and lock_dt_ps from the one pair that brackets the crossing; the
pair's middle is pass 1's crossing, and at all three corners the lock point lands 0.05 to 0.11 ps
from it, between x3 and x4 (pair +-0.49 ps). The copies share only ideal sources, so each copy's
waveform is its own; x0's trk gives the timing reference of every dt.

**Cut.** Pass 2 keeps x0 (the reference, at its timing j = 0) and x3, x4; x1, x2, x5, x6, x7 and xq
are left out through `.if (fine == 0)` blocks and `alterparam fine = 1` before the reset (pass 1
runs with fine = 0, the same circuit in the same order as before, and gives the same figures to
the last digit). kick_mv is read in pass 1 (xq has no tank current, so its waveform is that of
pass 2). If pass 2 finds no crossing between x3 and x4, a pass 3 runs all eight copies at pass 2's
timings (fine = 0 again) and decides as the old pass 2 did.

**Figures** (extracted layout; `signoff sim signoff/sspd.toml sspd --corner C --out
build/h-c/sspd-C`):

| corner | kpd_ua_ps | lock_dt_ps | held_mv | kick_mv | pins_mv | CPU s (signoff share) |
|---|---|---|---|---|---|---|
| typ, before (build/meas/sspd) | 3.40400 | 49.4404 | 165.282 | 2.305 | 1200.41 | 462 |
| typ, after (build/h-c/sspd-typ) | 3.40396 | 49.4405 | 165.282 | 2.305 | 1200.40 | 338 |
| slow, before (build/sspd-slow-a, the deck's header) | 2.34675 | 47.6588 | 127.504 | 2.155 | 1200.66 | 482 |
| slow, after (build/h-c/sspd-slow) | 2.34663 | 47.6589 | 127.504 | 2.155 | 1200.62 | 332 |
| fast, before (build/sspd-fast-a, the deck's header) | 4.61058 | 52.6115 | 209.029 | 2.631 | 1199.75 | 478 |
| fast, after (build/h-c/sspd-fast) | 4.61068 | 52.6114 | 209.029 | 2.631 | 1199.92 | 304 |

The old deck on the same machine and load at typ (build/h-c/sspd-old-typ, through a copy of the
configuration pointing at a copy of the old deck): the same figures as build/meas/sspd, 552 s. So
the cut takes 39 % of the CPU off at typ (552 -> 338 s); slow and fast's "before" ran on a busier
machine. Over the three corners about 16 CPU-minutes (974 s) in place of about 27.

kpd_ua_ps moves by -0.001 %, -0.005 % and +0.002 % (3.404, 2.347, 4.611 to four digits as before;
slow still misses the row's 2.4, the known miss), lock_dt_ps by 0.1 fs, held_mv and kick_mv not at all.
The mean currents of x3 and x4 move by about 0.5 nA of 2 uA: the Newton iteration of each time
step runs until the whole circuit has converged, so a copy's solution depends on its neighbours to
within the iteration's tolerance. pins_mv, the mean amplitude over the pass's copies (a check of
the drive within 2 %, no row), is now over three copies in place of eight and moves by up to
0.17 mV (fast): the copies' peaks, read on the 1 ps grid, spread by about 1 mV.

**Pass 3 checked.** A copy of the deck with pass 2's grid moved by one spacing (build/h-c/sspd-fb.sp,
the crossing then between the grid's x2 and x3; build/h-c/sspd-fb-typ): pass 2 printed
"pass 2 found no crossing between x3 and x4; pass 3 runs all eight copies", pass 3 read
kpd_ua_ps 3.404 (the pair at the same timings as the old pass 2's x3, x4), lock_dt_ps 49.4314
(9 fs earlier: x0, one spacing later there, gives the reference, which is why pass 2 keeps x0 at
its own timing), held_mv and kick_mv as before, pins_mv 1200.45; 605 s of CPU for three passes.
