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
