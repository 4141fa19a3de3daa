# lock_typ missed: a bad starting error and the filter's slow tail

**What failed.** The CI run of commit 2802817 (clean clone, `signoff run signoff/sspll.toml`,
2026-12-19, 61 minutes) gave lock_ppm 125.5 at typ, 140.2 at slow and 33.3 at fast against the
specification's 20 ppm (loop bench, 33 reference cycles, schematic). Power (33.9 mW at typ) and
spur (-47.9 / -51.0 / -44.7 dBc) were within their limits.

**Causes.**
1. The starting error was not the intended 12 ps: 24.7 ps at typ and 29.6 ps at slow (13.4 ps at
   fast), close to half a carrier period (31.25 ps), and both typ and slow slipped a cycle before
   they settled. benches/loop.sh set the reference delay from the oscillator's crossings as if
   the reference's mid-level came at the start of its PWL edge; it comes 25 ps later (half of the
   50 ps edge). The lock timings seen in the run (tank crossing after the reference's mid-level)
   were 50.5 ps at typ, about 37.5 ps at slow and 16.9 ps at fast.
2. Even from 13 ps (fast) the 33-cycle run is too short: after a 30 % overshoot the error returns
   within 1 ps by 26 ns, but the rest decays with R1 C1 (about 20 ns), and lock_ppm over the
   final 20 cycles reads that tail's slope (1.4 ps over 40 ns at fast, 33 ppm). The behavioural
   development loop (benches/dev/loop_behav.sp with each filter below, 33 cycles, about 13 ps
   start; build/sim/behav-sweep) shows the same:

   | crossover | zero/pole factor g | continuous phase margin | lock_ppm |
   |---|---|---|---|
   | 40 MHz | 3 / 4 / 5 / 6 / 8 | 53 / 62 / 67 / 71 / 76 deg | 24.0 / 32.8 / 32.4 / 29.4 / 22.8 |
   | 45 MHz | 3 / 4 / 5 / 6 / 8 | same | 10.9 / 23.4 / 26.0 / 25.2 / 21.1 |
   | 50 MHz | 3 / 4 / 5 / 6 / 8 | same | 4.9 / 16.7 / 20.7 / 21.3 / 19.2 |

   The present filter (40 MHz, g = 5) gives 32.4 there, as the transistors did at fast.
3. The presets of typ and fast were about 12 mV above the vctl at which the locked loop settled
   (typ 0.708 V against 0.6955 V, fast 0.613 against 0.5998 V; slow 0.588 against 0.5887 V), which
   adds a frequency step to the phase step and lengthens the tail.

   With the present filter and a 13 ps start, the behavioural loop's lock_ppm against the
   cycles in all (the final 20 measured; build/sim/behav-sweep/cyc) is 32.3 / 21.6 / 16.5 /
   12.6 / 8.5 / 3.4 ppm at 33 / 36 / 38 / 40 / 43 / 50 cycles.

**Fix (not yet run).** Count the half edge in the reference delay; take the presets from the
settled vctl of the run above; and lengthen the run (about 40 cycles for margin with g = 5 at
40 MHz, some 75 minutes a corner on transistors) or move the crossover up within the specification's
30 to 50 MHz with a wider g, checked against the phase-margin row once the loop model exists.
Each transistor run of 33 cycles costs about 60 minutes a corner, so the next run has to be
chosen with this table. lock_typ and lock_all stand in signoff/pending until then.

**Check of the start (6 reference cycles, not a bench run).** With the half edge counted and the
settled vctl as preset (typ band 8, 0.6955 V, delay 463 ps; slow band 4, 0.5887 V, 477 ps; fast
band 12, 0.5998 V, 474 ps; scripts/loop-by-hand with LOOP_CYCLES=6 and those LOOP_CODE, LOOP_VCTL
and REF_DELAY_PS) the oscillator's crossing came 38.7 / 25.0 / 28.4 ps after the first reference
edge, 11.8 / 12.5 / 11.5 ps from the lock timings above, and each corner moved toward lock with no
cycle slip over 12.6 ns (typ 53.7 ps at 12.5 ns, an overshoot of 3 ps; slow 37.1 ps, still rising;
fast 14.6 ps, an overshoot of 2 ps). benches/loop.sh still holds the presets of the CI run above.

**Outcome.** The fix was run with the bench at 1.25 ps (notes/loop-step-presets.md): presets made
at that step, the oscillator 12.5 ps early of its lock timing at the first edge, 50 cycles:
lock_ppm 2.81 / 4.66 / 2.00 at typ / slow / fast (build/me/final-*, schematic).
