# Logic: a late start of the helper's fb edges turns the search's decisions near 1 %

**What failed.** Run D7 (rtl/sspll_ctrl.sv before the verify's neighbour step, build/bin/logic_bench
with its built-in parameters), cases wake_cold_500, wake_cold_487.5 and wake_cold_512.5: the cold
starts again with the loop model's wake of the helper's divider chain as silicon's
(src/model/loop.hpp, E10: fb_restart_random = 1, seed 11, each wake moving fb by 2k oscillator
cycles; fb_start_delay = 4 ns, the "some 4 ns late" first edges of hdiv4 that the RTL header
names). All three locked, on the right band and on a locked loop, but in 5.208, 5.342 and 4.831 us,
over the 4.0 us of row lock_time; at 512.5 MHz lock first rose at band 4, 4831 ppm off, and the
watch after lock set lol 6 us later. The same cases without E10 lock in 3.032, 3.110 and 2.958 us.
The lock checks stay right (wake_lock_hold: 7 checks, 192 up each, no lol).

**Cause.** The search restarts the helper (fll_en low one cycle) before each trial and counts the
second 24 decisions of 48. That is right when the restart starts the pfd's phase within 2 ns of
zero, as the model's divider chain does without E10. With fb's first edges 4 ns late the phase
starts about 4 ns on the slow side (ref first), and a fast oscillator needs 4 ns / (e x 8 ns)
decisions to walk it back: 74 at +0.68 %, longer than the window, so band 7 at 500 MHz read slow
and the search ended at band 6 (1.7 % fast), which cannot reach; the verify saw the walk, the
pull-in with proof ran out its 8 windows and the neighbour step went back to band 7.

**Fix (in part).** A verify that reads a walk on a cold start's first hand-over now steps to the
neighbour band its net points to and hands over again (104 cycles), before any pull-in with proof.
Run L1 (this RTL): wake_cold_500, wake_cold_487.5, wake_cold_512.5 lock in 3.864, 3.963 and
3.770 us; with the same wake every reference from 490 to 510 MHz took the step and locked in 3.79
to 3.94 us (a run of the bench's sweep with E10 on, not one of its cases). That is inside 4 us by
0.04 to 0.23 us only, and a start later than about 5 ns would put it past. The neighbour steps
were also raised from one to two in a search, in one direction: with the wake on in every case
(run D9, `logic_bench --wake` on the logic with one step) edge_498.6 and edge_498.9 ended in
cal_fail at band 7 (the search one band high, then the band that cannot reach), and the bench
counted failures = 22; with two steps (run L1w, `logic_bench --wake` on this RTL) failures = 12,
cal_fail_cases = 3: slowish_500 locks in 4.696 us, the new lock after lol_step_down takes 9.8 us,
after lol_step_up it first rises on an unlocked loop, lol_residual's 625 ppm is never seen (every
restart starts the phase on the same side, so the check's walk never crosses zero), and the
edge_* cases lock first on an unlocked loop (edge_498.3 in 4.712 us) until the watch after lock
sees it. Not made: no count that
fits the 4 us lets a 6 ns start unwind at 1 % (75 decisions a trial for four trials). What would:
the pfd's divide-by-4s leaving reset only once hdiv4 runs (a delayed enable inside the helper, or a
pfd reset apart from fll_en, a port the blocks page does not have), so that the logic can restart
the comparison without restarting hdiv4. How late hdiv4's first edges come at each corner has not
been measured; the 4 ns here is the header's estimate.
A shorter hand-over settle does not help here: with HAND written 0x03 (24 cycles; run D8, the
logic before the two-step rule) the cold starts locked 0.19 us sooner without the wake, but with it
the band one off passed the verify at 500 MHz while vctl was still slewing (lock on a loop 1.6 %
off until the watch saw it), so the settle stays 48.
