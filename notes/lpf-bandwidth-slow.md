# Loop filter: the loop bandwidth fell under 30 MHz at slow

**What failed.** With the loop model's parameters measured at each corner (benches/model-params.sh,
with the sampler's characteristic of benches/sspd-char.sh at the loop's own tank swing, run folders
build/h1-params/final-*, build/h2-agree/sspdchar-*), `sspll-model openloop` gave a unity-gain
frequency of the sampled loop of 36.2 / 26.3 / 38.6 MHz at typ / slow / fast (phase margin
61.8 / 62.5 / 60.5 deg): under the specification's 30 MHz at slow.

**Cause.** The filter (circuits/lpf.spice) was sized for a crossover of 40 MHz from the detector
bench's Kpd of 3.45 uA/ps, measured with a 1.2 V peak differential tank swing. In the loop the tank
swings about 1.03 / 1.01 / 1.26 V, and the sampler gives 2.55 / 1.66 / 3.59 uA/ps at lock. The
crossover moves with Kpd Kvco R1; Kpd alone spreads by 2.2 from slow to fast (the pump pair's gm
and the held amplitude both fall at slow), and R1 and Kvco take back part of that (1.47 in all).

**Fix.** R1 scaled by 1.25 (rppd l 16.8 -> 21 um, 2206 -> 2749 ohm at typ), which centres the
spread of 1.47 inside the 30 to 50 MHz window (1.67): the same parameter files with lpf_r1 times 1.25
give 44.0 / 32.0 / 46.9 MHz and 60.4 / 62.0 / 60.4 deg (build/lead/q-*.txt). That is an estimate
from scaled files; the model bench measures the figures at each corner. The margin is about 6 % at
slow and at fast; more needs a detector gain that holds over the corners (a pump bias that tracks
the held amplitude), which is not made.

**What the fix gave (a second attempt that did not reach the limit).** The bench `model` in the
clean-clone CI run of commit 1c1e111 measures the open loop at the band where the model's cold start
at 500 MHz locks, not at the band nearest mid-range: 43.6 / 26.0 / 46.7 MHz and 60.5 / 63.3 /
60.4 deg at typ / slow / fast (bands 7 / 3 / 12). At slow the search ends at band 3, whose lock
point sits at 0.30 V, low in the control range, where Kvco is 530 MHz/V against 658 MHz/V at
band 4's 0.59 V; the estimate above took band 4. The band that a cold start ends in spreads Kvco
by another 1.24, so with Kpd's 2.2 the crossover over the corners and the tuning range spreads by
more than the window's 1.67, and no R1 alone puts slow over 30 MHz while fast stays under 50 MHz
(46.7 MHz at fast leaves 7 %, against 15 % that slow needs). Attempts so far: (1) the filter as
designed, 26.3 MHz at slow (band 4); (2) R1 times 1.25, 26.0 MHz at slow at the cold start's band 3.
What would reach it: a detector gain that holds over the corners (the pump pair's bias tracking the
held amplitude, or its tail set by a constant-gm reference), or a search that ends at the band
whose lock point lies nearest mid-range; neither is made. Row bandwidth stays pending with 26.0 MHz.

**With the drawn sampler** (its extracted layout, and CCP/CCN and CHP/CHN resized for its wire,
notes/sspd-extraction.md), the bench `model` (`signoff sim signoff/sspll.toml model --corner
CORNER`, by hand on the working tree of the commit that brought the drawn sampler in) gives
45.1 / 31.4 / 40.1 MHz and 60.0 / 62.1 / 61.7 deg at typ / slow / fast, all inside the window.
The drawn sampler loads the tank more, so every band runs about 50 MHz lower. At slow the cold
start still ends at band 3, but its lock point moved from 0.30 V to 0.40 V, where Kvco is
625 MHz/V against 530. Kpd there is 1.72 uA/ps against 1.66. At fast the cold start now ends at
band 11 (lock at 0.43 V, Kvco 437 MHz/V) instead of band 12. Band 12 would give 53.3 MHz.
So the window is met on the band that the search picks, not with margin over every band. The
spread described above remains. Row bandwidth left signoff/pending.
