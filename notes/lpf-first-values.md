# The first loop filter gave twice the bandwidth

**What failed.** The first filter values (R1 1.5 kohm, C1 10 pF, C2 0.6 pF) closed the
behavioural development loop (benches/dev/loop_behav.sp) at about 84 MHz, above the
specification's 30 to 50 MHz.

**Cause.** They were set from hoped block gains: a detector gm of 1 mS behind a track-and-hold
that passes 0.7 of the tank, and Kvco of 400 MHz/V. The transistor sspd passes only 0.62 x 0.246
of the tank to its hold nodes (Kpd 3.4e-5 A/rad at typ, benches/sspd/sspd_gain.sp), and the oscillator
bench measured 555 MHz/V near 16 GHz.

**Fix.** circuits/lpf.spice is designed from the measured Kpd and Kvco with the equations in its
header (crossover 40 MHz, zero and pole a factor 5 either side): R1 2.21 kohm, C1 9.0 pF,
C2 0.32 pF plus about 50 fF already on vctl. The behavioural deck now carries the measured
figures. The model rows (bandwidth, phase margin) still wait for the loop model.
