# Noise decks of the bench model (benches/model-noise.sh): its header's runs and diagnostics

The parts of benches/model-noise.sh's header that it held until commit 5554fab, cut from it (the header keeps what the script runs, the reasons for its counts and the figures of the CI run of commit 5554fab): the runs behind the kick count and the phase count, the diagnostic of what the noise is made of, and the earlier figures and costs. Run folders are under build/ and not committed.

```
    11 cycles is the fewest that these windows allow (a kick's after-window, its crossings 6 to
    10, is the next kick's before-window). 24 kicks 11 cycles apart against 32 kicks 12 apart
    (19.5 against 26.9 ns): the jitter estimate at typ 0.1078 against 0.1077 ps, the white part
    37.04 against 37.24 rad^2 Hz, Gamma_rms 0.380 against 0.383; 20 kicks moved it to 0.1092 ps
    (1.4 %), 20 kicks with 16 held phases to 0.1095 ps (runs build/hm-exp-noise/v2-typ, v3-typ,
    v1-typ against build/hm-before-typ, one parameter file; notes/model-bench-cost.md).
    Kicks of 2 fC (build/h3-noise/lin2fc-typ, an earlier version with 16 phases) read h within
    1 to 4 % of the 4 fC run's, except near its zeros, and the same jitter within 0.1 %.
    By the core's symmetry h_tn(theta) = h_tp(theta + pi) (mismatch is not run). The same run
    gives the held voltages of tp, tn and both bases at NP = 32 phases, pi/32 apart, over the
    first half of one cycle before the first kick; the second half is the first mirrored (tp
    and tn swapped, and h_tp and h_tn with them), so its noise is the same and is not run. The
    white part peaks sharply where the core switches (both transistors' collector shot noise
    into the tank near the zero crossings: about ten times its value elsewhere over about
    0.3 rad): at 16 phases over the whole cycle the white coefficient at typ read 32.8 and
    48.0 rad^2 Hz in two runs of different kick spacings (folders since reused); at 32 phases
    over half a cycle 37.64 and at 64 37.67 (build/h3-noise/dev-np32 and dev-np64, both on the
    transient of one run).

What the noise is made of (typ, from .noise's device shares at three held phases, a diagnostic
of run build/h3-noise/run-typ, its diag-shares.txt, not part of the bench): the white part near the zero crossings is
the core's own noise (collector shot noise and base resistance of both npn13G2, 90 %), elsewhere
the coil's loss (40 %), the tail mirror (xmt, 40 %) and the core; the baseband part at 10 kHz is
flicker of the bias block's core (xmpb, xmna, xmpa, xmnb, 71 %) and of the vco's mirror diode
(xmr, 23 %), the tail's reference current mirrored about 62 to 1 into the tail. That is one path
for every phase, so its true conversion has the sign of the common-mode ISF at each phase, and the
bound of noise.hpp (O3), which takes magnitudes, over-counts it: the probe's signed transfer
(O6) changes sign within each half cycle and its mean nearly cancels (rho = 5e-5 / 0.010 /
0.011 at typ / slow / fast, runs below), so on that path the 1/f^3 part all but vanishes and
the oscillator's share falls to about its white part; `sspll-model jitter` prints both and keeps
the bound in its figures. Flicker that reaches the phase through the varactor's and the core's
amplitude-to-phase conversion is not in a small-signal ISF (left out, above).

Figures (estimate, schematic; this script, then `sspll-model jitter PARAMS OUT`, run folders
build/h3-noise/run-CORNER, jitter.txt; PARAMS assembled from the circuits' header figures in
build/h3-noise/CORNER.params, since no parameter file from block runs existed yet), ps rms of an
8 GHz phase, 10 kHz to 100 MHz:
                   total   ref     osc     sampler  pump    R1      loop bandwidth
  typ  (band 8)    0.110   0.097   0.043   0.023    0.013   0.007   47.2 MHz
  slow (band 4)    0.110   0.092   0.048   0.030    0.018   0.009   39.7 MHz
  fast (band 12)   0.109   0.095   0.049   0.016    0.010   0.005   45.6 MHz
  (tests/cases/model/good.params at typ, band 7, run-typ-good: 0.108.) The reference's stated
  profile is 70 to 80 % of the variance at every corner; the oscillator's share is mostly the
  bound on its 1/f^3 part (its white part alone: 0.012 / 0.015 / 0.010 ps).

Cost (the CPU time of this script and its ngspice runs, its cost.txt; a machine of 8 cores
loaded with 10 to 16 runs): 298 s at typ with 32 kicks 12 cycles apart (build/hm-before-typ,
the kicked transient 224 s of it, the 32 held-phase decks 44 s, osc_f0 23 s), 198 s with 24
kicks 11 apart (build/hm-exp-noise/v2-typ). In the bench (runs build/model-typ, model-slow):
233 / 261 s at typ / slow, jitter_ps 0.1099 / 0.1088 against 0.1099 / 0.1087 with 32 kicks 12
apart on the same parameter files (build/hm-before-noise-typ, -slow: 315 / 349 s).

The held slope (noise.hpp, S1) is the tracking network's .ac gain at the carrier times the
oscillator's amplitude: 0.208 V/rad at typ, and with it Kpd / (held slope x Tp/Tref) = 0.779 mS,
the pump's static transconductance within 1 % (0.773 mS; 10 % at slow, 2 % at fast, runs below).
sspd.spice's gain bench (a transient with the real pulser) splits the same Kpd differently: its
held factor k_coupling x k_TH is 0.145 at typ against the .ac gain's 0.199, the hold's aperture
included; with that split the sampler's variance would be 1.9 times the one used here.
```
