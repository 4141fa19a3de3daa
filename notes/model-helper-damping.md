# Loop model: the helper's pull-in loop is barely damped on the shared filter

**What failed.** The loop model's core closed around the Verilated sspll_ctrl
(tests/model/test_closed.cpp, built by tests/model/build-closed.sh into build/hV, both since
replaced by tests/logic/closed_bench.cpp and the Makefile's logic_bench; the core's test
parameters with 16 linear bands 170 MHz apart and 115 MHz of overlap, 16.0 GHz in band 8 at
0.705 V, not transistor tables) ran cold starts at 500, 487.5 and 512.5 MHz: the band search ends
one band off as designed, but every pull-in ends in cal_fail at clk125 edge 726 (about 5.8 us after
reset release): 18 checks passed, 40 failed (closed_failures = 40), cal_fail_cases = 2. With one
balanced window allowed (CTRL 0x44) two cold starts reported lock 1652 and 5535 ppm off.

**Cause.** In pull-in the frequency swings between the band's table ends with a period of about
2.8 us: the helper's loop (fllcp's 32 uA, one comparison every 8 ns since the pfd divides its inputs
by 4, into R1 and C1 of the filter sized for the sub-sampling loop) has its natural frequency near
617 kHz, far below the filter's zero 1 / (R1 C1) = 8 MHz, so its damping R1 C1 wn / 2 is about 0.04
(the core's own helper test: still -1903 ppm after 20 us). Windows of decisions then read +-32
almost always, and the two balanced windows in a row that end the pull-in never come. The model's
pumps are also ideal current sources, so vctl left the rails (-0.09 to 4.6 V), which the tables'
flat ends made worse. The lock check reads a locked loop as balanced for only 3 of 32 phases of the
woken helper's dividers, and a 64-decision window can miss a loop 0.5 % off.

**Fix (made).** The loop model's pumps now stop at the rails (src/model/loop.hpp, P1: each pump's
current falls linearly to zero over the last 0.1 V before its rail, vdd = 1.2 V or 0 V; tests in
tests/model/test_model.cpp, 60 checks pass). The control logic no longer waits for the helper to
balance: rtl/sspll_ctrl.sv restarts the helper before each search trial and before the pull-in,
and hands over straight after the search (hold released with the sub-sampling pump and the helper
together for 48 cycles, then a 48-decision verify that must read a static phase), since the
sub-sampling loop grabs the oscillator from the mid-rail error within 16 cycles; the helper alone
pulls in until its decisions turn only after a loss of lock, at a forced band, or when the verify
fails (notes/logic-pull-in-turn.md). The lock check calls a loop unlocked when its window shows a
walking phase (two kinds of up, dn and none), which a locked loop never does at any of the 32
divider phases. Run L1 (build/bin/logic_bench, tests/logic/closed_bench.cpp, the same test
parameters, this RTL): cold starts at 500, 487.5 and 512.5 MHz lock in 3.032, 3.110 and 2.958 us,
within 0.02 ppm over the 100 edges after lock, and hold lock over the checks; the loss-of-lock
cases set lol and lock again; above_bank, below_bank and force_unreach end in cal_fail
(cal_fail_cases = 3); failures = 2, both from edge_498.3, a search that ends at a band that cannot
reach the target by 23.6 MHz: lock rises there on an unlocked loop, and the watch after lock sets
lol 6.15 us later (notes/logic-unreachable-band-false-lock.md).
