# Logic: the helper's pfd carries its phase from one search trial to the next

**What failed.** The first version of the new hand-over (run D1: every trial's window of 32
decisions counted whole, the helper on without a break through the search; build/bin/logic_bench
with its built-in parameters) read band 9 at 487.5 MHz, +1.08 % fast at mid-rail, as slow: the
search ended at band 8 (+2.17 %), which cannot reach 15.6 GHz, and the loop was declared locked
at +1.56 %; the lock check set lol 10.6 us later and the new search made the same decision again.

**Cause.** The pfd compares the phase of ref / 4 and fb / 4 and holds it within one divided period
(8 ns). The trial before (band 10, -67 ppm) had left the phase static on the slow side; at band 9
it unwinds at e x 8 ns = 86 ps a comparison, about 58 decisions of the wrong sign, longer than the
window. In general the stale phase can last 1 / e decisions (100 at 1 %), far longer than the
wrong stretch of about 13 decisions that the old header's window was sized against.

**Fix.** rtl/sspll_ctrl.sv drops fll_en for one cycle before every trial, before the end check and
before the pull-in (the pfd's divide-by-4s and flops leave reset together), so the phase starts
within one input period (2 ns) of zero in the model, and a trial's net is taken over the second
half of its window only (WIN = 48, 24 counted). Run L1 (this RTL, the same bench): the three cold
starts' searches end at the bands the binary result gives (7, 10 and 5 at 500, 487.5 and
512.5 MHz), and the 11 references from 490 to 510 MHz lock in 2.97 to 3.09 us. In silicon
hdiv4's start-up adds a few ns to that starting phase, which the model
does not show (its divider chain has no states); the header states it as a blind spot.
