# Logic: the band search decided on the sign of the helper pfd's phase, not on frequency

**What failed.** The search of rtl/sspll_ctrl.sv before this change restarted the helper (fll_en
low one cycle) before each trial and took the sign of the net of the pfd's decisions over the
second half of a 48-decision window. Run L1 of the logic bench (build/bin/logic_bench,
tests/logic/closed_bench.cpp with its built-in parameters, the loop model's silicon-like wake of
the helper, E10) locked wake_cold_500, wake_cold_487.5 and wake_cold_512.5 in 3.864, 3.963 and
3.770 us only after a neighbour step (notes/logic-search-late-fb-start.md); `logic_bench --wake`
(run L1w) counted failures = 12. On the corner parameter files (run C2, `logic_bench
tests/cases/model/params-typ.txt ...-slow.txt ...-fast.txt`, commit 359d759) 21 of its 23 failed
checks were in the wake_* cases: in 10 of those 12 cases the search ended one band off and lock
rose at 2.96 to 3.40 us on a loop that was not locked (+0.42 to +0.69 % at the rail; +127 ppm at
typ's band 6). At the slow corner the same sign decision ended cold starts at a band that cannot
reach (notes/logic-slow-corner-false-lock.md: sweep_502.5, +1225 ppm, locked at 3.017 us).

**Cause.** After a restart the pfd decides on the dividers' start phase until the phase error
that the frequency error walks in exceeds it: fb's first edges come 0 to 12 ns after fll_en rises
(8.8 ns on transistors at typ) and hdiv4's bias takes 10 to 15 ns, so the phase starts several ns
on the slow side and a fast trial within about 1 % reads slow. A sign at mid-rail also cannot rank
two bands' distances, so the search could only end at the last band above the target, not the
nearest one.

**Fix.** The macro now brings out fcount's 10-bit count of the helper's 1 GHz (f_osc / 16) over a
gated window (8 counts a clk125 cycle at f_osc = 32 f_ref). Each trial waits out the helper's
start (3 cycles from fll_en's rise to cnt_en's at the pins, 24 ns, plus fcount's 2 ns of
synchroniser, against the 15 ns of the later of fb's start and hdiv4's bias), counts W = 48
cycles and reads the count two cycles after cnt_en fell. The search is binary on the count's sign
and keeps the code and |count - 8 W| of the last fast and the last slow trial, which are the two
bands either side of the target (band 0 is measured by a fifth trial when every trial reads
slow); it ends at the nearer of the two. The late start no longer biases a trial (the count
starts after it), and the band kept is the nearest at mid-rail within one count (0.26 %).
Cold start with the defaults, counted from the RTL at that commit (since superseded: 351 cycles +
the latency and the grab once the helper wakes once a search, notes/logic-helper-wake-once.md): 356 cycles + the lock detector's latency and
the loop's grab (2.921 us + that at 487.5 MHz). Run on this RTL: Verilator's lint, the Icarus reset
test and the directed bench (tests/logic/ctrl-tb.sh, its own crude model: failures = 0,
cal_fail_cases = 5, cold starts in 370 to 378 cycles); not yet the closed-loop bench.
