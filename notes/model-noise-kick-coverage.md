# The oscillator's kicks covered a third of its cycle at slow

**What failed.** The first version of benches/model-noise.sh spaced its 32 charge kicks by 12 + 1/32
periods of 16.0 GHz (62.5 ps), the loop's lock frequency. At slow the oscillator bench
(benches/noise/osc_isf.sp, vco + coil without the real tank loads) runs at 15.944 GHz, so each
kick landed 0.07 rad earlier in the cycle than the one before instead of 0.196 rad later: the 32
kicks spanned 3.84 to 5.92 rad only, and the periodic interpolation of the ISF filled the rest of
the cycle with a straight line. The run (build/h3-noise/run-slow, first version) gave Gamma_rms
0.199 against 0.382 at typ and a white phase-noise coefficient of 21.6 rad^2 Hz against 52.3;
the fast run (15.882 GHz) spread its kicks unevenly, in steps of 0.35 rad.

**Cause.** The step of the kicks through the cycle is 12.03 x (f_osc / 16 GHz - 1) + 1/32 of a
cycle; a 0.35 % frequency offset cancels the 1/32.

**Fix.** The script first runs the same deck without kicks for 2.5 ns and takes the period from
its rising crossings after 1.5 ns; the kicks are spaced by 12 + 1/32 of that period. isf.awk now
fails a run whose kicks leave a gap wider than 3/32 of the cycle (benches/noise/test_isf.sh checks
that a run with all kicks at one phase fails).

**Met again at fast.** With the spacing from the 2.5 ns run, the fast run still left a gap of
0.675 rad (build/h3-noise/run-fast, second version): the period grows by about 0.1 ps
(0.16 %) over the 26 ns run as the bias and tail filters settle, so the step through the cycle
shrank from 0.196 to about 0.17 rad and 32 kicks spanned 0.89 of the cycle. The kicks now step
by 1.25/32 of a cycle, 1.25 cycles in all.
