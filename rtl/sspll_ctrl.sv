// sspll_ctrl: control logic of the 16 GHz sub-sampling PLL (start-up, band search, hand-over,
// lock and loss of lock, cal_fail, register block)
//
// Figures below named "(run L1, CASE)" come from the logic's bench with the loops closed around
// the loop model: build/bin/logic_bench (tests/logic/closed_bench.cpp, its built-in parameters: the
// model core's test parameters with 16 linear bands 170 MHz apart and 115 MHz of overlap, a linear
// detector of 3.41 uA/ps, not transistor tables) on this RTL with its reset values; CASE is the
// bench's case. "(run L1w, CASE)": the same with `logic_bench --wake` (every case with the model's
// silicon-like wake of the helper, src/model/loop.hpp E10). Their totals on this RTL (commit
// 359d759, the same as at 499761c): L1 failures = 2 (both edge_498.3, the blind spot of a band
// that cannot reach, below), cal_fail_cases = 3; L1w failures = 12, cal_fail_cases = 3. Figures
// named "(run D*)" come from earlier versions of this logic on the same bench and are recorded in
// notes/logic-*.md.
// "(run C2, CORNER, CASE)": `build/bin/logic_bench tests/cases/model/params-typ.txt
// tests/cases/model/params-slow.txt tests/cases/model/params-fast.txt` on this RTL (commit
// 359d759; its output is the same to the letter as at 499761c, before the sequencer's tasks), the
// same cases on the parameter files measured on transistors at each corner (16 band tables, the
// detector's table, the filter, the helper's pfd, fllcp and retime figures; made by
// benches/model-params.sh inside the sign-off bench `model` with the drawn sampler's extracted
// layout, each file's first line names its run); their forced-band case uses the corner's band
// that reaches 16 GHz nearest the middle of its control range (force_7 at typ, force_4 at slow,
// force_12 at fast). Its totals: failures = 23 (typ 8, slow 9, fast 6), cal_fail_cases = 9 (3 at
// each corner: above_bank, below_bank, force_unreach); every failed check (a listed miss) is in
// a wake_* case (the model's silicon-like wake, the blind spot of the late fb start below) but
// two, slow's sweep_502.5 (the next blind spot below). "(run C1, ...)": the same bench on earlier
// corner files (q-*.txt, 2026-12-19, not in the repository; notes/logic-corner-runs.md), cited
// where it explains a choice. Figures of runs L1 and L1w that touch the end bands predate the end
// band's pull-in (ECOUNT below) and are kept where that path is not taken.
//
// Clock and reset
//   clk    clk125, the transistor divide-by-4 of the 500 MHz reference (8 ns). One comparison of
//          the helper's detector per clk cycle (the pfd divides ref and fb by 4 ahead of its
//          flops).
//   rst_n  asynchronous assert, synchronous release: rst_n clears a two-flop synchroniser at once,
//          and its release reaches the design's flops two clk rising edges later. Every flop of
//          the design is cleared by the synchroniser's output, so every output is known while
//          rst_n is low (after the first instant of assertion) and stays known after release
//          (tests/logic/reset_test.sv: rst_n asserted from an all-x start, 0 unknown output bits
//          after release, PD left at the 11th rising edge after release: 2 + 8 + 1).
//
// Sign conventions
//   dec_up = 1: the reference's edge came first, i.e. the oscillator is SLOW (its fb lags).
//   dec_dn = 1: the fb edge came first, i.e. the oscillator is FAST.
//   Neither: no decision (the edges were within the retiming flop's resolution, or no comparison
//   completed). Both 1 never comes from the retiming flop; if it did, the cycle counts as none.
//   The net count of a window is (number of dec_up) - (number of dec_dn): positive = slow.
//   band[3:0] = b3..b0 of the binary-weighted cap_cmim bank. A HIGHER band code switches in MORE
//   bank capacitance, i.e. a LOWER frequency: band 0 is the highest band, band 15 the lowest.
//   So a slow oscillator (net > 0) needs a lower code, a fast one (net < 0) a higher code.
//
// What the helper's detector tells, and why the logic restarts it
//   The pfd is a phase-frequency detector of ref / 4 against fb / 4: its decision is the sign of
//   the phase between them, held within one divided period (8 ns). With a frequency error e the
//   phase walks e x 8 ns a comparison; the sign is right except (a) while a phase left from
//   before is unwound, up to 8 ns / (e x 8 ns) = 1 / e decisions (100 at 1 %), and (b) a wrong
//   stretch of about b / (e x 8 ns) decisions once a walk (b the detector's blind time, 13 at 1 %
//   at the slow corner). (a) made the search decide wrong at 1 % when the helper ran on from the
//   previous trial (run D1, cold_487.5: notes/logic-pfd-phase-memory.md). So the helper is
//   restarted (fll_en low for one cycle: the pfd's divide-by-4s and flops leave reset together)
//   before every trial and before the pull-in; after the restart the phase starts within one
//   input period (2 ns) of zero in the model, so (a) lasts at most 2 ns / (e x 8 ns) decisions
//   (25 at 1 %), and a trial counts only the second half of its window.
//   A locked loop (the oscillator at 32 f_ref exactly) shows the woken helper a STATIC phase,
//   whose sign is arbitrary: one kind of decision only (all up, all dn, or all none), never a
//   mix (run L1, lock_check_phases: each of the 32 phases of the helper's fb against the locked
//   crossing reads 192 of one kind). A walking phase (an unlocked loop) shows a mix: both signs
//   where it crosses zero or a wrong stretch, and none where it passes the resolution. So the
//   lock test of this logic is "two of the three kinds (up, dn, none) each seen more than
//   mix_thr times in one window" = walking = not locked. It is blind (i) to an error so small
//   that the phase walks across no boundary within the window (below about 1 / window: 0.5 % at
//   192 decisions, though a crossing near the restart point is often seen, run L1,
//   lol_residual: 625 ppm seen at the fourth check after the step), and (ii) to an error so
//   large that the detector makes no wrong decision and the phase mostly steps over the
//   resolution band (about 5 % and above: at +7.9 % a 48-decision window read 48 dn and 0 none,
//   run D4, force_unreach; 192 decisions of pull-in read 189 and 187 dn with 3 and 5 none, run
//   L1, force_unreach). The restart is
//   also why a reading is never compared with an earlier one: the helper's dividers (hdiv4,
//   tspc4) restart in an arbitrary state on each wake in silicon, so the static sign of a locked
//   loop may differ from one wake to the next (the model draws that state when asked, loop.hpp
//   E10; with it the lock checks on a locked loop still read one kind: run L1, wake_lock_hold,
//   7 checks of 192 up, no lol).
//
// Latency counted in every wait (the "wait" below)
//   A change of band, hold or fll_en is made by the state register at edge E0 and reaches the
//   pins through the output register at E1. The retiming flop shows a comparison completed
//   between E1 and E2 after E3 (its two clk125 cycles), and this block's input register holds it
//   at E4. The wait before a window is therefore rt_wait + 2 cycles (rt_wait = 2 by default:
//   the retiming flop's two cycles; the other 2 are this block's own output and input flops),
//   plus the helper wake after fll_en rises (hdiv4's first fb edges come some 4 ns late, the
//   retiming flop's outputs are stale for its first 2 cycles). Each wait here (SWAIT, EWAIT,
//   PWAIT, CWAIT) follows a rise of fll_en, so each is rt_wait + 2 + wake = 8 cycles by default;
//   the restart's cycle with fll_en low is the first of them. VCOUNT and LWATCH follow HAND with
//   the helper running on, and need no wait.
//   Decisions are counted only in window states, in all of which fll_en = 1.
//
// State machine (status register bits [3:0] give the state code)
//   0 PD      pd = 1, hold = 1, fll_en = 0, ss_en = 0. Entered at reset and on restart.
//             After pd_hold cycles -> BIAS.
//   1 BIAS    pd released, hold = 1, helper still off. After bias_settle cycles:
//             force_band = 0 -> SWAIT (band = 1000, first trial);
//             force_band = 1 -> PWAIT (band = the override, no search).
//   2 SWAIT   search trial: hold = 1 (vctl at mid-rail), fll_en = 1 (low in the first cycle of
//             every trial but the first: the restart), band = trial code (decided bits above, the
//             bit under trial set, bits below 0). Waits the wait -> SCOUNT.
//   3 SCOUNT  a window of win decisions; the net of its second half (win / 2) decides: net > 0
//             (slow): the bit under trial is cleared; otherwise it is kept. Bits b3, b2, b1, b0
//             in turn (MSB first); after b0: final code 0 -> EWAIT; final code 15 -> PWAIT with
//             the end band's pull-in (endp: band 15 was the last trial and read fast or balanced;
//             whether it reaches a target below its mid-rail frequency only a pull-in shows);
//             otherwise -> PWAIT.
//   4 EWAIT   end check at band 0 (never itself a trial of the search): restart and wait ->
//             ECOUNT.
//   5 ECOUNT  one window at band 0, judged like a trial (its second half). Still one-sided
//             towards outside the bank (net >= end_thr, still slow at the highest band's
//             mid-rail): -> PWAIT with the end band's pull-in (endp), which proves the reach or
//             ends in cal_fail, since no neighbour step leaves the bank; otherwise -> PWAIT
//             (hand-over). Why not cal_fail at once, as before (run C1 on the logic before this
//             change, fast, cold_487.5 and lol_step_up): band 15 read 48 dn of 48 at +2018 ppm
//             and +1967 ppm from mid-rail and the search ended in cal_fail, while band 15 reaches
//             the target 1 % below its mid-rail (notes/logic-end-band-cal-fail.md).
//   6 PWAIT   pull-in start: restart, hold still 1 (vctl at mid-rail), the wait. Then, without
//             proof or endp -> HAND (hold released, the sub-sampling pump and the helper
//             together); with proof (a loss of lock has been seen, or force_band) or endp (an end
//             band) -> PCOUNT.
//   7 PCOUNT  hold released, the helper's pump alone. Windows of win / 2 decisions; the first
//             window's sign is the reference; the pull-in ends (-> HAND) when a window nets at
//             most bal_thr in that sign (balanced or turned: the frequency has passed the target,
//             the proof that this band reaches it), or when the first window itself is balanced.
//             After pull_max windows without that: a step to the neighbouring band that the net
//             of all the pull-in windows at this band points to (net < 0, still fast: band + 1;
//             net > 0, still slow: band - 1) and a new pull-in (-> PWAIT); at most two steps in a
//             search (and with force_band too), the second in the first one's direction only;
//             when no step is left, or it would leave the bank, or the windows netted 0 -> FAIL
//             (cal_fail). Why two: a search one band off (the late fb start, blind spots below)
//             and a band that cannot reach the target by a small margin lie on the same side
//             (run D9, the logic with one step, logic_bench --wake: edge_498.6 and edge_498.9
//             ended in cal_fail at band 7, one step short of band 8). Also entered from VCOUNT and LWATCH
//             (below), the pull-in's count and net going on. Why the net of all windows: the
//             last window alone holds a wrong stretch often enough to point the wrong way (the
//             directed bench, tests/logic/ctrl_tb.sv, loss-of-lock case: a step to band 6 from
//             band 7 still 120 MHz fast, then cal_fail).
//             Why the step: the search decides at mid-rail vctl and ends at the band b whose
//             mid-rail frequency is the last one above the target (b + 1 is below it). The
//             target then lies within the band step below b's mid-rail frequency; b reaches it
//             only if it lies within b's reach below mid-rail, and the reach is (step + overlap)
//             / 2, so the far part of the step is reached from b + 1 alone.
//             Why not always first (runs D2, D3, notes/logic-pull-in-turn.md): the helper's loop
//             on the shared filter is barely damped (notes/model-helper-damping.md), so its
//             decisions turn only after half a swing, at the frequency's far extreme (about
//             0.8 us), often with vctl at a rail, and a start within the dead zone of the target
//             never moves. With 24-decision windows (D2) cold_487.5 ended in cal_fail (band 10 at
//             -67 ppm, the phase inside the dead zone) and cold_500 locked in 5.88 us; with
//             16-decision windows (D3) 3 of 11 references and the forced band 8 ended in
//             cal_fail, and the others locked in 2.6 to 4.5 us.
//   8 HAND    hand-over: hold released (on entry from PWAIT), ss_en = 1 with the helper still on,
//             for hand_settle cycles -> VCOUNT (CTRL[3] = 1) or LSETTLE (CTRL[3] = 0). The
//             sub-sampling loop's pull is far stronger than the helper's (40 MHz bandwidth
//             against the helper's 0.6 MHz): from the mid-rail error that the search leaves (up
//             to about 1 %) it grabs the oscillator within 16 cycles (run D6 with HAND = 0x02:
//             every cold start and the slow-like and fast-like cases locked, 2.74 to 2.88 us);
//             48 leaves three times that. At the grab the helper sees a static phase, whose pump
//             current the sub-sampling loop carries as a static offset.
//  14 VCOUNT  verify: ss_en = 1, helper on, one window of win decisions (4 x win with proof).
//             Walking (the lock test above): without proof, with a neighbour step left (PCOUNT)
//             and when the window's net is one-sided (|net| at least 3/4 of win), the neighbour
//             step that the net points to (net < 0, fast: band + 1; net > 0: band - 1) and a new
//             hand-over (-> PWAIT); otherwise -> PCOUNT with the pull-in's count going on (the
//             helper alone pulls in, turn, hand-over again). Static -> LWATCH.
//             Why the step first: a search that ended one band off (the band cannot reach, so the
//             loop walks at the rail, one-sided towards the target) is put right in one more
//             hand-over, 104 cycles, where the pull-in with proof takes its 8 windows first (run
//             D7, the logic before this step, with the model's silicon-like wake: lock in 5.208,
//             5.342, 4.831 us; run L1, wake_cold_500, wake_cold_487.5, wake_cold_512.5: 3.864,
//             3.963, 3.770 us). Why one-sided only: a walk within about 0.6 %, where the
//             sub-sampling loop has not grabbed yet, holds wrong stretches long enough to point
//             the net the wrong way (the directed bench at 480 MHz: band 11, 150 MHz off at the
//             edge of its reach, stepped to band 10, which cannot reach).
//  15 LWATCH  lock = 1 from here on; ss_en = 1 and the helper kept on without a restart, for one
//             window of 16 x win decisions: the helper's phase has run on since the pull-in's
//             restart, so a residual frequency error walks it across a boundary (zero, or the
//             slip at 8 ns, both at most 8 ns away) within the window when it is at least
//             8 ns / (16 x win x 8 ns) = 0.13 %. Walking -> lol = 1, lock = 0, and the pull-in by
//             the helper alone goes on at this band (PCOUNT, its count going on, then the
//             neighbour step); static -> LSETTLE. Why (run D6, notes/logic-unreachable-band-false-
//             lock.md): without it a search ending at a band that cannot reach the target by a
//             small margin stayed locked at the rail (edge_498.3: +1672 ppm, two checks passed).
//   9 LSETTLE lock = 1, fll_en dropped (the helper draws nothing from here on), ss_en = 1, for
//             lock_settle cycles -> LOCKED.
//  10 LOCKED  lock = 1, helper off. After interval cycles: lol_chk_en = 1 -> CWAIT, else the
//             interval starts again.
//  11 CWAIT   lock check: fll_en = 1 (ss_en kept 1, lock kept 1), the wait -> CCOUNT.
//  12 CCOUNT  one window of 4 x win decisions: walking (the lock test above) -> lol = 1, lock = 0
//             and a new search (SWAIT with band 1000 and a restart, or PWAIT with the override when
//             force_band = 1), whose pull-in then goes with proof; static -> fll_en drops again ->
//             LOCKED.
//  13 FAIL    cal_fail = 1, the safe state: pd = 1 (everything but the reference path and its
//             divide-by-4 powered down, so clk125 and this register block keep running), hold = 1
//             (vctl tied to mid-rail), fll_en = 0, ss_en = 0 (neither pump drives vctl, the helper
//             draws nothing), lock = 0; band keeps the code where the search or pull-in ended,
//             for readback. Left only by restart or reset.
//   A write of 1 to CTRL[0] (restart) sends any state to PD and clears lol and cal_fail.
//   lol stays set (sticky) after the new search has locked again, until restart or reset.
//   Every state code is used; the case statement's default returns to PD.
//
// Blind spots (each seen on the model, runs L1, L1w and C2, or argued above)
//   - At the slow corner's tables the next blind spot (a band that cannot reach the target by a
//     small margin) is met by one cold start (run C2, slow, sweep_502.5): band 3's trial at
//     +190 ppm read slow, so the search ended at band 2, which cannot reach 16.08 GHz; stuck at the
//     rail (vctl 0.02 V) with +1225 ppm, the verify read 48 dn of 48 and lock rose at 3.017 us on a
//     loop that is not locked. The watch after lock saw the walk (62 up, 680 dn, 26 none: lol at
//     9.15 us); the case's 1200 edges end in the pull-in at band 2. Such a case has the target
//     within about 0.12 % of the mid-rail frequency of the band next to the one chosen, where a
//     trial's sign is set by the helper's start phase more than by the error, or in the zone above
//     b + 1's mid-rail frequency that b does not reach; a window that sees the stuck loop's walk
//     needs about 1 / error decisions (820 at 0.12 %, 2500 at 0.04 %), past the 4 us. Not fixed
//     (notes/logic-slow-corner-false-lock.md; run C1 met it at four cold starts of its slow file,
//     notes/logic-corner-runs.md).
//   - A band that cannot reach the target by a small margin: when the search ends at b and the
//     target lies within (step - reach below mid-rail) above b + 1's mid-rail frequency, b cannot
//     reach it, and the hand-over without proof reads the loop, stuck with vctl at a rail and a
//     residual error below about 0.2 %, as locked. With the built-in tables that is 27.5 MHz of
//     each 170 MHz step; the width is step - (step + overlap) / 2 in general (2.5 MHz at typ's
//     165 MHz overlap, 27.7 MHz at slow's 114.7 MHz). LWATCH sees a residual of 0.13 % or more
//     within 6.1 us of the lock, then lol and the proof path lock at the right band (run L1,
//     edge_498.3: lock 3.042 us after release at band 7 with +1633 ppm, lol at 9.19 us, lock again
//     at band 8 from 12.92 us); lock rose on an unlocked loop all the same. A residual below 0.13 % (the
//     part of the zone nearest b's reach, 21 of its 27.5 MHz here) is seen only when a later
//     check's restart puts the helper's phase on the far side of zero (i).
//   - Loss of lock with an error below about 0.1 % or above about 5 %: not seen by the check
//     ((i) and (ii) above); a loss in between is seen at the first check after it when it walks
//     fast (run L1, lol_step_down and lol_step_up, 400 MHz steps: lol 9.8 us after the step), at
//     a later one near the lower end (lol_residual, 10 MHz = 625 ppm beyond the band's end:
//     39.2 us, the fourth check after the step).
//   - The verify window of a cold start (win = 48 decisions) sees a walk only above about 2 %;
//     below, a band that cannot reach reads as locked until LWATCH (the first blind spot).
//   - The restart starts the pfd's phase within 2 ns only if fb's first edges come at once. With
//     them 4 ns late (hdiv4's "some 4 ns late") the phase starts about 4 ns on the slow side, and
//     a fast trial within about 1 % reads slow: the search ends one band too high, and the
//     verify's neighbour step puts it right in a second hand-over, close to the 4 us (run L1,
//     wake_cold_500, wake_cold_487.5, wake_cold_512.5, with the model's silicon-like wake, E10:
//     lock in 3.864, 3.963 and 3.770 us; every reference from 490 to 510 MHz took that step,
//     3.79 to 3.94 us; notes/logic-search-late-fb-start.md). Every case of the bench with that
//     wake (logic_bench --wake, run L1w): failures = 12, cal_fail_cases = 3: slowish_500 locks in
//     4.696 us; after a loss of lock the new lock takes 9.8 us (lol_step_down) or first rises on
//     an unlocked loop (lol_step_up); lol_residual's 625 ppm is never seen, since every restart
//     now starts the phase on the same side; the edge_* cases lock first on an unlocked loop (or
//     in 4.712 us) and are put right by the watch after lock. A fix needs the pfd to leave reset
//     after hdiv4 runs (a circuit change); hdiv4's start-up time at each corner is not measured
//     yet, and a start later than about 5 ns would put every cold start past 4 us.
//     With the corner tables (run C2: wake_cold_500, wake_cold_487.5, wake_cold_512.5 and
//     wake_lock_hold at each corner, 12 cases, 21 of the 23 failed checks) the verify puts it right
//     in 2 cases only: slow wake_cold_487.5 (a pull-in at band 4, the neighbour step to band 5,
//     lock 7.311 us, over the 4 us) and fast wake_cold_512.5 (lock 3.770 us). In the other 10 the
//     band one off reads one kind in the verify window (48 dn of 48 while vctl runs to the rail,
//     where the loop stays +0.42 to +0.69 % off: (ii) above; at typ's band 6 the loop ends
//     +127 ppm off: (i)), so no step is taken and lock rises at 2.96 to 3.40 us on a loop that is
//     not locked. The watch after lock sees it in 8 of them (lol about 9.0 to 9.4 us; after the
//     proof path's neighbour step lock rises again at 12.6 to 17.0 us); typ wake_cold_500 and
//     wake_lock_hold stay locked at band 6 with +116 ppm after lock and +128 ppm at the end, every
//     window reading one kind (the watch 768 dn, each lock check 192 up: 2 checks in
//     wake_cold_500, 7 in wake_lock_hold; (i) above).
//
// Counts, defaults and why (reference 500 MHz, clk125 = ref / 4 = 8 ns a cycle)
//   win = 48 decisions (WIN). A trial counts its second 24: after the restart, (a) lasts at most
//     25 decisions at 1 % and 12 at 2 % (above), so the counted half is right at 1 % and above
//     but for (b), 13 wrong at 1 % once a walk of 100; a trial nearer than about 1 % to the target
//     may decide either way, which ends the search one band off: harmless when the target lies in
//     both bands' reach, and the first blind spot when it does not. 64 (the old default) would
//     cost 4 x 16 cycles of lock time; 32 (16 counted) locked every cold start 0.64 us sooner
//     (2.43 to 2.55 us) but its 16-decision pull-in windows missed the turn on the proof path:
//     the forced band 8 ended in cal_fail (run D5).
//   rt_wait = 2 cycles (SRCH[1:0]): the retiming flop's two clk125 cycles after any change.
//   wake = 4 cycles (SRCH[3:2] x 2): helper start-up after fll_en rises (hdiv4's first edges come
//     a few ns late, cml2cmos's coupling settles over a few ns), added to every wait.
//   end_thr = 12 (SRCH[7:4] x 2): half of band 0's 24 counted: at least that, the end band's
//     pull-in (endp) before any hand-over; a count nearer balance hands over at once. A reference
//     3 % outside the bank reads one-sided over the whole window (run L1, above_bank: 47 up,
//     1 none of 48); so does one the end band reaches 0.2 % from its mid-rail (run C1 before the
//     change, fast, cold_487.5: 48 dn of 48 at band 15), hence the pull-in, not cal_fail.
//   pd_hold = 8 cycles (START[3:0] x 4): pd held after reset while clk125 and the synchroniser run.
//   bias_settle = 40 cycles (START[7:4] x 8): 320 ns against the bias block's 2 % settling after
//     pd falls of 207 / 294 / 174 ns at typ / slow / fast.
//   bal_thr = 4 (PULL[3:0]): a pull-in window of win / 2 = 24 decisions has turned when it nets
//     at most 4 in the first window's sign (at most 14 of its 24 that way).
//   pull_max = 8 windows (PULL[7:4]; 0 is read as 1): 192 decisions (1.5 us) of pull-in at a
//     band, then the neighbour step or cal_fail. Used only on the proof path, at an end band
//     (endp) and after a failed verify (run L1, force_8: lock 3.584 us; force_unreach: cal_fail
//     5.248 us after release, after the two neighbour steps).
//   hand_settle = 48 cycles (HAND[3:0] x 8; 0 gives 1 cycle): see HAND. 24 (HAND = 0x03) locked
//     the cold starts 0.19 us sooner but, with the silicon-like wake at 500 MHz, let the band one
//     off pass the verify (run D8: lock on a loop 1.6 % off until the watch saw it).
//   lock_settle = 12 cycles (HAND[3:0] x 2, the same field): the helper's static current leaves
//     the loop when fll_en drops, a step that the sub-sampling loop (40 MHz, a time constant of
//     about 4 ns) settles in 96 ns with room.
//   mix_thr = 0 (HAND[7:4]): two kinds each seen at least once is a walk; a locked loop reads
//     one kind in every window (run L1, lock_check_phases; lock_hold: 7 checks on a locked loop,
//     none set lol), and a large walk shows few of its second kind (3 to 5 none in 192 at
//     +7.9 %, run L1, force_unreach), which a higher threshold would lose. Counting signs alone
//     (run D4 with 4) missed that walk altogether.
//   check window = 4 x win = 192 decisions (1.5 us): a walk of 0.5 % crosses 8 ns in 200.
//   watch = 16 x win = 768 decisions (6.1 us, LWATCH): a residual of 0.13 % walks 8 ns in it. The
//     helper stays on for it after each lock, its static current carried by the sub-sampling
//     loop (run L1: every locked case passed LWATCH; slowish_500, with the detector clipped at
//     +-26 uA against the helper's 24 uA, too).
//   interval = 1024 cycles (CTRL[7:4] x 256; 0 is read as 1): 8.2 us between lock checks; a check
//     keeps the helper on for 8 + 192 = 200 cycles, 20 % of the time.
//   Cold-start lock with the defaults, from the release of rst_n to lock = 1 (LWATCH's first
//     cycle at the pins): synchroniser 2, PD 8, BIAS 40, search 4 x (8 + 48) = 224, PWAIT 8,
//     HAND 48, VCOUNT 48, output flop 1: 379 cycles, 3.032 us at 500 MHz, 3.110 us at 487.5 MHz
//     (run L1, cold_500, cold_487.5, cold_512.5: 3.032, 3.110, 2.958 us; every sweep reference
//     from 490 to 510 MHz 2.97 to 3.09 us), against the specification's 4 us. A verify that
//     steps to the neighbour band adds 8 + 48 + 48 = 104 cycles (0.83 us: the wake_cold_* cases,
//     3.77 to 3.96 us); a pull-in with proof adds up to 1.5 us a band, and such a cold start takes
//     over 4 us. The end band's pull-in (endp) adds 8 + 24 x its windows: at fast, cold_487.5
//     (band 15, -1284 ppm at mid-rail) took 1 window and locked in 3.307 us (run C2, fast; run C1's
//     fast file took 6 windows and 4.291 us, notes/logic-corner-runs.md). A pull-in straight from
//     the trial without the restart read a slip as a turn 0.23 % below the bank and locked there
//     (notes/logic-end-band-cal-fail.md). Each corner's cold starts on this RTL (run C2): typ and
//     slow 3.032 / 3.110 / 2.958 us at 500 / 487.5 / 512.5 MHz, fast 3.032 / 3.307 / 2.958 us; the
//     sweep from 490 to 510 MHz 2.97 to 3.09 us at every corner (slow's sweep_502.5 on a loop that
//     is not locked: the blind spots above); the forced band 3.776 / 3.392 / 2.816 us (force_7,
//     force_4, force_12).
//
// Register map (reg_addr[2:0]; reg_we writes reg_wdata at reg_addr on a rising clk edge;
// reg_rdata is combinational: the register at reg_addr, in the same cycle)
//   0 CTRL   rw  [0] restart: write 1 to restart the sequence (self-clearing, reads 0)
//                [1] force_band: skip the search, pull in at BAND[3:0] with proof (default 0)
//                [2] lol_chk_en: periodic lock check                       (default 1)
//                [3] verify after the hand-over (VCOUNT)                   (default 1)
//                [7:4] lock-check interval, x 256 cycles (0 read as 1)     (default 4 = 1024)
//                reset value 0x4c
//   1 BAND   rw  [3:0] band override (default 8 = 1000)
//            ro  [7:4] band in use (readback of band[3:0])
//   2 WIN    rw  [7:0] search, end and verify window in decisions (a trial counts its second
//                half); pull-in windows are WIN / 2, the lock check 4 x WIN
//                (0 is read as 1, as is a half of 0)                       (default 48 = 0x30)
//   3 START  rw  [3:0] pd hold x 4 cycles (default 2 = 8), [7:4] bias settle x 8 cycles
//                (default 5 = 40); 0 gives one cycle                       reset value 0x52
//   4 SRCH   rw  [1:0] retime wait (default 2), [3:2] helper wake x 2 cycles (default 2 = 4),
//                [7:4] end threshold x 2: band 0's count for the end band's pull-in
//                (default 6 = 12)                                          reset value 0x6a
//   5 PULL   rw  [3:0] turn threshold (default 4), [7:4] pull-in windows a band (default 8)
//                                                                          reset value 0x84
//   6 HAND   rw  [3:0] hand-over settle x 8 cycles and lock settle x 2 cycles (default 6 = 48
//                and 12; 0 gives one cycle), [7:4] walk threshold (default 0)
//                                                                          reset value 0x06
//   7 STATUS ro  [7] lock, [6] lol (sticky until restart or reset), [5] cal_fail, [4] 0,
//                [3:0] state code; writes are ignored
//   A written register value takes effect where the sequence next loads the count.
//
// All outputs are flops (no output glitches into the analog macro) except reg_rdata.

`timescale 1ns / 1ps

module sspll_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec_up,
    input  logic       dec_dn,
    output logic [3:0] band,
    output logic       pd,
    output logic       hold,
    output logic       fll_en,
    output logic       ss_en,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);

  // ---------------------------------------------------------------- states
  localparam logic [3:0] ST_PD      = 4'd0;
  localparam logic [3:0] ST_BIAS    = 4'd1;
  localparam logic [3:0] ST_SWAIT   = 4'd2;
  localparam logic [3:0] ST_SCOUNT  = 4'd3;
  localparam logic [3:0] ST_EWAIT   = 4'd4;
  localparam logic [3:0] ST_ECOUNT  = 4'd5;
  localparam logic [3:0] ST_PWAIT   = 4'd6;
  localparam logic [3:0] ST_PCOUNT  = 4'd7;
  localparam logic [3:0] ST_HAND    = 4'd8;
  localparam logic [3:0] ST_LSETTLE = 4'd9;
  localparam logic [3:0] ST_LOCKED  = 4'd10;
  localparam logic [3:0] ST_CWAIT   = 4'd11;
  localparam logic [3:0] ST_CCOUNT  = 4'd12;
  localparam logic [3:0] ST_FAIL    = 4'd13;
  localparam logic [3:0] ST_VCOUNT  = 4'd14;
  localparam logic [3:0] ST_LWATCH  = 4'd15;

  // register reset values
  localparam logic [7:0] CTRL_RST  = 8'h4c;
  localparam logic [3:0] BAND_RST  = 4'h8;
  localparam logic [7:0] WIN_RST   = 8'd48;
  localparam logic [7:0] START_RST = 8'h52;
  localparam logic [7:0] SRCH_RST  = 8'h6a;
  localparam logic [7:0] PULL_RST  = 8'h84;
  localparam logic [7:0] HAND_RST  = 8'h06;
  // the timer's load for PD at reset: the pd hold of START's reset value (START[3:0] x 4 = 8
  // cycles, minus 1 as every *_m1 below), a constant since the reset branch may load constants only
  localparam logic [11:0] PDHOLD_RST_M1 = {6'd0, START_RST[3:0], 2'b00} - 12'd1;

  // ---------------------------------------------------------------- reset synchroniser
  logic [1:0] rst_sync;
  logic       rst_i_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_i_n = rst_sync[1];

  // ---------------------------------------------------------------- register block
  logic [3:1] ctrl_bits;     // [3] hand-over verify, [2] lol_chk_en, [1] force_band
                             // (restart, [0], is a pulse)
  logic [3:0] ctrl_int;
  logic [3:0] band_ovr;
  logic [7:0] win_r;
  logic [7:0] start_r;
  logic [7:0] srch_r;
  logic [7:0] pull_r;
  logic [7:0] hand_r;
  logic       restart;

  assign restart = reg_we && (reg_addr == 3'd0) && reg_wdata[0];

  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      ctrl_bits <= CTRL_RST[3:1];
      ctrl_int  <= CTRL_RST[7:4];
      band_ovr  <= BAND_RST;
      win_r     <= WIN_RST;
      start_r   <= START_RST;
      srch_r    <= SRCH_RST;
      pull_r    <= PULL_RST;
      hand_r    <= HAND_RST;
    end else if (reg_we) begin
      case (reg_addr)
        3'd0: begin
          ctrl_bits <= reg_wdata[3:1];
          ctrl_int  <= reg_wdata[7:4];
        end
        3'd1: band_ovr <= reg_wdata[3:0];
        3'd2: win_r    <= reg_wdata;
        3'd3: start_r  <= reg_wdata;
        3'd4: srch_r   <= reg_wdata;
        3'd5: pull_r   <= reg_wdata;
        3'd6: hand_r   <= reg_wdata;
        default: ;  // 7: STATUS is read-only
      endcase
    end
  end

  logic force_band, lol_chk_en, verify_en;
  assign force_band = ctrl_bits[1];
  assign lol_chk_en = ctrl_bits[2];
  assign verify_en  = ctrl_bits[3];

  // lol_f: the sticky loss-of-lock flag (set by CCOUNT). proof: the pull-in goes by the helper
  // alone until its decisions turn (after a loss of lock, and at a forced band), not straight to
  // the hand-over, and the hand-over's verify window is the lock check's.
  logic lol_f, proof;
  assign proof = lol_f || force_band;

  // ---------------------------------------------------------------- counts (in cycles, minus 1)
  // Each *_m1 is the value loaded into the timer so that the state lasts the named count.
  logic [11:0] pdhold_m1, bias_m1, waitw_m1, win_m1, pwin_m1, cwin_m1;
  logic [11:0] hset_m1, lset_m1, int_m1, watch_m1;
  logic [7:0]  win_len, pwin_len;
  logic signed [9:0] end_thr, bal_thr;   // signed: compared with signed nets
  logic [11:0] mix_thr;
  logic [3:0]  pull_max;

  always_comb begin
    win_len   = (win_r == 8'd0) ? 8'd1 : win_r;
    pwin_len  = (win_r[7:1] == 7'd0) ? 8'd1 : {1'b0, win_r[7:1]};
    // pd hold: x 4 cycles, 0 gives 1 cycle
    pdhold_m1 = (start_r[3:0] == 4'd0) ? 12'd0 : {6'd0, start_r[3:0], 2'b00} - 12'd1;
    bias_m1   = (start_r[7:4] == 4'd0) ? 12'd0 : {5'd0, start_r[7:4], 3'b000} - 12'd1;
    // retime wait + output flop + input flop, plus the helper wake (x 2 cycles)
    waitw_m1  = {10'd0, srch_r[1:0]} + {9'd0, srch_r[3:2], 1'b0} + 12'd1;
    win_m1    = {4'd0, win_len} - 12'd1;
    pwin_m1   = {4'd0, pwin_len} - 12'd1;
    cwin_m1   = {2'b0, win_len, 2'b00} - 12'd1;         // lock check: 4 x win
    watch_m1  = {win_len, 4'b0000} - 12'd1;             // watch after lock: 16 x win
    hset_m1   = (hand_r[3:0] == 4'd0) ? 12'd0 : {5'd0, hand_r[3:0], 3'b000} - 12'd1;
    lset_m1   = (hand_r[3:0] == 4'd0) ? 12'd0 : {7'd0, hand_r[3:0], 1'b0} - 12'd1;
    int_m1    = (ctrl_int == 4'd0) ? 12'd255 : {ctrl_int, 8'd0} - 12'd1;
    end_thr   = {5'd0, srch_r[7:4], 1'b0};
    bal_thr   = {6'd0, pull_r[3:0]};
    mix_thr   = {8'd0, hand_r[7:4]};
    pull_max  = (pull_r[7:4] == 4'd0) ? 4'd1 : pull_r[7:4];
  end

  // ---------------------------------------------------------------- decision input flops
  logic up_q, dn_q;
  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      up_q <= 1'b0;
      dn_q <= 1'b0;
    end else begin
      up_q <= dec_up;
      dn_q <= dec_dn;
    end
  end

  // net of this cycle's decision: +1 slow (up), -1 fast (dn), 0 none (or both, never expected)
  logic signed [9:0] inc, net, net_now, net_abs, net_dir;
  logic        is_up, is_dn;
  logic [11:0] nup, ndn, nno, nup_now, ndn_now, nno_now;
  logic        mixed;      // two of the three kinds (up, dn, none) seen more than mix_thr times each
  always_comb begin
    is_up = up_q && !dn_q;
    is_dn = dn_q && !up_q;
    if (is_up)      inc = 10'sd1;
    else if (is_dn) inc = -10'sd1;
    else            inc = 10'sd0;
    net_now = net + inc;
    net_abs = net_now[9] ? -net_now : net_now;
    nup_now = nup + {11'd0, is_up};
    ndn_now = ndn + {11'd0, is_dn};
    nno_now = nno + {11'd0, !is_up && !is_dn};
    mixed   = ((nup_now > mix_thr) && (ndn_now > mix_thr)) ||
              ((nup_now > mix_thr) && (nno_now > mix_thr)) ||
              ((ndn_now > mix_thr) && (nno_now > mix_thr));
  end

  // ---------------------------------------------------------------- sequencer
  logic [3:0]  state;
  logic [11:0] tmr;
  logic [3:0]  code;       // band code under trial / in use
  logic [1:0]  bidx;       // bit under trial
  logic [3:0]  pull_n;     // pull-in windows used at this band
  logic        fail_f;
  logic [1:0]  nb_n;       // neighbour steps made in this search (at most 2)
  logic        nb_dir;     // the direction of the first: 1 = to band + 1 (it was fast)
  logic        step_up_ok, step_dn_ok;  // a step to band + 1 / band - 1 is still allowed
  logic        first_w;    // the next pull-in window is the first (its sign is the reference)
  logic        s0_fast;    // sign of the first pull-in window: 1 fast (net < 0), 0 slow
  logic        hrst;       // fll_en held low this cycle: the helper's pfd and dividers restart
  logic        endp;       // the search ended at an end band: its reach is proved by the pull-in
  logic signed [12:0] pull_acc, acc_now;  // net of the pull-in windows so far at this band
  logic        onesided;   // |net| of the window so far at least 3/4 of win (a one-sided walk)
  logic        blank;      // a search or end window's first half: decisions not counted

  // the net counted in the direction of the first window's sign: <= bal_thr is the sign change
  // a neighbour step: at most two in a search, the second in the first one's direction only (a
  // search one band off and a band that cannot reach the target by a small margin lie on the
  // same side), never out of the bank
  always_comb begin
    step_up_ok = (code != 4'd15) && ((nb_n == 2'd0) || (nb_n == 2'd1 && nb_dir));
    step_dn_ok = (code != 4'd0) && ((nb_n == 2'd0) || (nb_n == 2'd1 && !nb_dir));
  end

  always_comb begin
    net_dir = s0_fast ? -net_now : net_now;
    acc_now = pull_acc + {{3{net_now[9]}}, net_now};
    onesided  = ({1'b0, net_abs[8:0]} >= {2'b00, pwin_len} + {3'b000, pwin_len[7:1]});
    blank   = (tmr >= {4'd0, pwin_len});
  end

  logic [3:0]  code_dec;   // code after the decision of the current trial
  logic [3:0]  code_next;  // the same with the next bit set for its trial
  always_comb begin
    code_dec = code;
    if (net_now > 10'sd0) code_dec[bidx] = 1'b0;
    code_next = code_dec;
    code_next[bidx - 2'd1] = 1'b1;
  end

  // The sequencer's shared steps (tasks of non-blocking assignments, called only from the
  // sequencer's always_ff below, which alone drives these registers).
  // clear_kinds / count_kinds: the counts of each kind of decision (up, dn, none) of a lock-test
  // window cleared, or taken on with this cycle's decision.
  task automatic clear_kinds();
    nup <= 12'd0;
    ndn <= 12'd0;
    nno <= 12'd0;
  endtask
  task automatic count_kinds();
    nup <= nup_now;
    ndn <= ndn_now;
    nno <= nno_now;
  endtask

  // to_pd: PD with every flag and count cleared, the timer loaded with pd_m1: the reset (with
  // PDHOLD_RST_M1) and a restart (with the pd hold of START as written). code, nb_dir, s0_fast
  // and pull_acc are not touched: the reset sets them apart, a restart leaves them (band keeps
  // its code for readback until BIAS loads the first trial; the others are loaded before use).
  task automatic to_pd(input logic [11:0] pd_m1);
    state   <= ST_PD;
    tmr     <= pd_m1;
    bidx    <= 2'd3;
    pull_n  <= 4'd0;
    net     <= 10'sd0;
    clear_kinds();
    lol_f   <= 1'b0;
    fail_f  <= 1'b0;
    nb_n    <= 2'd0;
    first_w <= 1'b1;
    hrst    <= 1'b0;
    endp    <= 1'b0;
  endtask

  // new_search: a search from its first trial (SWAIT, band 1000), or the pull-in at the override
  // when force_band = 1 (PWAIT), with no neighbour step made yet: from BIAS, and after a loss of
  // lock (CCOUNT, which adds the restart of the helper).
  task automatic new_search();
    tmr  <= waitw_m1;
    net  <= 10'sd0;
    nb_n <= 2'd0;
    endp <= 1'b0;
    if (force_band) begin
      code  <= band_ovr;
      state <= ST_PWAIT;
    end else begin
      code  <= 4'b1000;
      bidx  <= 2'd3;
      state <= ST_SWAIT;
    end
  endtask

  // restart_wait: the helper's restart (fll_en low for this cycle) and the wait before the next
  // window, in `next` (SWAIT, EWAIT or PWAIT).
  task automatic restart_wait(input logic [3:0] next);
    state <= next;
    tmr   <= waitw_m1;
    hrst  <= 1'b1;
  endtask

  // step_band: the neighbour step, to band + 1 (to_higher_code = 1: the oscillator was fast, one
  // band lower in frequency) or band - 1 (slow), and a new pull-in start with the helper's restart
  // (PWAIT); the caller has checked step_up_ok or step_dn_ok.
  task automatic step_band(input logic to_higher_code);
    code   <= to_higher_code ? code + 4'd1 : code - 4'd1;
    nb_n   <= nb_n + 2'd1;
    nb_dir <= to_higher_code;
    restart_wait(ST_PWAIT);
  endtask

  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      to_pd(PDHOLD_RST_M1);
      code     <= 4'b1000;
      nb_dir   <= 1'b0;
      s0_fast  <= 1'b0;
      pull_acc <= 13'sd0;
    end else if (restart) begin
      to_pd(pdhold_m1);
    end else begin
      hrst <= 1'b0;
      case (state)
        ST_PD: begin
          if (tmr == 12'd0) begin
            state <= ST_BIAS;
            tmr   <= bias_m1;
          end else tmr <= tmr - 12'd1;
        end

        ST_BIAS: begin
          if (tmr == 12'd0) new_search();
          else tmr <= tmr - 12'd1;
        end

        ST_SWAIT, ST_EWAIT: begin
          if (tmr == 12'd0) begin
            state <= (state == ST_SWAIT) ? ST_SCOUNT : ST_ECOUNT;
            tmr   <= win_m1;
            net   <= 10'sd0;
          end else tmr <= tmr - 12'd1;
        end

        ST_SCOUNT: begin
          if (tmr == 12'd0) begin
            net <= 10'sd0;
            if (bidx == 2'd0) begin
              code <= code_dec;
              // band 0 is never a trial: its end check reads it first; band 15 was the last
              // trial, and read fast (or balanced): its reach is proved by the pull-in
              restart_wait((code_dec == 4'd0) ? ST_EWAIT : ST_PWAIT);
              endp <= (code_dec == 4'd15);
            end else begin
              code <= code_next;
              bidx <= bidx - 2'd1;
              restart_wait(ST_SWAIT);
            end
          end else begin
            tmr <= tmr - 12'd1;
            if (!blank) net <= net_now;
          end
        end

        ST_ECOUNT: begin
          if (tmr == 12'd0) begin
            net <= 10'sd0;
            // still one-sided towards outside the bank at mid-rail: the band may still reach the
            // target between its mid-rail frequency and its table's end; the pull-in by the
            // helper alone proves it, or ends in cal_fail (no step leaves the bank)
            endp <= (code == 4'd0 && net_now >= end_thr) || (code == 4'd15 && net_now <= -end_thr);
            restart_wait(ST_PWAIT);
          end else begin
            tmr <= tmr - 12'd1;
            if (!blank) net <= net_now;
          end
        end

        ST_PWAIT: begin
          if (tmr == 12'd0) begin
            net      <= 10'sd0;
            pull_n   <= 4'd0;
            pull_acc <= 13'sd0;
            first_w  <= 1'b1;
            if (proof || endp) begin
              // after a loss of lock, at a forced band, or at an end band: the helper alone
              // first, until its decisions turn (the proof that this band reaches the target)
              state <= ST_PCOUNT;
              tmr   <= pwin_m1;
            end else begin
              state <= ST_HAND;
              tmr   <= hset_m1;
            end
          end else tmr <= tmr - 12'd1;
        end

        ST_PCOUNT: begin
          if (tmr == 12'd0) begin
            net      <= 10'sd0;
            first_w  <= 1'b0;
            pull_acc <= acc_now;
            if (first_w) s0_fast <= net_now[9];
            if ((first_w && net_abs <= bal_thr) || (!first_w && net_dir <= bal_thr)) begin
              // balanced, or the sign has turned: the frequency has passed the target
              state <= ST_HAND;
              tmr   <= hset_m1;
            end else if (pull_n + 4'd1 >= pull_max) begin
              // the direction from the net of every pull-in window at this band (a single
              // window can hold a wrong stretch)
              if (step_up_ok && acc_now < 13'sd0) begin
                step_band(1'b1);    // still fast: one band lower in frequency
              end else if (step_dn_ok && acc_now > 13'sd0) begin
                step_band(1'b0);    // still slow: one band higher in frequency
              end else begin
                state  <= ST_FAIL;
                fail_f <= 1'b1;
              end
            end else begin
              pull_n <= pull_n + 4'd1;
              tmr    <= pwin_m1;
            end
          end else begin
            tmr <= tmr - 12'd1;
            net <= net_now;
          end
        end

        ST_HAND: begin
          if (tmr == 12'd0) begin
            net <= 10'sd0;
            clear_kinds();
            if (verify_en) begin
              state <= ST_VCOUNT;
              tmr   <= proof ? cwin_m1 : win_m1;   // after a loss of lock or at a forced band: 4 x
            end else begin
              state <= ST_LSETTLE;
              tmr   <= lset_m1;
            end
          end else tmr <= tmr - 12'd1;
        end

        ST_VCOUNT: begin
          if (tmr == 12'd0) begin
            clear_kinds();
            net <= 10'sd0;
            if (mixed && !proof && onesided && step_up_ok && net_now < 10'sd0) begin
              // walking and mostly fast: the search ended a band too high; the neighbour step
              step_band(1'b1);
            end else if (mixed && !proof && onesided && step_dn_ok && net_now > 10'sd0) begin
              // walking and mostly slow: a band too low
              step_band(1'b0);
            end else if (mixed) begin
              // the phase still walks: not grabbed; the pull-in by the helper alone goes on, its
              // count too
              state   <= ST_PCOUNT;
              tmr     <= pwin_m1;
              first_w <= 1'b1;
              pull_n  <= pull_n + 4'd1;
            end else begin
              state <= ST_LWATCH;
              tmr   <= watch_m1;
            end
          end else begin
            tmr <= tmr - 12'd1;
            net <= net_now;
            count_kinds();
          end
        end

        ST_LWATCH: begin
          if (tmr == 12'd0) begin
            clear_kinds();
            if (mixed) begin
              // a walk after all (a band that cannot reach the target by a small margin): lol,
              // and the pull-in by the helper alone goes on at this band with its count
              lol_f   <= 1'b1;
              state   <= ST_PCOUNT;
              tmr     <= pwin_m1;
              net     <= 10'sd0;
              first_w <= 1'b1;
              pull_n  <= pull_n + 4'd1;
            end else begin
              state <= ST_LSETTLE;
              tmr   <= lset_m1;
            end
          end else begin
            tmr <= tmr - 12'd1;
            count_kinds();
          end
        end

        ST_LSETTLE: begin
          if (tmr == 12'd0) begin
            state <= ST_LOCKED;
            tmr   <= int_m1;
          end else tmr <= tmr - 12'd1;
        end

        ST_LOCKED: begin
          if (tmr == 12'd0) begin
            if (lol_chk_en) begin
              state <= ST_CWAIT;
              tmr   <= waitw_m1;
            end else tmr <= int_m1;
          end else tmr <= tmr - 12'd1;
        end

        ST_CWAIT: begin
          if (tmr == 12'd0) begin
            state <= ST_CCOUNT;
            tmr   <= cwin_m1;
            clear_kinds();
          end else tmr <= tmr - 12'd1;
        end

        ST_CCOUNT: begin
          if (tmr == 12'd0) begin
            clear_kinds();
            if (mixed) begin
              lol_f <= 1'b1;
              hrst  <= 1'b1;
              new_search();
            end else begin
              state <= ST_LOCKED;
              tmr   <= int_m1;
            end
          end else begin
            tmr <= tmr - 12'd1;
            count_kinds();
          end
        end

        ST_FAIL: ;  // safe state, left by restart or reset

        default: begin  // no unused code is left; kept for the case statement's completeness
          state <= ST_PD;
          tmr   <= pdhold_m1;
        end
      endcase
    end
  end

  // ---------------------------------------------------------------- output flops
  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      band     <= 4'b1000;
      pd       <= 1'b1;
      hold     <= 1'b1;
      fll_en   <= 1'b0;
      ss_en    <= 1'b0;
      lock     <= 1'b0;
      lol      <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      band     <= code;
      pd       <= (state == ST_PD) || (state == ST_FAIL);
      hold     <= (state == ST_PD) || (state == ST_BIAS) || (state == ST_SWAIT) ||
                  (state == ST_SCOUNT) || (state == ST_EWAIT) || (state == ST_ECOUNT) ||
                  (state == ST_PWAIT) || (state == ST_FAIL);
      fll_en   <= !hrst && ((state == ST_SWAIT) || (state == ST_SCOUNT) || (state == ST_EWAIT) ||
                  (state == ST_ECOUNT) || (state == ST_PWAIT) || (state == ST_PCOUNT) ||
                  (state == ST_HAND) || (state == ST_VCOUNT) || (state == ST_LWATCH) ||
                  (state == ST_CWAIT) || (state == ST_CCOUNT));
      ss_en    <= (state == ST_HAND) || (state == ST_VCOUNT) || (state == ST_LWATCH) ||
                  (state == ST_LSETTLE) || (state == ST_LOCKED) || (state == ST_CWAIT) ||
                  (state == ST_CCOUNT);
      lock     <= (state == ST_LWATCH) || (state == ST_LSETTLE) || (state == ST_LOCKED) ||
                  (state == ST_CWAIT) || (state == ST_CCOUNT);
      lol      <= lol_f;
      cal_fail <= fail_f;
    end
  end

  // ---------------------------------------------------------------- read mux (combinational)
  always_comb begin
    case (reg_addr)
      3'd0:    reg_rdata = {ctrl_int, ctrl_bits, 1'b0};
      3'd1:    reg_rdata = {band, band_ovr};
      3'd2:    reg_rdata = win_r;
      3'd3:    reg_rdata = start_r;
      3'd4:    reg_rdata = srch_r;
      3'd5:    reg_rdata = pull_r;
      3'd6:    reg_rdata = hand_r;
      default: reg_rdata = {lock, lol, cal_fail, 1'b0, state};
    endcase
  end

endmodule
