// sspll_ctrl: control logic of the 16 GHz sub-sampling PLL: start-up, band search on counts of
// the helper's edges (fcount), hand-over certified by the lock detector's window (lockdet), loss
// of lock, cal_fail, the loop-gain calibration (a count of the sensor ring ksens in BIAS, the code
// kcode of the filter's trim ktrim), register block.
//
// What has been run on this RTL: Verilator's lint, the Icarus reset test (tests/logic/reset_test.sv),
// the directed bench with its own crude macro model (tests/logic/ctrl_tb.sv, whose lock times are
// no figure of the design) and the logic's bench with the loops closed around the C++ loop model
// (build/bin/logic_bench, tests/logic/closed_bench.cpp, on the three corner parameter files):
// its figures, the model's and not a circuit run, are under "Closed-loop figures" below. The
// cycle counts are counted from this RTL. The grab range and the helper's pull-in quoted below
// come from the loop model alone (src/model/loop.hpp), the oscillator, pumps and filter of the
// corner files, with the controls set by hand (a scratch driver, not committed).
// The loop-gain calibration (sens_en, kcode, KCAL, KCNT; notes/logic-gain-calibration.md), on
// 2026-12-22: Verilator's lint (-Wall, 0 warnings), the reset test (0 unknown output bits of 26,
// 0 reset-value errors with kcode = 3 and sens_en = 0, PD left at edge 11) and the directed bench
// (0 failures, 5 cal_fail cases; its calibration cases listed in its header) were run on this
// RTL with its table (thresholds KT1 to KT7 and codes KC0 to KC7: "The gain calibration" below),
// and the closed-loop bench (logic_bench) on the three corners' measured parameter files
// ("Closed-loop figures" below).
// Layout: the stock OpenROAD flow (flow/run.sh with SIGNOFF_DIR=build/x/hc/flow, FLOW_CORES=2,
// as the sign-off bench `flow` runs it, 2026-12-22, on this RTL with the gain calibration; a
// scratch run, the sign-off bench prints its own): the finished layout with OpenRCX extraction
// and the 5 % derate gives setup slack 0.8956 ns at slow (1.08 V, 125 C; at hp[3] from cnt_q[3],
// the hand-over's logic) and 3.8185 ns at fast (1.32 V, -40 C; the port reg_rdata[7] from
// reg_addr[0], the read mux), hold slack 0.2783 ns at slow and 0.1080 ns at fast (both at ldl_q
// from the port ld_lo, -min 0), 0 routing and 0 antenna violations; 1983 cells from synthesis
// (194 flops, every one with its asynchronous clear), design area 27713 um^2 at 36 %
// utilization; 273 CPU s, 2 min 49 s of wall time.
//
// Clock and reset
//   clk    clk125, the transistor divide-by-4 of the reference: 8 ns at 500 MHz, 8.205 ns at
//          487.5 MHz, 7.805 ns at 512.5 MHz. Every count below is in clk125 cycles.
//   rst_n  asynchronous assert, synchronous release: rst_n clears a two-flop synchroniser at once,
//          and its release reaches the design's flops two clk rising edges later. Every flop of
//          the design is cleared by the synchroniser's output, so every output is known while
//          rst_n is low (after the first instant of assertion) and stays known after release
//          (tests/logic/reset_test.sv: 0 unknown output bits after release, PD left at the 11th
//          rising edge after release: 2 + 8 + 1).
//   Every output is a flop except reg_rdata (no glitch into the analog macro), sens_en and kcode
//   too (reset 0 and 3). ld_hi, ld_lo and
//   cnt pass through this block's input register; dec_up and dec_dn (the helper pfd's retimed
//   decisions) stay in the port list but drive nothing: no decision here is taken on them.
//
// Sign conventions
//   band[3:0] = b3..b0 of the binary-weighted cap_cmim bank. A HIGHER code switches in MORE
//   capacitance, a LOWER frequency: band 0 is the highest band, band 15 the lowest.
//   cnt: fcount's 1 GHz edges (f_osc / 16) while its synchronised en is high. At f_osc = 32 f_ref
//   exactly the count gains 8 a clk125 cycle of cnt_en, so a window of W cycles reads 8 W +- 1.
//   The error of a window is d = count - 8 W: d > 0 the oscillator is FAST (needs a higher code,
//   or vctl lower), d < 0 SLOW. d / (8 W) is the frequency error (1 count = 0.26 % at W = 48).
//   ld_hi = ld_lo = 0: the read is in the window (the sampled timing within X of the pump's null,
//   or of the opposite crossing half a period away); ld_hi or ld_lo = 1: out of the window;
//   both 1: no read (lockdet off, ss_en = 0), never taken as in-window.
//
// Latency counted in every wait (the state register changes at edge E0; its decode reaches the
// pins through the output flops at E1; a pin read at edge Ej by the input flops is acted on at
// E(j+1))
//   - A count round, in states TRIAL, PULL, HAND and CERT, at cycle p of the round (p = 0 at
//     entry), with pre = the round's cycles before its count window: cnt_clr = 1 for
//     p < pre - 1, cnt_en = 1 for pre <= p < pre + W, the read at p = pre + W + 3. So cnt_en
//     is high at the pins for exactly W cycles, from E(pre + 1) to E(pre + W + 1); cnt_clr
//     falls at the pins one cycle before cnt_en rises; the input flops take cnt at
//     E(pre + W + 3), two cycles after cnt_en fell at the pins (fcount's synchroniser stops the
//     count about 2 ns after that, and its ripple is far shorter than the remaining 14 ns); the
//     decision is made at E(pre + W + 4), when the next round starts.
//     A round lasts pre + W + 4 cycles.
//   - The helper's wake (the search's first trial): the helper is woken once a search, at the
//     first trial's entry (fll_en = 1 from p = 0, at the pins from E1; it was low in BIAS or
//     LOCKED), and runs through every trial of the search and the hand-over: the search decides
//     on counts, not on the helper pfd, so nothing needs its restart between trials. pre = wake
//     (WIN[7:6] + 3 = 5 cycles), so cnt_en rises at the pins wake cycles after fll_en: 39.0 ns at
//     512.5 MHz (40 ns at 500, 41.0 ns at 487.5), and the count starts one or two 1 GHz edges
//     later (fcount's synchroniser), against fb's first edge 6.0 to 28.0 ns after fll_en rises on
//     transistors over the corners at 0 and 100 C (hdiv4.spice, the wake table: typ 8.4 to 9.4,
//     slow 14.5 ns at 100 C and 28.0 ns at 0 C, fast 6.0 to 7.0): 11.0 ns of margin at 512.5 MHz
//     over 28 ns (9 ns over 28 ns + the synchroniser's 2 ns). A chain that starts after cnt_en's
//     rise loses about one count a ns late (0.26 % at W = 48).
//   - The gain calibration's round, in BIAS (once a BIAS, p = the cycle since BIAS's entry):
//     pre = KPRE = 2, W = KW = 32 (fixed, not a register): cnt_clr high at the pins E1 to E2
//     (it was high in PD), cnt_en high at the pins for exactly 32 cycles, E3 to E35, the read at
//     p = 37 (the input flops take cnt at E37), the code and KCNT taken at E38, kcode at the pins
//     at E39 (KCAL[7] = 0). cnt_clr is high again from p = 38 while BIAS lasts. sens_en is high at
//     the pins from E1 after BIAS's entry to E1 after its exit: the ring runs 2 cycles before
//     cnt_en rises and stops at TRIAL's (or PWAIT's) E1, before the first trial's cnt_clr falls.
//     BIAS lasts max(bias_settle, KPRE + KW + 4 = 38) cycles, so the round is always whole.
//   - Between trials (the search's second to fifth): pre = 2. The band under trial switches at the
//     pins at E1 (the decision's output flop), cnt_clr is high at the pins from E1 to E2 and
//     cnt_en rises at E3: two cycles (15.6 ns at 512.5 MHz) after the band switch, against the
//     bank's switch (fast) and the varactor gate's lag of about 2.9 ns (its 9.8 kohm and 290 fF,
//     the share of vctl's action behind it; vctl is held at mid-rail through the search).
//   - PWAIT (before every pull-in, the one place whose pfd must start fresh: fllcp pumps on its
//     decisions): fll_en low for PWAIT's first cycle (p = 0; the helper's dividers, pfd and
//     fcount's prescaler leave reset together at its rise), high from p = 1 (pins E2), hold = 1;
//     PWAIT lasts wake - 1 cycles and PULL's first round has pre = 2, so PULL's first cnt_en
//     comes wake cycles after fll_en's rise at the pins, as at the first trial.
//   - HAND and CERT rounds, PULL rounds after the first: pre = 2 (cnt_clr one cycle, one cycle
//     clear), so a round lasts W + 6 cycles (54). ss_en rises at the pins at E1 after HAND's entry,
//     and lockdet's first reads come its latency later. CERT's entry starts a fresh round.
//   - The lock test: a read taken at edge Ej by the input flops ends the run of LCERT at E(j+1)
//     (state LOCKED), lock at the pins at E(j+2). The loss-of-lock test the same: the LOUT-th
//     consecutive out-of-window read taken at Ej, lol = 1 and lock = 0 at the pins at E(j+2).
//
// State machine (STATUS[3:0] gives the state code)
//   0 PD      pd = 1, hold = 1, fll_en = fcp_en = ss_en = 0, cnt_clr = 1. Entered at reset and on
//             restart; after pd_hold cycles -> BIAS.
//   1 BIAS    pd released, the same otherwise; sens_en = 1 (the gain sensor's ring runs; sens_en
//             is 0 in every other state) and the gain calibration's count round (pre 2, KW 32,
//             the read at p = 37): kcode's calibrated value = the table of the count (see "The
//             gain calibration"), KCNT = the count >> 2. After max(bias_settle, 38) cycles:
//             force_band = 0 -> TRIAL (band 1000, the first trial); force_band = 1 -> PWAIT at
//             BAND[3:0].
//   2 TRIAL   the search: hold = 1 (vctl at mid-rail), fll_en = 1 (risen once, at the first
//             trial's entry), fcp_en = 0, ss_en = 0; band = the code under trial (the decided bits
//             above, the bit under trial set, the bits below 0). One count round a trial (pre =
//             wake at the first, 2 at the others). Binary, MSB
//             first: d >= 0 (fast, or exact) keeps the bit, d < 0 (slow) clears it.
//             The logic keeps the code and |d| of the last trial that read fast (F) and of the
//             last that read slow (S). After b0 the binary result b is F's code (b = 0 when no
//             trial read fast) and b + 1 is S's code: a bit is kept only when its trial reads
//             fast, and every bit below the last fast trial's bit was cleared, so b is that
//             trial's code; every bit below the last slow trial's bit was kept, so that trial's
//             code is b + 1. Both neighbours of the target's crossing are therefore measured,
//             but for b = 0 (every trial slow: band 0 is never a trial of the binary search),
//             where a fifth trial measures band 0. b = 15 (every trial fast) has no b + 1.
//             The band kept and the hand-over, with d_F >= 0 the count error of F and d_S < 0
//             that of S (a fifth trial that reads slow makes band 0 S, with no F):
//               (a) S exists, |d_S| <= TOL / 4 (1 count) and F is absent or d_F > TOL / 2
//                   (2 counts) -> HAND at S, with the slow-side check (HAND below);
//               (b) else F exists with d_F <= TOL -> HAND at F (F at TOL, up to 1.3 %, before
//                   an S more than one count slow: at slow an S at -0.5 to -0.6 % does not grab
//                   and an F at +1 % grabs within about 0.65 us; logic_bench, slow file);
//               (c) else both exist with |d_S| < TOL -> HAND at S with the check;
//               (d) else (an end band read beyond its mid-rail by more than TOL, or a gap in the
//                   bank) -> PWAIT at the nearer of the two, whose pull-in proves the reach or
//                   ends in cal_fail.
//             Why: the sub-sampling loop alone grabs far better from a fast oscillator than from a
//             slow one (see "The hand-over's grab range" below): its mean pump current over a walk
//             is negative (the sampler's table peaks at -27 uA against +21 uA at typ), so vctl
//             drifts down, which helps a fast start and hinders a slow one. F is the default; S
//             only when it reads within one count and F is more than two counts off.
//   3 PWAIT   hold = 1 (vctl back to mid-rail), the helper's restart (fll_en low one cycle) and
//             its wake wait -> PULL. Before every pull-in (an end band, a failed hand-over, a
//             neighbour step, a forced band).
//   4 PULL    the pull-in by the helper's pump: fcp_en = 1, hold = 0, ss_en = 0, fll_en = 1. Count
//             rounds (pre 2, W + 6 cycles each). A round with |d| <= TOL, or whose sign has
//             turned against the first round's (the frequency has passed the target: this band
//             reaches it) -> HAND. After PMAX rounds without that: a neighbour step in the
//             direction of the last round's sign (d > 0, still fast: band + 1; d < 0: band - 1)
//             -> PWAIT, or FAIL where no step is allowed (below).
//   5 HAND    the hand-over: hold = 0, ss_en = 1, fcp_en = 0, the helper still on for fcount (no
//             restart: it runs on from the search's wake or the pull-in's). hp counts the cycles from the hand-over's entry (saturating at 255);
//             run = the number of consecutive in-window reads, counted from the hand-over's start
//             and never reset at a round's boundary (an out-of-window read or a "no read" sets it
//             to 0). Count rounds (pre 2) run on; each read keeps its error d for the failure's
//             decision. When run reaches 8 -> CERT. The slow-side check, once, at hp = hchk
//             (80 cycles, 0.66 us at 487.5 MHz), only at S kept by (a) or (c): run < 4 there
//             (the loop has not grabbed) -> the band switches to F in place (ss_en stays, run = 0,
//             a new round), or without F the hand-over has failed. The time limit: at hp >= htmax
//             (192 cycles, 1.57 us at 487.5 MHz) the first out-of-window read ends the hand-over
//             as failed; a run under way is never cut off by it.
//             A failed hand-over: the first failure at a band: a neighbour step by the last
//             count's sign when its |d| > TOL (the loop is off by more than the tolerance: the
//             band does not reach, or a wrong harmonic), otherwise (or with no step allowed) the
//             pull-in -> PWAIT; the second failure at the band: the neighbour step by the sign of
//             d (d = 0 or no step allowed: FAIL).
//   6 CERT    a run of 8 or more under way, the same outputs: a fresh count round starts at entry,
//             so its window lies inside the run (run >= 8 at its start, its read 53 cycles later,
//             at run >= 61, before LCERT = 80). cnt_ok = the last count of this CERT within TOL,
//             cleared by an out-of-window read. Lock when run reaches LCERT with cnt_ok ->
//             LOCKED. A count outside TOL in CERT (a static timing at a wrong frequency: a wrong
//             harmonic or an alias) fails the hand-over at once. An out-of-window read -> HAND
//             (or the failure, past the time limit).
//   7 LOCKED  lock = 1, ss_en = 1, fll_en = 0 (the helper draws nothing and is never woken while
//             locked), fcp_en = 0, hold = 0, cnt_clr = 1. oc = the number of consecutive reads
//             out of the window ("no read" counts as out); oc = LOUT -> lol = 1, lock = 0, and a
//             new search from TRIAL (band 1000), or PWAIT at BAND[3:0] with force_band = 1;
//             no BIAS, so no new gain calibration: kcode and KCNT stay.
//   8 FAIL    cal_fail = 1, the safe state: pd = 1, hold = 1 (vctl tied to mid-rail), fll_en =
//             fcp_en = ss_en = cnt_en = 0, cnt_clr = 1, lock = 0; band keeps the code where the
//             search or the pull-in ended, for readback. Left only by restart or reset. The macro
//             is then as in PD: pd turns the bias block's five currents off (the sampler's pump,
//             the oscillator, div2, both cmlbufs, fllcp's bias); fll_en = 0 stops hdiv4,
//             cml2cmos, tspc4, the pfd's fb side and detector and fcount's clock; ss_en = 0 the
//             lock detector's comparators and the pulser's pump pulse. Still powered and drawing:
//             the pulser's receiver, refo, trk and trkb, refdiv4 (so clk125 and this register
//             block keep running), retime, the pfd's reference-side dividers, the lock detector's
//             window reference and bias dividers, the sampler's vcm divider, fllcp's hold divider
//             (hold = 1) and the vco's and div2's rppd bias dividers on vddh (circuits/*.spice).
//   Codes 9 to 15 are never entered; the case statement's default returns to PD.
//   A write of 1 to CTRL[0] (restart) sends any state to PD and clears lol and cal_fail; PD then
//   leads to BIAS, whose count round calibrates the gain again (kcode keeps the last code until
//   that round's read).
//   lol stays set (sticky) after the new search has locked again, until restart or reset.
//   Neighbour steps: at most NSTEP (2) in a search, the second in the first one's direction only
//   (a second step back would return to the band that failed), never out of the bank (no step
//   up from band 15 or down from band 0), none with force_band (a forced band that cannot reach
//   ends in cal_fail). A step resets the hand-over failures and the pull-in rounds.
//   Ways to cal_fail: a reference outside the bank (the end band's pull-in rounds stay one-sided
//   and no step leaves the bank, or its hand-overs fail twice), a forced band that cannot reach,
//   a band that cannot reach with no step left.
//
// Counts, defaults and why (reference 500 MHz unless named)
//   W = 48 cycles (WIN[5:0]): 384 counts at lock, 1 count = 0.26 %, against bands about 1 %
//     apart (typ corner's tables) and a wrong harmonic 3.1 % off (12 counts). At most 63, so that
//     8 W + the bank's widest error stays below the 10-bit counter's wrap (504 counts: a
//     frequency up to 2.03 x 32 f_ref reads without a wrap).
//   wake = 5 cycles (3 + WIN[7:6]): see the helper's wake above; 4 cycles would leave 3.2 ns at
//     512.5 MHz over 28 ns, 1.2 ns over 28 ns + the synchroniser. It is spent once a search
//     (and once a pull-in), so the margin costs one cycle of a cold start.
//   TOL = 4 counts (LOL[7:4], 1.04 %): the hand-over's count must be within TOL. A locked loop
//     reads 8 W +- 1 (TOL >= 1). The reads' only alias with lockdet's four edges a clk125 cycle
//     (below) is a walk of 31.25 ps a reference edge, e = 1.5625 %, 6.0 counts at W = 48 (and its
//     multiples: 3.125 %, the wrong harmonic, 12 counts); that count reads 5 to 7, so TOL must
//     stay below 5 to reject it: TOL = 4 does, with one count of margin. The search's choice uses
//     TOL / 4 and TOL / 2 (1 and 2 counts) and TOL itself (see TRIAL).
//   pd_hold = 8 cycles (START[3:0] x 4): pd held after reset while clk125 and the synchroniser
//     run.
//   bias_settle = 40 cycles (START[7:4] x 8): 320 ns at 500 MHz and 312 ns at 512.5 MHz against
//     the bias block's settling of 207 / 294 / 174 ns at typ / slow / fast after pd falls. Not
//     trimmed: 36 cycles would leave 281 ns at 512.5 MHz, short of slow's 294 ns. BIAS lasts
//     max(bias_settle, 38): the gain calibration's round (2 + 32 + 4) fits in the 40, so it adds
//     0 cycles at the defaults; with START[7:4] below 5 BIAS lasts 38 cycles, not less.
//   The gain calibration (why: the loop's bandwidth follows Kpd x R1 x Kvco over process,
//     supply and temperature; a gated ring, ksens, on fcount's clk pin while sens_en = 1, sets the
//     3-bit code of the filter's series trim, ktrim: R1 + trim = 1000 + 90 x code ohm at typ):
//     KW = 32 cycles: at the ring's planned 1.0 to 2.0 GHz at fcount's clk pin (fcount counts its
//     rises / 2) a window reads f / 2 x 256 ns = 128 to 256 counts, 0.4 to 0.8 % a count against
//     the table's steps of about 7 to 9 %, far below the 10-bit counter's wrap (1023: 8 GHz), and
//     the round fits in BIAS's 40 cycles. The count scales with the clk125 period: 2.5 % more at
//     487.5 MHz than at 500 (8.205 ns), 2.4 % less at 512.5 MHz, for the same ring.
//     The table: the count's interval n = (count < KT1) + (count < KT2) + ... + (count < KT7),
//     KT ascending (a low count, slow silicon, gives a high n), and kcode = KC[n], the interval's
//     code. KT1..KT7 = 124, 142, 160, 177, 220, 287, 354 counts; KC0..KC7 = 4, 4, 4, 3, 4, 5, 6, 7.
//     Why: the sensor's counts at 500 MHz on transistors are 133 / 186 / 253 at slow / typ / fast
//     (benches/ksens/ksens.sp, circuits/ksens.spice's header), and the codes that hold the loop
//     model's bandwidth nearest 40 MHz over the reference range there are 6 / 3 / 4 (the bench
//     model's open loop at each code on that corner's blocks, each reference at the band its cold
//     start locks in, scratch runs of 2026-12-22; notes/loop-gain-calibration.md). The table turns
//     between typ and fast: the sampler's gain rises 1.29 times from typ to fast, but the
//     varactor's slope where fast's bands lock is lower (467 to 630 MHz/V against typ's 627 to
//     714) and the rppd sheet 0.90 of typ's, so fast needs a larger R1 than typ; the table is
//     measured at the three corners alone, and the codes between slow and typ (5 and 4) follow a
//     straight line through slow's and typ's. The thresholds lie where that line crosses the half
//     codes, 177 and 220 halfway (by the line) between typ's count and the next interval's, 287
//     and 354 beyond fast at the same spacing. Each corner's count sits 4.8 % or more inside its
//     interval (typ 177 <= 186 < 220; slow 124 <= 133 < 142; fast 220 <= 253 < 287): past the
//     reference's +-2.5 % and the sensor's 20-sample mismatch spread at typ (1.434 to 1.479 GHz,
//     183.6 to 189.3 counts, benches/ksens/ksens-mc.sp).
//     kcode = KCAL[6:4] instead while KCAL[7] = 1 (at the pin one clk edge after the write's
//     edge); with KCAL[7] back to 0 the last calibrated code returns. Reset 3 (the trim's nominal),
//     held through PD and BIAS until the first read.
//   LCERT = 80 reads (CERT): each the OR of four reference edges, so 80 reads cover 320 edges,
//     640 ns (80 x 8 ns; 624 ns at 512.5 MHz); a loop off by e walks e x 640 ns: they certify
//     e < width / 640 ns; lockdet's widths 8.0 / 9.9 / 8.0 ps at typ / slow / fast (its parameter
//     deck at the loop's amplitude in scratch runs of the bench model, 2026-12-22, the ld_win_*
//     entries of tests/cases/model/params-*.txt) give 12.5 / 15.5 / 12.5 ppm at 500 MHz and at most
//     15.9 ppm at 512.5 MHz, below 20; over a fixed-seed mismatch run the widths reach 12 to 13 ps
//     on three of 30 parts (doc/tables/lockdet-mm.txt), about 20 ppm. CERT's count: LCERT >= 61 to
//     lock.
//   hchk = 80 cycles ((HAND[3:0] + 4) x 8): the slow-side check. In the model at slow the loop
//     grabs from S at -0.43 % (487.5 MHz, band 6 at mid-rail) with its run started 62 to 74 cycles
//     after ss_en (the logic bench's delay_487.5_*, state_487.5_*: lock 3.430 to 3.528 us); a
//     check at 48, 64 or 72 cycles cut those grabs off or others and passed 4 us (logic_bench on
//     params-slow.txt, 89, 24 and 9 failed cases), 80 left 6.
//   htmax = 192 cycles (HAND[5:4] x 64): the hand-over's time limit; room for a grab from F at
//     +0.8 % at slow (0.7 to 1.0 us in the model) after a switch at hchk.
//   PMAX = 6 rounds (CTRL[7:4]): 6 x 54 = 324 cycles (2.6 us) of pull-in at a band, against the
//     helper loop's turn at the frequency's far extreme after about 0.8 us (its loop on the
//     shared filter is barely damped); a band that cannot reach stays one-sided over them.
//   NSTEP = 2 (CTRL[3:2]): a search one band off and a band that cannot reach the target by a
//     small margin lie on the same side.
//   LOUT = 2 reads (LOL[3:0]): one out-of-window read alone (a noise hit on the comparators)
//     does not drop lock; two in a row do.
//
// Cold-start lock (reset release to lock = 1 at the pin), in cycles of clk125, counted from this
// RTL with the defaults (edges after the release of rst_n):
//     synchroniser 2 + PD 8 + BIAS 40 (max(bias_settle 40, the gain round's 38): the calibration
//     adds 0) + the first trial (wake 5 + 48 + 4 = 57) + 3 trials x
//     (2 + 48 + 4 = 54) 162 = 269 (HAND entered) + 1 (ss_en's output flop) + L + 79 (the further
//     LCERT - 1 reads) + 1 (the state register) + 1 (lock's output flop) = 351 + L,
//   with L = the cycles from ss_en's rise at the pins to the first in-window read of the run
//   that certifies, at the pins (lockdet's latency and the loop's grab). The certifying count
//   starts at CERT's entry (run = 8) and is read at run = 61, before the run can end, so it adds
//   nothing. A fifth trial (a target above band 1's mid-rail) adds 54. A switch from S to F at the
//   slow-side check adds hchk = 80 cycles to L before F's own grab.
//     At 487.5 MHz (8.205 ns): 351 cycles = 2.880 us + L; against 3.6 us (438.7 cycles), L up to
//     87 cycles (0.72 us) with four trials and up to 33 cycles (0.27 us) with five; against 4 us
//     (487.5 cycles) L up to 136 cycles.
//     At 500 MHz: 2.808 us + L; at 512.5 MHz: 2.740 us + L (with five trials: 3.161 us + L, L up
//     to 56 cycles).
//     (A restart before every trial with the same 5-cycle wait would take 4 x (1 + 5 + 48 + 4) =
//     232 cycles for the four trials against 57 + 162 = 219 here: 13 cycles, 0.11 us, a cold
//     start.)
//   The band 1 frequencies at the search's hold voltage in the corner parameter files
//   (tests/cases/model/params-typ, -slow, -fast.txt, the bench model's band tables on
//   transistors in the clean-clone CI run of commit 7b3088d, read at hold_v_mid, linear between
//   the tables' points): typ 16.94, slow 16.31, fast 17.61 GHz. At typ and fast they lie above
//   16.4 GHz, so the references 487.5 to 512.5 MHz take four trials; at slow a reference above
//   509.6 MHz takes a fifth (512.5 MHz: band 1 reads about 0.6 %, two counts, slow). A switch from S to F
//   costs 80 cycles and F's grab; a failed hand-over costs at least its 192 cycles and a pull-in
//   (4 + 54 a round) or a step: such a start passes 3.6 us, and the switch passes it too.
//   (The directed bench's crude model, L = 3 + its grab of 8 + error / 10 MHz cycles, locks its
//   cold starts in 365 to 373 cycles, 423 with the fifth trial: tests/logic/ctrl-tb.sh on this
//   RTL, 2026-12-22, the same counts as its run on the RTL before the gain calibration (the
//   370 to 378 and 430 written here before, of 2026-12-20, came from an earlier state of the RTL
//   or of the bench); not a figure of the design.)
//
// Closed-loop figures (the loop model's, not a circuit run): build/bin/logic_bench
// tests/cases/model/params-typ.txt tests/cases/model/params-slow.txt
// tests/cases/model/params-fast.txt on the files of the commit that added the gain calibration
// (the bench model's parameters in scratch runs on its circuits: the gain sensor and trim
// measured, five points a band), on this RTL and src/model/ of that commit:
//   failures = 4 in 4 of 3996 cases (typ 2, slow 1, fast 1); cal_fail_cases = 15 (5 a file, each
//   a reference no band reaches); no gain-calibration check failed. ref_mid8-0.01%_drawn at typ
//   (491.529 MHz, band 8) shows lock at 2.873 us and then 1954 cycle slips with lock high (a
//   lock-flag lie); bank_lo15+0.10% at typ (4.148 us), bank_hi0-0.10% at slow (4.599 us) and
//   bank_hi0-0.40% at fast (5.171 us), references beside the bank's ends, lock after 4 us. Not
//   traced further. Every cold start where a band reaches: typ 2.755 / 2.864 / 4.148 us (min /
//   median / max), slow 2.765 / 2.896 / 4.599, fast 2.755 / 2.872 / 5.171. With the measured
//   five-point band tables the search's slow-side misses of the earlier files (107 late cold
//   starts at slow, below) are gone. Earlier runs' figures, kept for the search's record:
//   (before the calibration) build/bin/logic_bench
// tests/cases/model/params-typ.txt tests/cases/model/params-slow.txt
// tests/cases/model/params-fast.txt on the files of commit 568e942, those that the bench model
// of the clean-clone CI run of commit 7b3088d made (the lock detector with its dummy
// track-and-hold: its windows from its parameter deck, ld_latency 1, pfd_release_delay from the
// helper deck), on this RTL's logic and src/model/ as at commit 098b9f7 (unchanged since but for
// comments):
//   failures = 111 in 110 of 3981 cases (1321 / 1273 / 1387 on the typ / slow / fast file):
//   typ 1, slow 109, fast 0; cal_fail_cases = 15 (5 a file, each a reference no band reaches).
//   No lock-flag lie (every 1 us window with lock high within 20 ppm, no slip, the helper off
//   while locked), no lol on a locked loop, every ramp's lol within the stated time (0.42 us
//   before to 0.25 us after the ramp's end), on every file.
//   Every cold start where a band reaches: typ 2.755 / 2.880 / 5.308 us (min / median / max),
//   slow 2.769 / 2.929 / 5.373, fast 2.771 / 2.840 / 3.367; the forced bands 1.592 (typ,
//   force_6), 1.616 (slow, force_3) and 1.624 us (fast, force_11).
//   The misses: at slow 107 cold starts lock after more than 4 us (4.002 to 5.373 us; the nominal
//   delay_500_00.00ns at 4.048 us), ref_lo3+0.20%_drawn and grid_488.20 do not lock within
//   their run, grid_488.20 (a band reaches it) ends in cal_fail at 5.850 us, and reset_search
//   locks 4.064 us after its second release; at typ bank_lo15+0.10% locks at 5.308 us. At slow
//   band 3, the band nearest 16 GHz, runs 1684 ppm slow at the search's hold voltage, within a
//   count of the target: in some chain states and wakes it reads one count slow, the search
//   takes band 2 (lock point 0.333 V) and the helper's pull-in takes 1.3 us
//   (notes/logic-search-slow-dummy.md). Not mended yet.
//   Without a file (the built-in parameters, 1300 cases): failures = 0 (the run on commit
//   098b9f7). On that commit's files (placeholder lock detector entries, 3945 cases) the bench
//   failed 1 check, grid_493.30 at slow, 4.930 us: S (band 5) at -0.49 % read one count slow
//   and F (band 4) three fast, so rule (a) took S, which did not grab; the switch to F at hchk,
//   F at +0.9 % not locked within the time limit, the pull-in's hand-over locked at 4.93 us
//   (notes/logic-handover-grab.md).
//   Rule (b) took F only with d_F < TOL before: ref_lo4+0.40%_late (4.076 us) and grid_493.70
//   (4.067 us) took S at -0.57 % by (c), which did not grab, and F after the switch; with d_F <=
//   TOL they take F at once. A stricter (a) (S only when F is more than 3 counts off) failed 2
//   other slow cases (ref_lo1+0.02%_fixed 4.085 us, ref_lo2+0.02%_late 4.006 us) and was not kept.

// Loss of lock (LOCKED)
//   A loop off by e walks its sampled timing e x 8 ns a read; from anywhere inside a window of
//   width 2 X it is out after at most 2 X / e, and stays out for the next LOUT reads while
//   e x 8 ns is below the gap to the other window (31.25 ps - 2 X, 21 to 25 ps with lockdet's
//   widths: e below about 0.26 %). lol = 1 and lock = 0 at the pin within
//     2 X / e + (LOUT + ld_lat + 2) cycles,
//   ld_lat = lockdet's latency, the cycles from the reference edge read to the clk125 edge at
//   which this block's input flops take it. The count: the first read shown after the timing has
//   left the window comes at most 1 cycle later (one read a cycle), the LOUT-th LOUT - 1 cycles
//   after it, each ld_lat late at the input flops, then the state register and lol's output flop
//   (2): 1 + (LOUT - 1) + ld_lat + 2.
//   At 20 ppm, widths 8.0 / 9.9 / 8.0 ps (typ / slow / fast): 400 / 500 / 400 ns + LOUT + ld_lat
//   + 2 cycles.
//   (tests/logic/ctrl_tb.sv checks this bound at 20 ppm, 100 ppm, 0.1 % and 2.5 %.)
//
// Blind spots that remain
//   - The gain calibration counts once a BIAS: a temperature or supply drift after start-up is not
//     followed (a loss of lock does not recalibrate; a restart does). Its count scales with the
//     clk125 period (+-2.5 % over 487.5 to 512.5 MHz), a third of a table step: near a threshold
//     the reference alone can move the code by one, and so can the count's +-1 (the synchroniser,
//     the ring's phase). A ring that does not run (no sensor, sens_en not wired) reads 0: code 7.
//   - Aliasing of the reads. lockdet reports at each rising clk125 edge the OR over the four
//     reference edges of that clk125 cycle (ld_hi or ld_lo if any of the four was out; in-window
//     only when all four were in), so the reads are not aliased at 1 / 256 (a walk of half a
//     period, 31.25 ps, a clk125 cycle: 3906 ppm multiples). With all four edges read, a walk
//     that returns to a window every reference edge is still unseen: e x 2 ns = 31.25 ps (both
//     windows, 31.25 ps apart, read in-window), e = 1.5625 %, and its multiples (3.125 % is the
//     wrong harmonic, a truly static timing). LCERT reads stay in a window when the residue
//     e' = e - k x 1.5625 % is below width / (LCERT x 8 ns) (9.4 to 15.6 ppm). The count
//     rejects every k >= 1: at W = 48 k = 1 reads 6.0 +- 1 counts, beyond TOL = 4 (see TOL), and
//     CERT's count lies inside the run. The same aliasing applies after lock: lol comes within
//     2 X / |e'| + (LOUT + ld_lat + 2) cycles of the nearest alias, never for e' = 0 (a loop that
//     jumps from lock to 1.5625 % while locked is not seen; its transit is).
//     The loop model (src/model/loop.hpp, L3) reads the same OR over four reference edges (the
//     four ending ld_latency edges before the clk125 edge), so the 3906 ppm aliases are gone
//     from the figures above (tests/model/test_lockcount.cpp: a walk of half a period a clk125
//     cycle reads out at every edge).
//   - After lock the helper is off, so a loop that slips to a neighbouring harmonic (n = 31 or
//     33, a static timing again) is not seen once it sits there; its transit walks across the
//     windows at up to 3 %, and lol comes only if LOUT consecutive reads of the transit are out.
//   - The count's +-1 (the synchroniser's start and stop against the 1 GHz phase): a trial within
//     one count (0.26 %) of 32 f_ref may read either sign, and the band kept may be the one of
//     b, b + 1 that is up to two counts (0.52 %) farther; both are then within about half a step
//     of the target. A band that cannot reach it is put right only by the failed hand-over and
//     the pull-in or a step, past the 3.6 us.
//   - A helper wake later than the wait (the chain's first edges after cnt_en's rise, 39 ns after
//     fll_en's at 512.5 MHz) shortens the first trial's count by one per ns late (0.26 %
//     a ns), and only that trial's: the later trials count a chain that has run since the wake.
//     WIN[7:6] sets the wait from 3 to 6 cycles (23.4 to 46.8 ns at 512.5 MHz); each cycle adds
//     one cycle to a search and to a pull-in.
//   - The search assumes a monotonic bank (each higher code lower in frequency); a pair of bands
//     out of order can end it at a band that is not the nearest, put right, within NSTEP steps,
//     only by the failed hand-over.
//   - The pull-in judges a round by its mean count; a round that averages within TOL while the
//     helper loop swings through the target hands over at a point of the swing. In the model the
//     helper (fllcp through its pfd, the shared filter) barely damps and does not settle: the
//     earlier model of the pfd's release let the ref side lead by 0 to 8 ns after a restart, and
//     the frequency swung by about omega_n x that lead: +-0.4 % with the least lead to the band's
//     ends with the most, with a period of 1.5 to 2.5 us and a limit cycle in the 248 ps dead
//     zone (typ, band 7, 500 MHz, from +0.5 %). The pfd's rule now (circuits/pfd.spice, the
//     model's E5) puts the first compared pair within one reference period, ref - fb in (t_rel -
//     2 ns, t_rel]; the swing was not measured again under it. So no count window can hand over from it "within the grab
//     range" in time: the pull-in stays the fallback (an end band, a failed hand-over, a forced
//     band), and the normal path hands over from mid-rail at the band the loop grabs from.
//   - The hand-over's grab range (the model, the sub-sampling loop alone from mid-rail with the
//     filter settled, run start of 80 in-window reads after ss_en): typ and fast grab from -0.45 %
//     to +1.0 % within 0.4 us; slow from -0.35 % (0.14 to 0.49 us) and from +0.8 % (0.52 to
//     0.98 us), not always from -0.45 % (0.30 to 1.05 us, band 12 not at all) nor from +1.0 %.
//     At slow a target whose S sits at -0.4 to -0.6 % and whose F at +0.6 to +0.8 % (bands
//     1.1 to 1.2 % apart) is read by counts of +-1 (0.26 %): the choice may take S, which then
//     grabs late or not, and the switch to F at hchk costs 80 cycles: lock after 4 us there
//     (see the figures).
//
// Register map (reg_addr[3:0]; reg_we writes reg_wdata at reg_addr on a rising clk edge;
// reg_rdata is combinational: the register at reg_addr in the same cycle). A written field
// takes effect where the sequence next uses it (a count round's length at its next round, a
// limit at its next test); force_band and BAND[3:0] at the next search (reset release, restart,
// loss of lock). "0 read as N": the field's value 0 acts as N, and reads back 0. A write that
// shortens a round or a wait already past its new end lets it run on until the 8-bit cycle counter
// wraps (at most 256 cycles more); no state is left stuck.
//   0 CTRL   rw  reset 0x68
//                [0]   restart: a write with [0] = 1 sends the sequence to PD (pd_hold, BIAS, a
//                      new search) and clears lol and cal_fail; not stored, reads 0
//                [1]   force_band: no search; the pull-in at BAND[3:0], no neighbour step (0)
//                [3:2] NSTEP, neighbour steps allowed in a search, 0 to 3 (2)
//                [7:4] PMAX, pull-in rounds at a band before a step or cal_fail (6; 0 read as 1)
//                Every write to CTRL rewrites [7:1] from reg_wdata, restart or not: a restart
//                with the reset values is a write of 0x69; a write of 0x01 restarts with
//                force_band = 0, NSTEP = 0 and PMAX = 1.
//   1 BAND   reset 0x88
//            rw  [3:0] band override for force_band (reset 8 = 1000)
//            ro  [7:4] band in use (the pins band[3:0]; 1000 at reset); writes to [7:4] ignored
//   2 WIN    rw  reset 0xb0
//                [5:0] W, the count window in clk125 cycles (48 = 0x30; 0 read as 1)
//                [7:6] the helper's wake wait - 3: wake = 3 + WIN[7:6] cycles from fll_en's rise
//                      to cnt_en's at the pins, at the search's first trial and before each
//                      pull-in (2: 5 cycles)
//   3 START  rw  reset 0x52
//                [3:0] pd hold x 4 cycles (2: 8; 0 gives 1 cycle)
//                [7:4] bias settle x 8 cycles (5: 40; 0 gives 1 cycle)
//   4 HAND   reset 0x36
//            rw  [3:0] hchk, the slow-side check: (HAND[3:0] + 4) x 8 cycles after the
//                      hand-over's start (6: 80; 32 to 152)
//            rw  [5:4] htmax, the hand-over's time limit: HAND[5:4] x 64 cycles (3: 192; 0 read
//                      as 1: 64)
//            ro  [7:6] 0; writes ignored
//   5 CERT   rw  reset 0x50
//                [7:0] LCERT, consecutive in-window reads for lock (80; 0 read as 1; below 61
//                      CERT's count, read at run = 61, sets the least)
//   6 LOL    rw  reset 0x42
//                [3:0] LOUT, consecutive out-of-window reads for loss of lock (2; 0 read as 1)
//                [7:4] TOL, count tolerance |count - 8 W| in counts (4; the search's choice uses
//                      TOL / 4 and TOL / 2 as well)
//   7 STATUS ro  [7] lock, [6] lol (sticky until restart or reset), [5] cal_fail, [4] 0,
//                [3:0] state code; writes are ignored
//   8 KCAL   reset 0x33
//            ro  [2:0] the gain code in use (the pins kcode[2:0]; 3 at reset)
//            ro  [3]   0
//            rw  [6:4] the gain code's override value (3)
//            rw  [7]   override enable (0): with it set kcode = KCAL[6:4] at the next clk edge,
//                      whatever the calibration reads; cleared: the last calibrated code
//   9 KCNT   ro  reset 0x00: the sensor's last count (BIAS's round) >> 2; writes are ignored
//   10 to 15     no register: read 0, writes are ignored

`timescale 1ns / 1ps

module sspll_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec_up,
    input  logic       dec_dn,
    input  logic       ld_hi,
    input  logic       ld_lo,
    input  logic [9:0] cnt,
    output logic [3:0] band,
    output logic       pd,
    output logic       hold,
    output logic       fll_en,
    output logic       fcp_en,
    output logic       ss_en,
    output logic       cnt_en,
    output logic       cnt_clr,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       sens_en,
    output logic [2:0] kcode,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);

  // ---------------------------------------------------------------- states
  localparam logic [3:0] ST_PD     = 4'd0;
  localparam logic [3:0] ST_BIAS   = 4'd1;
  localparam logic [3:0] ST_TRIAL  = 4'd2;
  localparam logic [3:0] ST_PWAIT  = 4'd3;
  localparam logic [3:0] ST_PULL   = 4'd4;
  localparam logic [3:0] ST_HAND   = 4'd5;
  localparam logic [3:0] ST_CERT   = 4'd6;
  localparam logic [3:0] ST_LOCKED = 4'd7;
  localparam logic [3:0] ST_FAIL   = 4'd8;

  // register reset values
  localparam logic [7:0] CTRL_RST  = 8'h68;  // pull-in rounds 6, neighbour steps 2, no force
  localparam logic [3:0] BAND_RST  = 4'h8;   // band override 1000
  localparam logic [7:0] WIN_RST   = 8'hb0;  // W = 48 cycles, the helper's wake wait 3 + 2 = 5 cycles
  localparam logic [7:0] START_RST = 8'h52;  // pd hold 8 cycles, bias settle 40 cycles
  localparam logic [7:0] HAND_RST  = 8'h36;  // slow-side check (6 + 4) x 8 = 80, limit 3 x 64 = 192 cycles
  localparam logic [7:0] CERT_RST  = 8'd80;  // LCERT = 80 consecutive in-window reads
  localparam logic [7:0] LOL_RST   = 8'h42;  // tolerance 4 counts, LOUT = 2
  localparam logic [2:0] KOVR_RST  = 3'd3;   // KCAL[6:4]: the gain code's override value
  localparam logic [2:0] KCODE_RST = 3'd3;   // the gain code at reset (the trim's nominal)

  // the gain calibration's count round in BIAS: pre = 2, KW = 32 cycles of cnt_en
  localparam logic [7:0] KPRE = 8'd2;
  localparam logic [5:0] KW   = 6'd32;
  // the gain table's thresholds in counts of the sensor (kcode = the number of them that the
  // count is below), ascending: from the sensor's counts on transistors at the corners and the
  // codes the loop needs there (the header's "The gain calibration").
  localparam logic [9:0] KT1 = 10'd124;
  localparam logic [9:0] KT2 = 10'd142;
  localparam logic [9:0] KT3 = 10'd160;
  localparam logic [9:0] KT4 = 10'd177;
  localparam logic [9:0] KT5 = 10'd220;
  localparam logic [9:0] KT6 = 10'd287;
  localparam logic [9:0] KT7 = 10'd354;
  // the code of each interval n (n = 0: the count at or above KT7, the fastest silicon; n = 7: below
  // KT1, the slowest): 6 at slow's count, 3 at typ's, 4 at fast's (the header says why the table
  // turns between typ and fast)
  localparam logic [2:0] KC0 = 3'd4;
  localparam logic [2:0] KC1 = 3'd4;
  localparam logic [2:0] KC2 = 3'd4;
  localparam logic [2:0] KC3 = 3'd3;
  localparam logic [2:0] KC4 = 3'd4;
  localparam logic [2:0] KC5 = 3'd5;
  localparam logic [2:0] KC6 = 3'd6;
  localparam logic [2:0] KC7 = 3'd7;

  // ---------------------------------------------------------------- reset synchroniser
  logic [1:0] rst_sync;
  logic       rst_i_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_i_n = rst_sync[1];

  // ---------------------------------------------------------------- register block
  logic [7:1] ctrl_r;     // CTRL[7:1] (restart, [0], is a pulse and is not stored)
  logic [3:0] band_ovr;
  logic [7:0] win_r;
  logic [7:0] start_r;
  logic [5:0] hand_r;     // HAND[5:0] ([7:6] read 0)
  logic [7:0] cert_r;
  logic [7:0] lol_r;
  logic [2:0] kovr_v;     // KCAL[6:4]: the gain code's override value
  logic       kovr_en;    // KCAL[7]: the override on
  logic       restart;

  assign restart = reg_we && (reg_addr == 4'd0) && reg_wdata[0];

  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      ctrl_r   <= CTRL_RST[7:1];
      band_ovr <= BAND_RST;
      win_r    <= WIN_RST;
      start_r  <= START_RST;
      hand_r   <= HAND_RST[5:0];
      cert_r   <= CERT_RST;
      lol_r    <= LOL_RST;
      kovr_v   <= KOVR_RST;
      kovr_en  <= 1'b0;
    end else if (reg_we) begin
      case (reg_addr)
        4'd0:    ctrl_r   <= reg_wdata[7:1];
        4'd1:    band_ovr <= reg_wdata[3:0];
        4'd2:    win_r    <= reg_wdata;
        4'd3:    start_r  <= reg_wdata;
        4'd4:    hand_r   <= reg_wdata[5:0];
        4'd5:    cert_r   <= reg_wdata;
        4'd6:    lol_r    <= reg_wdata;
        4'd8: begin
          kovr_v  <= reg_wdata[6:4];
          kovr_en <= reg_wdata[7];
        end
        default: ;  // 7 STATUS, 9 KCNT: read-only; 10 to 15: no register
      endcase
    end
  end

  // ---------------------------------------------------------------- fields and counts
  logic       force_band;
  logic [1:0] nstep;       // neighbour steps allowed in a search
  logic [3:0] pmax;        // pull-in count rounds at a band before a step
  logic [5:0] wlen;        // W, the count window in cycles
  logic [8:0] w8;          // 8 W, the count of a window at f_osc = 32 f_ref
  logic [7:0] wake;        // the helper's wake wait: fll_en's rise to cnt_en's rise at the pins
  logic [7:0] hchk;        // the hand-over's check of a slow-side band (cycles after entry)
  logic [7:0] pd_len, bias_set, bias_len;
  logic [7:0] htmax;       // the hand-over's time limit (cycles after entry)
  logic [7:0] lcert;
  logic [3:0] lout;
  logic [3:0] tol;

  always_comb begin
    force_band = ctrl_r[1];
    nstep      = ctrl_r[3:2];
    pmax       = (ctrl_r[7:4] == 4'd0) ? 4'd1 : ctrl_r[7:4];
    wlen       = (win_r[5:0] == 6'd0) ? 6'd1 : win_r[5:0];
    w8         = {wlen, 3'b000};
    wake      = 8'd3 + {6'd0, win_r[7:6]};   // 3 + WIN[7:6]: 3 to 6 cycles
    hchk      = {({1'b0, hand_r[3:0]} + 5'd4), 3'b000};   // (HAND[3:0] + 4) x 8: 32 to 152
    pd_len     = (start_r[3:0] == 4'd0) ? 8'd1 : {4'd0, start_r[3:0]} << 2;
    bias_set   = (start_r[7:4] == 4'd0) ? 8'd1 : {1'b0, start_r[7:4], 3'b000};
    // BIAS holds the gain calibration's round whole: at least KPRE + KW + 4 = 38 cycles
    bias_len   = (bias_set < KPRE + {2'b00, KW} + 8'd4) ? KPRE + {2'b00, KW} + 8'd4 : bias_set;
    htmax      = (hand_r[5:4] == 2'd0) ? 8'd64 : {hand_r[5:4], 6'd0};
    lcert      = (cert_r == 8'd0) ? 8'd1 : cert_r;
    lout       = (lol_r[3:0] == 4'd0) ? 4'd1 : lol_r[3:0];
    tol        = lol_r[7:4];
  end

  // ---------------------------------------------------------------- input register
  // dec_up / dec_dn (the helper pfd's retimed decisions) stay in the port list but no decision
  // of this logic is taken on them: they are not registered and drive nothing.
  logic       ldh_q, ldl_q;
  logic [9:0] cnt_q;
  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      ldh_q <= 1'b1;
      ldl_q <= 1'b1;
      cnt_q <= 10'd0;
    end else begin
      ldh_q <= ld_hi;
      ldl_q <= ld_lo;
      cnt_q <= cnt;
    end
  end
  logic unused_dec;
  assign unused_dec = dec_up ^ dec_dn;

  logic inwin;   // this cycle's read is in the window (both 0); both 1 is "no read"
  assign inwin = !ldh_q && !ldl_q;

  // signed count error of the window just read: count - 8 W (> 0: fast)
  logic signed [10:0] diff;
  logic        [10:0] adiff;
  logic               in_tol;
  always_comb begin
    diff   = $signed({1'b0, cnt_q}) - $signed({2'b00, w8});
    adiff  = diff[10] ? 11'(-diff) : diff;
    in_tol = (adiff <= {7'd0, tol});
  end

  // ---------------------------------------------------------------- sequencer state
  logic [3:0]  state;
  logic [7:0]  p;          // cycle within the state (or the count round)
  logic [3:0]  code;       // band under trial / in use
  logic [1:0]  bidx;       // bit under trial
  logic        fifth;      // the trial under way is the fifth (band 0)
  logic        wk;         // the trial under way is the search's first: the helper's wake
  logic        have_f, have_s;
  logic [3:0]  code_f, code_s;      // last trial read fast (or equal) / slow
  logic [10:0] adiff_f, adiff_s;    // their |count - 8 W|
  logic [3:0]  pull_n;     // pull-in rounds done at this band
  logic        s0;         // sign of the first pull-in round's error (1: slow)
  logic [1:0]  nb;         // neighbour steps made in this search
  logic        nb_dir;     // direction of the first: 1 = to band + 1
  logic        hfail;      // a hand-over at this band has failed once
  logic [7:0]  hp;         // cycles since the hand-over's start (saturates at 255)
  logic        on_s;       // the hand-over is on the slow-side band S, and F is there to go to
  logic        chk_done;   // the slow-side check of this hand-over has been made
  logic signed [10:0] dl;  // the last completed count's error (HAND, CERT, PULL)
  logic        dl_v;       // dl holds a count of this hand-over
  logic [7:0]  run;        // consecutive in-window reads
  logic        cnt_ok;     // the last count of this hand-over was within the tolerance
  logic [3:0]  oc;         // consecutive reads out of the window while locked
  logic        lol_f, fail_f;
  logic [2:0]  kcal;       // the gain code from the last calibration (reset 3)
  logic [7:0]  kcnt;       // the sensor's last count >> 2 (KCNT)

  // the round's timing: cnt_en for p in [pre, pre + W), the read at p = pre + W + 3 (in BIAS
  // the gain calibration's round: pre = KPRE, W = KW)
  logic [7:0] pre, rd_at;
  logic [5:0] rlen;        // the round's window: W, or KW in BIAS
  logic       en_d;        // cnt_en's decode this cycle
  logic       rd_now;      // cnt_q holds the window's count this cycle
  always_comb begin
    case (state)
      ST_TRIAL: pre = wk ? wake : 8'd2;   // the search's first trial waits for the wake
      ST_BIAS:  pre = KPRE;
      default:  pre = 8'd2;       // PULL, HAND, CERT
    endcase
    rlen   = (state == ST_BIAS) ? KW : wlen;
    rd_at  = pre + {2'b00, rlen} + 8'd3;
    en_d   = (p >= pre) && (p < pre + {2'b00, rlen});
    rd_now = (p == rd_at);
  end

  // the gain table: the count's interval n = the number of thresholds that the sensor's count is
  // below (a low count, slow silicon, gives a high n), then the interval's code KC[n]
  logic [2:0] kint, ktab;
  always_comb begin
    kint = 3'(cnt_q < KT1) + 3'(cnt_q < KT2) + 3'(cnt_q < KT3) + 3'(cnt_q < KT4) +
           3'(cnt_q < KT5) + 3'(cnt_q < KT6) + 3'(cnt_q < KT7);
    case (kint)
      3'd0:    ktab = KC0;
      3'd1:    ktab = KC1;
      3'd2:    ktab = KC2;
      3'd3:    ktab = KC3;
      3'd4:    ktab = KC4;
      3'd5:    ktab = KC5;
      3'd6:    ktab = KC6;
      default: ktab = KC7;
    endcase
  end

  // search bookkeeping with this trial's read taken in
  logic        keep;       // the trial read fast or equal: its bit stays set
  logic        hf_n, hs_n;
  logic [3:0]  cf_n, cs_n, code_dec, code_next, sel_code;
  logic [10:0] af_n, as_n, s_ad, g_tol, s_tol;
  logic        f_ok, s_ok, pick_s, hand_n;
  logic [3:0]  s_cd;
  always_comb begin
    keep     = !diff[10];
    hf_n     = have_f || keep || fifth;
    cf_n     = (keep || fifth) ? code : code_f;
    af_n     = (keep || fifth) ? adiff : adiff_f;
    hs_n     = have_s || (!keep && !fifth);
    cs_n     = (!keep && !fifth) ? code : code_s;
    as_n     = (!keep && !fifth) ? adiff : adiff_s;
    code_dec = code;
    if (!keep) code_dec[bidx] = 1'b0;
    code_next = code_dec;
    code_next[bidx - 2'd1] = 1'b1;
    // F proper (a band read fast) and S (the nearest band read slow): a fifth trial (band 0) that
    // read slow is S, and there is then no F
    f_ok  = hf_n && !(fifth && !keep);
    s_ok  = hs_n || (fifth && !keep);
    s_cd  = (fifth && !keep) ? code : cs_n;
    s_ad  = (fifth && !keep) ? adiff : as_n;
    g_tol = {8'd0, tol[3:1]};   // TOL / 2: 2 counts, 0.52 % at W = 48
    s_tol = {9'd0, tol[3:2]};   // TOL / 4: 1 count
    // the band kept (see the header: "the band kept and the hand-over")
    pick_s = 1'b0;
    hand_n = 1'b1;
    if (s_ok && (s_ad <= s_tol) && (!f_ok || (af_n > g_tol))) pick_s = 1'b1;
    else if (f_ok && (af_n <= {7'd0, tol}))
      pick_s = 1'b0;
    else if (s_ok && f_ok && (s_ad < {7'd0, tol}))            pick_s = 1'b1;
    else begin
      hand_n = 1'b0;                                          // the pull-in at the nearer
      pick_s = s_ok && (!f_ok || (s_ad < af_n));
    end
    sel_code = pick_s ? s_cd : cf_n;
  end

  // a neighbour step: never with force_band, at most nstep in a search, the second in the
  // first one's direction only, never out of the bank
  logic step_up_ok, step_dn_ok;
  always_comb begin
    step_up_ok = !force_band && (nb < nstep) && (code != 4'd15) && ((nb == 2'd0) || nb_dir);
    step_dn_ok = !force_band && (nb < nstep) && (code != 4'd0) && ((nb == 2'd0) || !nb_dir);
  end

  logic [7:0] run_now;
  logic       cnt_ok_now, cert_done;
  logic [3:0] oc_now;
  always_comb begin
    run_now    = !inwin ? 8'd0 : (run == 8'hff) ? run : run + 8'd1;
    cnt_ok_now = rd_now ? in_tol : cnt_ok;
    cert_done  = (run_now >= lcert) && cnt_ok_now;
    oc_now     = inwin ? 4'd0 : (oc == 4'hf) ? oc : oc + 4'd1;
  end

  task automatic to_pd();
    state  <= ST_PD;
    p      <= 8'd0;
    lol_f  <= 1'b0;
    fail_f <= 1'b0;
  endtask

  task automatic new_search();
    p      <= 8'd0;
    nb     <= 2'd0;
    hfail  <= 1'b0;
    fifth  <= 1'b0;
    wk     <= 1'b1;
    have_f <= 1'b0;
    have_s <= 1'b0;
    bidx   <= 2'd3;
    if (force_band) begin
      code  <= band_ovr;
      state <= ST_PWAIT;
    end else begin
      code  <= 4'b1000;
      state <= ST_TRIAL;
    end
  endtask

  task automatic to_hand(input logic slow_side);
    state    <= ST_HAND;
    p        <= 8'd0;
    hp       <= 8'd0;
    run      <= 8'd0;
    cnt_ok   <= 1'b0;
    dl_v     <= 1'b0;
    on_s     <= slow_side;
    chk_done <= 1'b0;
  endtask

  // the hand-over has failed: the pull-in, a neighbour step by the last count's sign, or cal_fail
  // (the last count: this cycle's read where there is one, else the one kept)
  logic signed [10:0] dlx;
  logic [10:0] dlx_abs;
  logic        dlx_v, dl_slow, dl_tol;
  always_comb begin
    dlx     = rd_now ? diff : dl;
    dlx_v   = rd_now || dl_v;
    dlx_abs = dlx[10] ? 11'(-dlx) : dlx;
    dl_slow = dlx_v && dlx[10];
    dl_tol  = !dlx_v || (dlx_abs <= {7'd0, tol});
  end

  task automatic step_band(input logic up);
    code   <= up ? code + 4'd1 : code - 4'd1;
    nb     <= nb + 2'd1;
    nb_dir <= up;
    hfail  <= 1'b0;
    state  <= ST_PWAIT;
    p      <= 8'd0;
  endtask

  task automatic to_fail();
    state  <= ST_FAIL;
    fail_f <= 1'b1;
  endtask

  task automatic hand_failed();
    p <= 8'd0;
    if (!hfail && dl_tol) begin
      hfail <= 1'b1;
      state <= ST_PWAIT;
    end else if (!hfail && !dl_slow && step_up_ok) step_band(1'b1);
    else if (!hfail && dl_slow && step_dn_ok)      step_band(1'b0);
    else if (!hfail) begin
      hfail <= 1'b1;
      state <= ST_PWAIT;
    end else if (dlx_v && dlx != 11'sd0 && !dl_slow && step_up_ok) step_band(1'b1);
    else if (dlx_v && dlx != 11'sd0 && dl_slow && step_dn_ok)      step_band(1'b0);
    else to_fail();
  endtask

  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      to_pd();
      code    <= 4'b1000;
      bidx    <= 2'd3;
      fifth   <= 1'b0;
      wk      <= 1'b1;
      have_f  <= 1'b0;
      have_s  <= 1'b0;
      code_f  <= 4'd0;
      code_s  <= 4'd0;
      adiff_f <= 11'd0;
      adiff_s <= 11'd0;
      pull_n  <= 4'd0;
      s0      <= 1'b0;
      nb      <= 2'd0;
      nb_dir  <= 1'b0;
      hfail   <= 1'b0;
      hp      <= 8'd0;
      on_s    <= 1'b0;
      chk_done <= 1'b0;
      dl      <= 11'sd0;
      dl_v    <= 1'b0;
      run     <= 8'd0;
      cnt_ok  <= 1'b0;
      oc      <= 4'd0;
      kcal    <= KCODE_RST;
      kcnt    <= 8'd0;
    end else if (restart) begin
      to_pd();
    end else begin
      p <= p + 8'd1;
      case (state)
        ST_PD:
          if (p == pd_len - 8'd1) begin
            state <= ST_BIAS;
            p     <= 8'd0;
          end

        ST_BIAS: begin
          if (rd_now) begin   // the gain calibration's count
            kcal <= ktab;
            kcnt <= cnt_q[9:2];
          end
          if (p == bias_len - 8'd1) new_search();
        end

        ST_TRIAL:
          if (rd_now) begin
            p       <= 8'd0;
            wk      <= 1'b0;
            have_f  <= hf_n;
            code_f  <= cf_n;
            adiff_f <= af_n;
            have_s  <= hs_n;
            code_s  <= cs_n;
            adiff_s <= as_n;
            if (!fifth && bidx != 2'd0) begin
              code <= code_next;
              bidx <= bidx - 2'd1;
            end else if (!fifth && !hf_n) begin
              // every trial read slow: band 0, never a trial of the binary search, is measured
              fifth <= 1'b1;
              code  <= 4'd0;
            end else begin
              code   <= sel_code;
              have_f <= f_ok;
              code_f <= cf_n;
              if (hand_n) to_hand(pick_s);
              else state <= ST_PWAIT;   // an end band (or a gap): its reach by the pull-in
            end
          end

        ST_PWAIT:
          if (p == wake - 8'd2) begin   // fll_en up from p = 1: PULL's cnt_en comes wake cycles later
            state  <= ST_PULL;
            p      <= 8'd0;
            pull_n <= 4'd0;
          end

        ST_PULL:
          if (rd_now) begin
            p      <= 8'd0;
            pull_n <= pull_n + 4'd1;
            if (pull_n == 4'd0) s0 <= diff[10];
            if (in_tol || (pull_n != 4'd0 && diff[10] != s0)) begin
              to_hand(1'b0);   // reached, or passed the target: this band reaches it
            end else if (pull_n + 4'd1 >= pmax) begin
              if (!diff[10] && step_up_ok)      step_band(1'b1);  // still fast: band + 1
              else if (diff[10] && step_dn_ok)  step_band(1'b0);  // still slow: band - 1
              else                              to_fail();
            end
          end

        ST_HAND, ST_CERT: begin
          run <= run_now;
          hp  <= (hp == 8'hff) ? hp : hp + 8'd1;
          if (rd_now) begin
            cnt_ok <= in_tol;
            dl     <= diff;
            dl_v   <= 1'b1;
          end
          if (state == ST_CERT && !inwin) cnt_ok <= 1'b0;
          if (cert_done) begin
            state <= ST_LOCKED;
            p     <= 8'd0;
            oc    <= 4'd0;
          end else if (state == ST_CERT && rd_now && !in_tol) begin
            // a static timing with a wrong count (a wrong harmonic, an alias): failed
            hand_failed();
          end else if (!inwin && hp >= htmax) begin
            hand_failed();                     // not locked in time, and no run under way
          end else if (state == ST_HAND && on_s && !chk_done && hp == hchk) begin
            // the slow-side band has not grabbed by the check: F, or the pull-in without F
            chk_done <= 1'b1;
            if (run_now < 8'd4) begin
              if (have_f) begin
                code <= code_f;
                on_s <= 1'b0;
                run  <= 8'd0;
                p    <= 8'd0;
              end else hand_failed();
            end
          end else if (state == ST_HAND && run_now >= 8'd8) begin
            state  <= ST_CERT;                 // a run under way: a fresh count inside it
            p      <= 8'd0;
            cnt_ok <= 1'b0;
          end else if (state == ST_CERT && !inwin) begin
            state  <= ST_HAND;                 // the run broke: its count is void
            p      <= 8'd0;
          end else if (rd_now) p <= 8'd0;      // the next count round
        end

        ST_LOCKED: begin
          p  <= 8'd0;
          oc <= oc_now;
          if (oc_now >= lout) begin
            lol_f <= 1'b1;
            new_search();
          end
        end

        ST_FAIL: p <= 8'd0;  // safe state, left by restart or reset

        default: to_pd();    // no state code above 8 is entered
      endcase
    end
  end

  // ---------------------------------------------------------------- output flops
  logic in_round;
  assign in_round = (state == ST_TRIAL) || (state == ST_PULL) || (state == ST_HAND) ||
                    (state == ST_CERT);

  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      band     <= 4'b1000;
      pd       <= 1'b1;
      hold     <= 1'b1;
      fll_en   <= 1'b0;
      fcp_en   <= 1'b0;
      ss_en    <= 1'b0;
      cnt_en   <= 1'b0;
      cnt_clr  <= 1'b1;
      lock     <= 1'b0;
      lol      <= 1'b0;
      cal_fail <= 1'b0;
      sens_en  <= 1'b0;
      kcode    <= KCODE_RST;
    end else begin
      band     <= code;
      pd       <= (state == ST_PD) || (state == ST_FAIL);
      hold     <= (state == ST_PD) || (state == ST_BIAS) || (state == ST_TRIAL) ||
                  (state == ST_PWAIT) || (state == ST_FAIL);
      fll_en   <= (state == ST_TRIAL) || ((state == ST_PWAIT) && (p != 8'd0)) ||
                  (state == ST_PULL) || (state == ST_HAND) || (state == ST_CERT);
      fcp_en   <= (state == ST_PULL);
      ss_en    <= (state == ST_HAND) || (state == ST_CERT) || (state == ST_LOCKED);
      cnt_en   <= (in_round || (state == ST_BIAS)) && en_d;
      // in BIAS cnt_clr is high again after the gain count's read
      cnt_clr  <= in_round ? (p < pre - 8'd1) :
                  (state == ST_BIAS) ? ((p < pre - 8'd1) || (p > rd_at)) : 1'b1;
      lock     <= (state == ST_LOCKED);
      lol      <= lol_f;
      cal_fail <= fail_f;
      sens_en  <= (state == ST_BIAS);
      kcode    <= kovr_en ? kovr_v : kcal;
    end
  end

  // ---------------------------------------------------------------- read mux (combinational)
  always_comb begin
    case (reg_addr)
      4'd0:    reg_rdata = {ctrl_r, 1'b0};
      4'd1:    reg_rdata = {band, band_ovr};
      4'd2:    reg_rdata = win_r;
      4'd3:    reg_rdata = start_r;
      4'd4:    reg_rdata = {2'b00, hand_r};
      4'd5:    reg_rdata = cert_r;
      4'd6:    reg_rdata = lol_r;
      4'd7:    reg_rdata = {lock, lol, cal_fail, 1'b0, state};
      4'd8:    reg_rdata = {kovr_en, kovr_v, 1'b0, kcode};
      4'd9:    reg_rdata = kcnt;
      default: reg_rdata = 8'd0;
    endcase
  end

endmodule
