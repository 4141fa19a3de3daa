# Logic: hand-overs that do not certify in time drop a loop that is locking (open)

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

**Fix.** Not made here (the bench finds it; the logic's fix is its own). What the traces point
to: hand over nearer than the mid-rail error (a pull-in to within the sub-sampling loop's grab
range before ss_en, judged on counts), not at the far end of the helper's swing; and do not end a
hand-over while its run of in-window reads is still growing.
