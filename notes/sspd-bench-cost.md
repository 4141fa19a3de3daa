# sspd: the bench's cost, and the one cut that keeps its figures

**What was asked.** The sspd bench (benches/sspd.sp, row detector_gain of signoff/sspd.toml, the
drawn sampler's extracted layout) ran two passes of 12.6 ns at a 1 ps maximum step (12,860 time
points a pass), about 9.5 minutes of CPU a corner, nine copies of the extracted sspd at once. A
cheaper form must give the same kpd_ua_ps within 0.5 % and lock_dt_ps within 0.1 ps at typ and at
slow (slow reads 2.350 uA/ps against the row's 2.4).

**Probe runs.** The unchanged deck with one wrdata line after each pass's `run` (the tank pins,
the eight vctl currents, trk, pls, hp and hn of every copy), `signoff sim` on a copy of
signoff/sspd.toml at typ and at slow (build/sspd-probe-typ, build/sspd-probe-slow; 572 and 575 s
of CPU). The deck's figures: typ kpd 3.41297, lock_dt 49.4886, held 165.282, kick 2.303, pins
1200.39; slow 2.35006, 47.6647, 127.504, 2.155, 1200.68. A script (not committed; it repeats the
deck's arithmetic on the waveforms, within 0.04 % of the deck's kpd) then read the figures that a
lead-in of N-1 reference cycles and a window of W cycles would give. Pass 2 read on the pass-2
waveforms of the probe (its copies sit where the full pass 1 put them), pass 1 shown as the shift
of the crossing it hands to pass 2:

| N W (run length) | typ: kpd change, lock_dt change | slow: kpd, lock_dt | pass 1 crossing shift typ / slow | held_mv typ / slow |
|---|---|---|---|---|
| 5 2 (12.6 ns, the deck) | 0 | 0 | 0 | 165.27 / 127.50 |
| 6 1 | +0.24 %, +0.05 ps | +0.14 %, +0.007 | +0.04 / +0.007 ps | 166.47 / 127.84 |
| 5 1 (10.6 ns) | -0.24 %, -0.05 ps | -0.14 %, -0.006 | -0.04 / -0.006 ps | 165.27 / 127.50 |
| 4 2 (10.6 ns) | -0.59 %, -0.13 ps | -0.33 %, -0.020 | -0.11 / -0.019 ps | 163.60 / 126.96 |
| 4 1 (8.6 ns) | -0.94 %, -0.20 ps | -0.53 %, -0.033 | -0.17 / -0.031 ps | 163.60 / 126.96 |
| 3 2 (8.6 ns) | -1.57 %, -0.34 ps | -0.93 %, -0.074 | -0.29 / -0.070 ps | 160.77 / 125.55 |
| 3 1 (6.6 ns) | -2.19 %, -0.47 ps | -1.32 %, -0.113 | -0.40 / -0.109 ps | 160.77 / 125.55 |
| 2 1 (4.6 ns) | -3.40 %, -1.03 ps | -0.08 %, -0.683 | -1.08 / -0.836 ps | 153.06 / 118.65 |

What it shows: the bench is not settled after 8 ns. At typ the mean currents and the held
difference still creep (held 163.6, 165.3, 166.5 mV at cycles 4, 5, 6), and kpd read over one
cycle rises about 0.5 % from cycle 5 to cycle 6; the deck's two-cycle window sits between them.
Any shorter lead-in for pass 2 moves kpd by more than the tolerance at typ (N = 4: -0.6 %).

Pass 1 only hands pass 2 its crossing and its amplitude. With the pass-2 currents fitted by a
polynomial (residual 1.4 nA typ, 0.03 nA slow), moving pass 2's grid of copies changes the
bracketing pair's slope by up to 0.3 % (typ) and 0.38 % (slow, at a shift of half a spacing):
that much of kpd depends on where pass 1's crossing lands among the copies. A short pass 1 (N = 2
or 3) would therefore pass the tolerance only by chance of where its shift lands, and held_mv,
read in pass 1, would fall by 2.7 % (N = 3) to 7.4 % (N = 2) at typ.

Other cuts looked at: KLU for the nine copies (2 ns of pass 1 at typ, build/sspd-hand/short-typ-def
and -klu): 48.6 s against 50.1 s of CPU, not worth a change. Fewer coarse copies: with every
other copy of pass 1 (four points, 15.6 ps apart, worked out from the probe's currents) the
crossing lands 1.4 ps before or 1.0 ps after pass 2's lock point at typ, as far as four fine copies
would reach (+-1.5 ps), so pass 2 keeps its eight copies
and so does pass 1 (they are the same copies).

**Cut taken.** Both passes read one reference cycle, the fifth (N = 5, W = 1), and run 10.6 ns:
held_mv is read at the same instant as before, pass 1's crossing moves by 0.04 ps or less, and
kpd is read 1 ns earlier, on average, than before. kick_mv is read over the fifth cycle (2.306
against 2.303 mV at typ in the probe). 16 % less CPU.

**Runs of the deck as committed** (`signoff sim signoff/sspd.toml sspd --corner C -j 1 --out
build/sspd-C-a`; CPU with signoff's share, on a machine loaded about 16 on 8 cores, so higher than
alone):

| corner | kpd_ua_ps | lock_dt_ps | held_mv | kick_mv | pins_mv | CPU s |
|---|---|---|---|---|---|---|
| typ, before (probe) | 3.41297 | 49.4886 | 165.282 | 2.303 | 1200.39 | 572 |
| typ, after | 3.40400 (-0.26 %) | 49.4404 (-0.048 ps) | 165.282 | 2.305 | 1200.41 | 516 |
| slow, before (probe) | 2.35006 | 47.6647 | 127.504 | 2.155 | 1200.68 | 575 |
| slow, after | 2.34675 (-0.14 %) | 47.6588 (-0.006 ps) | 127.504 | 2.155 | 1200.66 | 482 |
| fast, before (probe) | 4.61953 | 52.6566 | 209.029 | 2.634 | 1199.78 | 555 |
| fast, after | 4.61058 (-0.19 %) | 52.6115 (-0.045 ps) | 209.029 | 2.631 | 1199.75 | 478 |

All three inside the tolerance (0.5 %, 0.1 ps), as the probes foretold (-0.27 %, -0.14 %, and
-0.23 % at fast from build/sspd-probe-fast). At slow
the row still misses (2.347 against 2.4; 2.350 before): the cut moves it 0.003 uA/ps, away from
the limit. The "before" CPU is the probe's, which also wrote its waveforms (about 10 MB a pass).
The CPU fell 10 % (typ), 16 % (slow) and 14 % (fast), about what 21.2 against 25.2 ns of transient
say; the machine's load moved during the runs.

What is left as it was: the lead-in of 8 ns. The drift it leaves (kpd about +0.5 % a cycle at
typ, +0.3 % at slow, from cycle 5 to cycle 6) means the figure is that of the fifth cycle, not a
settled one; the trend points to a higher settled figure at both corners (no longer run was made). Where pass 1's
crossing lands among the fine copies moves kpd by up to 0.3-0.4 % as well (above): both are
properties of the bench's definition that this cut keeps.
