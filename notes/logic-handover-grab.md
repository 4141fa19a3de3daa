# Logic: hand-overs that do not certify in time drop a loop that is locking (partly fixed: 1 miss left at slow)

**What failed.** The logic's bench (build/bin/logic_bench, tests/logic/closed_bench.cpp) on the
three corner parameter files (`logic_bench tests/cases/model/params-typ.txt ...-slow.txt
...-fast.txt`; rtl/sspll_ctrl.sv at commit 3653cd1, src/model/ at a1a754b; the files' lock
detector entries are still placeholders, -4 to +4 ps) found 26 failed cases of 3225, each a
reference that a band reaches with the bench's margin (32 f_ref at least 0.1 % inside the band's
table) that does not lock within 4 us: typ 4 (lock at 5.06 to 5.47 us), fast 2 (5.01, 5.35 us), slow 20, of which 12 end in
cal_fail, one (grid_511.40) ends without lock or cal_fail, and 7 lock at 4.06 to 5.63 us. At slow
they sit in clusters of the 0.1 MHz grid: 487.9 to 488.2, 493.3 to 494.4 and 511.2 to 511.4 MHz,
inside the specification's 487.5 to 512.5 MHz. Every lock that rose was on a locked loop (every
1 us window within 20 ppm, no slip): no lock-flag lie.

**Cause (from the traces, `logic_bench --case NAME FILE`).** The search hands over (state HAND)
with the oscillator at its mid-rail error, 0.3 to 0.95 % off, and the sub-sampling loop alone
(the helper's pump off) does not always grab from there within the hand-over's 3 count rounds
(184 cycles, 1.47 us). At typ, ref_hi10+0.40%_late sat at -2911 ppm with vctl static at 0.666 V
through all three rounds: the timing walks, so its pump's mean is near zero. The failed
hand-over goes to the pull-in, whose round that "passed the target" hands over again from the far
end of the helper's barely damped swing (+0.57 to +0.63 %, vctl at 1.07 to 1.17 V, next to the
rail). The loop then locks late in the second hand-over, or only at the end of its rounds: at
slow grid_493.50 f_osc is at 32 f_ref and the reads are in-window at the edge where cal_fail
rises, but fewer than LCERT = 80 consecutive ones have been made, and the second failure ends the
search. At slow grid_511.40 the same end takes a neighbour step on a count of 385 (8 W + 1, the
count's +-1) into band 3, which cannot reach 511.4 MHz.

**What the model says (the loop model alone, the corner files' oscillator, pumps and filter,
controls set by hand from a scratch driver, not committed).**
- The sub-sampling loop alone, from mid-rail with the filter settled, starts its final run of 80
  in-window reads within 0.4 us from -0.45 % to +1.0 % at typ and fast; at slow from -0.35 %
  (0.14 to 0.49 us) and from +0.8 % (0.52 to 0.98 us), but not always from -0.45 % (0.30 to
  1.05 us, band 12 never) nor from +1.0 %. It is lopsided because its mean pump current over a
  walk is negative (the sampler's table peaks at -27 uA against +21 uA at typ): vctl drifts down,
  which helps a fast oscillator and hinders a slow one. Near a beat that puts a whole number of
  reference edges in a carrier period (e = 1 / (32 n): 0.625 %, 0.52 %, 0.45 %, 0.31 %) the mean
  current can vanish and the loop sits there (the -0.29 % of ref_hi10+0.40%_late above).
- The helper's pull-in (fcp_en = 1, ss_en = 0) does not settle: after each restart the pfd's ref
  side leads by 0 to 8 ns (its divide-by-4 is released at fb / 4's first edge), so fllcp first
  pushes vctl up and the frequency swings by about omega_n x that lead, +-0.4 % with the least
  lead to the band's ends with the most, period 1.5 to 2.5 us, and a limit cycle in its 248 ps
  dead zone instead of a decay (typ, band 7, 500 MHz, from +0.5 %, pfd_first_edge 1 to 4). No
  count window of the length the 1-count resolution needs (0.26 % at W = 48) can hand over from
  that swing "within the grab range" in time, so the pull-in was kept only as the fallback.

**Fix (rtl/sspll_ctrl.sv, the commit that changes this note).** The hand-over goes to the band
that the loop grabs from, decided on the search's counts: F (the nearest band read fast) by
default, S (the nearest read slow) only when it reads within one count (TOL / 4) and F more than
two (TOL / 2) off; on S a check at 80 cycles after ss_en (HAND[3:0]) switches the band to F in
place when no run of 4 has begun (without F, the pull-in). The run of in-window reads counts from
the hand-over's start and is never cut at a round; the certifying count starts when the run
reaches 8, so it lies inside the run and is read before the run reaches LCERT; the hand-over's
time limit is 192 cycles (HAND[5:4]) and ends it only at an out-of-window read. W, TOL, LCERT and
every register's reset value stay as they were (TOL = 4 at W = 48 rejects the 1.5625 % alias of
lockdet's four-edge reads, 6 counts).

**Figures after the fix** (`logic_bench tests/cases/model/params-typ.txt ...-slow.txt
...-fast.txt`, rtl/sspll_ctrl.sv at its commit 450c8a7, the same placeholders): failures = 6,
cal_fail_cases = 15, cases = 3225; typ 0, fast 0, slow 6 failed cases; no lock-flag lie. Lock at
487.5 / 500 / 512.5 MHz over every wake the bench tries: typ 3.003-3.118 / 2.872-2.896 / 2.833
us, slow 3.430-3.528 / 3.144-3.168 / 2.911-2.935, fast 2.946-3.093 / 2.872-2.984 / 2.794-2.818:
within 3.6 us. The max over every reference a band reaches: typ 3.942 us, fast 3.983, slow 5.312.
The run with the check at 48 cycles failed 89 cases at slow (it cut off S's grabs at 487.5 MHz,
which start 62 to 74 cycles after ss_en), at 64 cycles 24 and at 72 cycles 9.

**Left after the fix, 6 at slow** (the run above): grid_487.90 4.116 us and ref_lo4+0.40%_late
4.108 us: S near -0.5 % does not grab, and the check at 80 cycles plus F's grab (about 65 cycles)
passes 4 us by 14 cycles; grid_493.20 5.312 us and grid_493.30 (no lock in 8.9 us, no cal_fail):
S at -0.49 % and then F at +0.64 % both sit near a beat where the loop's mean current vanishes,
and the pull-in that follows hands over from the helper's swing, at the band's end; bank_hi0-0.40%
4.484 us and bank_hi0-0.10% 4.061 us (above the specification's range): the fifth trial and a
pull-in to the top rail.

**Second step (rtl/sspll_ctrl.sv and src/model/ at the commit that changes this paragraph).** The
search now wakes the helper once (notes/logic-helper-wake-once.md), which takes 5 cycles off a
four-trial start; the model's pfd follows the pfd's release rule (the first pair within one
reference period) and lockdet's read is the OR of four reference edges. On that RTL, before the
change below, the bench (now 3945 cases: start delays 0 to 30 ns, drawn 6 to 28 and 0 to 30 ns)
failed 3 cases, all slow: ref_lo4+0.40%_late 4.076 us, grid_493.70 4.067 us (S, band 5, at
-0.57 % chosen by rule (c) with F, band 4, at +4 counts = TOL; S did not grab, the switch to F at
80 cycles, F's grab in about 0.63 us) and grid_493.30 4.930 us. The bank-top cases, grid_487.90
and the beats at 493.2 MHz locked within 4 us. Change: rule (b) takes F when d_F <= TOL (was
< TOL), so an F at four counts goes before an S more than one count slow: slow 1 failure, typ 0,
fast 0 (each file run alone, then the three together). Tried and not kept: rule (a) taking S only
when F is more than 3 counts off (was 2): slow 2 failures (ref_lo1+0.02%_fixed 4.085 us,
ref_lo2+0.02%_late 4.006 us).

**Left (slow only): grid_493.30**, lock at 4.930 us: S (band 5) at -0.49 % reads 383 (one count
slow, the count's +-1: the true error is 1.9 counts) and F (band 4) 387 (+3), so rule (a) takes
S, which does not grab; the switch to F (+0.9 %) at 80 cycles does not lock within the time
limit, and the pull-in's hand-over locks at 4.93 us. The counts' +-1 (0.26 %) cannot tell this S
from the S at -0.3 to -0.45 % that grab (487.5 MHz at slow: band 6 at -0.43 %); a cure needs a
finer count on the final pair (a longer window there costs about 50 cycles a start), a pull-in
that settles, or a sampler whose mean current over a walk is not lopsided.
