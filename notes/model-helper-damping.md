# Loop model: the helper's pull-in loop is barely damped on the shared filter

**What failed.** The loop model's core closed around the Verilated sspll_ctrl
(tests/model/test_closed.cpp, built by tests/model/build-closed.sh into build/hV; the core's test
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

**Fix (not made yet).** The helper needs a damped pull-in: more proportional action than I x R1
gives (for instance a pump that acts through a larger resistance of its own, or a pull-in that
stops on the first sign change of the decisions and leaves the rest to the sub-sampling loop's
capture range), and the model needs the pumps' compliance at the rails. Both belong to the control
logic and loop model work that follows; the rows lock_time and logic_bench stay pending.
