# Loop presets moved by the lock detector's tank load

**What changed.** The lock detector (circuits/lockdet.spice) sits on the tank beside the sampler
with 6.2 to 6.4 fF and about 80 uS a side (its load bench, benches/lockdet/load.sh, at the three
corners). Against a tank of about 500 fF a side at 16 GHz (coil.spice: 200 pH a side) that lowers
every band by about 0.6 %, some 100 MHz. The loop bench's former presets (band 8 at 0.821 V at typ,
4 at 0.696 V at slow, 12 at 0.733 V at fast) would then need the control voltage near or past the
top of its 0.25 to 0.95 V range at typ, where the oscillator's slope falls.

**Runs.** scripts/loop-presets at each corner (the pump off, 4 reference cycles, two control
voltages, the drawn sampler's extracted layout and the lock detector in the macro; run folders
build/presets/CORNER, 2026-12-20):

| corner | band | vctl A / B (V) | f (GHz) | kvco (MHz/V) | vctl16 (V) | cross0_ps at the former delay |
|---|---|---|---|---|---|---|
| typ | 7 | 0.5815 / 0.7012 | 15.95958 / 16.03241 | 608.4 | 0.6479 | 7.18 at 466 ps |
| slow | 3 | 0.5011 / 0.6206 | 15.95676 / 16.04098 | 704.8 | 0.5625 | 27.10 at 478 ps |
| fast | 11 | 0.6507 / 0.7503 | 15.96519 / 16.03262 | 677.0 | 0.7021 | 37.46 at 498 ps |

**Fix.** The presets move one band up in frequency at every corner, to the band that now holds
16.0 GHz nearest the middle of the control range: 7 / 3 / 11 at 0.648 / 0.563 / 0.702 V. The first
reference edge moves so that the oscillator starts about 14 ps early of the lock timing estimate
(corner_lock_ps, unchanged): 438 / 482 / 534 ps (the timing falls 1 ps a ps of delay). The lock
timing estimate itself was not remeasured; the loop bench measures its own starting error
(phase_err0_ps) and fails under 10 ps.

## Again, with the lock detector's dummy track-and-hold

**What was wrong besides.** The loop bench with the presets above (`signoff sim signoff/sspll.toml
loop --corner CORNER`, 2026-12-20, the loop deck's views) failed its own start check at typ and
fast: the starting error came out +10.53 ps at typ and +8.57 ps at fast, the sign of the step's
error (typ) and under 10 ps (fast), and -21.75 ps at slow. The delays above had been moved from
cross0_ps readings against the lock timing estimate corner_lock_ps, which lies 4.8 to 5.9 ps before
where those runs settled (54.27 / 42.57 / 19.58 ps against 49.46 / 36.63 / 15.67 ps), and their
cross0_ps at 438 / 482 / 534 ps came out 2.29 / 20.81 / 28.15 ps, not what a shift of 1 ps a ps
from the former delays predicted. Those runs also read the reference spur at -29.5 / -30.5 / -28.4
dBc (notes/lockdet-spur.md), whose fix, the dummy, raised the tank's mean load by 2.6 fF a side.

**Runs.** scripts/loop-presets with the dummy in the block (scratch run folders):

| corner | band | vctl A / B (V) | f (GHz) | kvco (MHz/V) | vctl16 (V) | cross0_ps at the delay |
|---|---|---|---|---|---|---|
| typ | 7 | 0.6507 / 0.7703 | 15.92781 / 16.00643 | 657.4 | 0.7605 | 3.07 at 438 ps |
| typ | 6 | 0.4611 / 0.5810 | 15.95649 / 16.04116 | 706.1 | 0.5227 | 6.06 at 438 ps |
| slow | 3 | 0.5609 / 0.6804 | 15.95741 / 16.03703 | 666.3 | 0.6248 | 21.96 at 482 ps |
| fast | 11 | 0.7012 / 0.8007 | 15.99647 / 16.05867 | 625.2 | 0.7069 | 28.94 at 534 ps |

**Fix.** Presets 6 / 3 / 11 at 0.523 / 0.625 / 0.707 V (typ moves to band 6, which holds 16.0
GHz 0.08 V from the middle of the range against band 7's 0.16 V), first reference edge at 465 /
474 / 556 ps: the oscillator about 13 ps early of the settled lock timings of those runs.
