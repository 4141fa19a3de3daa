# Logic: a band that cannot reach the target by a small margin is read as locked

**What failed.** Run D6 (rtl/sspll_ctrl.sv without the watch after lock, state LWATCH;
build/bin/logic_bench with its built-in parameters), case edge_498.3: f_ref 498.3 MHz, target
15945.6 MHz, 6.7 MHz above band 8's mid-rail frequency. The search ended at band 7 (the last band
above the target at mid-rail), whose lowest frequency, 15969 MHz, lies 23.6 MHz above the target.
The hand-over drove vctl to 0 V, the verify window read 48 dn, lock rose at 3.139 us with the
oscillator at +1672 ppm, and two lock checks (192 dn each) did not see it, to the end of the run.

**Cause.** The search compares at mid-rail only, so it ends at b with the target between b + 1's
and b's mid-rail frequencies; b reaches it only when it lies within b's reach below mid-rail. For
the last (step - (step + overlap) / 2) of the step above b + 1's mid-rail frequency (27.5 MHz of
170 with the built-in tables; 2.5 MHz at typ's 165 MHz overlap, 27.7 MHz at slow's 114.7 MHz)
only b + 1 reaches it. Stuck at the rail with a residual below about 0.2 %, the helper's phase
walks 13 ps a decision or less: a 48-decision verify and a 192-decision check after a restart
cross no boundary unless the restart puts the phase just on the far side of zero.

**Fix (in part).** After the verify the helper stays on, without a restart, for a watch of
16 x WIN = 768 decisions (LWATCH, lock already 1): a residual of 0.13 % or more walks the phase
8 ns in it, across zero or the slip, and the walk sets lol and sends the pull-in on at this band
by the helper alone, to the neighbour step. Run L1 (this RTL, the same bench), edge_498.3: lock at
3.042 us after reset release at band 7 (+1633 ppm), lol at 9.19 us (the watch read 32 up, 721 dn,
15 none of 768), lock again at band 8 from 12.92 us, locked at the end within 1 ppm. Still failed, and listed by the bench (failures = 2): lock rose on an unlocked
loop, and lol stays set. Not fixed: a residual below 0.13 % (21 MHz of the 27.5 MHz zone with these
tables) is seen only by a later check's restart. What would settle it: a comparison at a second
control voltage (a hold level other than mid-rail) or a detector that gives the size of the phase;
both are circuit changes. A pull-in with proof for every cold start costs 1 to 2 us and stalls in
the dead zone (notes/logic-pull-in-turn.md).

**At the transistor corners.** With the parameter files measured at each corner, the same blind
spot locks four cold starts at the slow corner on a band that cannot reach the target (run C1:
`logic_bench q-typ.txt q-slow.txt q-fast.txt`; none at typ or
fast): notes/logic-slow-corner-false-lock.md.
