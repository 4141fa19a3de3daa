# Logic: a pull-in by the helper alone until its decisions turn is slow and can stall

**What failed.** With the pull-in by the helper alone first (hold released, the helper's pump
only, windows of WIN / 2 decisions, the pull-in ended by the first window that turns against the
first window's sign, then the hand-over), on build/bin/logic_bench's built-in parameters:
run D2 (WIN 48, 24-decision windows, 8 of them): cold_487.5 ended in cal_fail, cold_500 locked
in 5.88 us, the sweep references 490, 495 and 505 MHz in 4.37 to 5.06 us, slowish_500 in 6.07 us;
run D3 (WIN 32, 16-decision windows, 8 of them): 490, 495 and 505 MHz and the forced band 8 ended
in cal_fail, the others locked in 2.6 to 4.5 us.

**Cause.** The helper's loop on the shared filter is barely damped (damping about 0.04,
notes/model-helper-damping.md): from the mid-rail error its frequency passes the target after a
quarter of its swing (about 0.4 us at 620 kHz) but its phase, and so the sign of its decisions,
turns only after half a swing, at the frequency's far extreme, often with vctl at a rail. And at
487.5 MHz the search ends at band 10, 67 ppm from the target: the restarted phase sat between the
retiming flop's resolution (100 ps) and the pump's dead zone (261 ps), so the decisions were
one-sided while the pump never moved vctl; no turn came, the neighbour step went to band 11, which
cannot reach, and the pull-in ran out.

**Fix.** After the search the hand-over comes at once: hold is released with the sub-sampling pump
and the helper together for 48 cycles, then a verify window (48 decisions) that must read a static
phase. The sub-sampling loop grabs from the mid-rail error within 16 cycles (run D6, the logic
before the watch after lock, with HAND written to 0x02: 2.74 to 2.88 us), so the cold starts lock
in 2.96 to 3.11 us (run L1). The pull-in by the helper alone with its turn stays for the cases
where proof that the band reaches the target is worth the time: after a loss of lock, at a forced
band, and when the verify or the watch after lock reads a walking phase (run L1, force_8: lock
3.584 us; force_unreach: cal_fail after the neighbour step). Run D5 (the hand-over at once, before
the watch after lock was added, with WIN's reset value 32): the cold starts locked 0.64 us sooner
(2.43 to 2.55 us), but the proof path's 16-decision pull-in windows again missed the turn and
force_8 ended in cal_fail, so WIN stays 48. What the hand-over at once gives up is the first blind
spot of the header (notes/logic-unreachable-band-false-lock.md).
