# Logic: a walk of several percent reads like a locked loop

**What failed.** Run D4 (the hand-over straight after the search for every pull-in, a forced
band too; the walk test counting signs alone, a walk when both signs are seen more than 4, then
1, times): force_unreach (band 0 forced at 500 MHz, +7.9 % whatever vctl) was declared locked at
clk125 edge 174 (1.36 us after reset release) and never reached cal_fail. Its verify window read 48 dn and no up, its
lock checks 189 to 192 dn and no up.

**Cause.** At errors of several percent the phase walks 0.6 ns a comparison, more than the pfd's
blind time (555 ps), so no edge is lost and no wrong-sign decision comes: the decisions are
one-sided, just as those of a locked loop with a static phase on one side. What is left of the
walk is the comparisons whose edges fall within the retiming flop's resolution, which give no
decision: 3 to 5 of 192 at +7.9 %, none of 48 in one window.

**Fix.** The walk test counts three kinds (up, dn, none) and calls a window walking when two of
them are each seen more than mix_thr = 0 times (HAND[7:4]); a locked loop reads one kind only
(run L1, lock_check_phases: all 32 divider phases, 192 of one kind each). At a forced band and
after a loss of lock the pull-in goes by the helper alone until its decisions turn, which a band
7.9 % off never does: run L1, force_unreach ends in cal_fail at 3.65 us after the neighbour step.
Still open, and stated in the header: an error above about 5 % after a cold start's hand-over, or
in lock, can read static in one window.
