* pfd: tri-state phase-frequency detector of two kit flip-flops, comparing the reference and the
*   feedback each divided by 4 (helper loop)
*
* Topology
*   dividers: ref and fb each pass two tspc2 stages, so the detector sees ref / 4 and fb / 4,
*     125 MHz: one comparison every 8 ns, as often as retime's clk125 reads a decision.
*     fb side: the first stage's qb clocks the second (as in refdiv4), en = fll_en; the dn flop
*       takes f4, the second stage's q. en = 0 holds it (tspc2 with en = 0: q = 1, qb = 0, static);
*       after en rises, f4 falls on fb's 1st rising edge and rises on its 3rd, 7th, 11th, ...
*     ref side: both stages' en is rel2 (below), so the ref divider stays held until fb has come;
*       the first stage's q clocks the second and the up flop takes r4b, the second stage's qb:
*       r4b rises on the 2nd, 6th, 10th, ... ref rising edge that the released divider sees.
*   release: an sg13g2_dfrbp_1 with D = vdd, RESET_B = en, clocked by f4b (the fb divider's qb,
*     which rises when f4 first falls, on fb's 1st rising edge after en): its Q (rel) rises 439 /
*     614 / 317 ps after that edge (typ / slow / fast). A second sg13g2_dfrbp_1 (RESET_B = en)
*     retimes rel on ref's falling edge (clock refb = NOT(ref AND en), one sg13g2_nand2_1, so it
*     rests while en = 0); its Q (rel2) is both ref-side stages' en. The ref divider's enable thus
*     rises only just after a ref falling edge, half a period before the next rising edge: without
*     the retiming, a ref edge that met the enable's rise half-toggled the first stage (note "pfd:
*     a ref edge that met the release could half-toggle the ref divider").
*     Without any release both dividers left reset together with en, and a pfd whose fb starts
*     late (the helper's chain gives its first fb edge 6.0 to 28 ns after fll_en over
*     the corners and temperatures, hdiv4.spice) compared fb's first divided edge with whatever
*     ref edge the ref divider's start phase gave.
*   First comparison (the rule the loop model copies; benches/pfd/pfd_release.sp, figures below):
*     let t_f be fb's first rising edge at the fb pin after en rose. The ref divider counts the ref
*     rising edges at the ref pin that come later than t_f + t_rel, with t_rel = 1.50 / 1.71 /
*     1.36 ns at typ / slow / fast (a 50 % duty ref with 40 ps edges; t_rel is rel's delay
*     plus the retiming flop's setup plus half a reference period; an edge within a few ps of the
*     point was not resolved further). The first comparison pairs fb's 3rd rising edge after en
*     (dn) with the 2nd counted ref edge (up); every later one comes 4 edges on, on both sides.
*     With ref and fb both at 500 MHz the pair's edges at the pins lie at (ref - fb) in (t_rel -
*     2 ns, t_rel]: the first compared phase is the pins' phase difference wrapped into that one-
*     period window (about -0.5 to +1.5 ns), not a start phase of the dividers. With ref and fb
*     edges together at the pins (t_f on a ref edge) the pair is fb's 3rd edge and the ref's 2nd
*     edge after t_f, both at t_f + 4 ns (benches/params/helper.sp: pfd_first_edge = 3 as before).
*     t_f is the chain's own first edge: where the chain's first fb edges come off its steady
*     grid (30 ps at slow and 100 C; 0.98 ns in a run with no offset on hdiv4's latches:
*     hdiv4.spice), the pair follows those edges.
*   detector: two sg13g2_dfrbp_1 with D tied to vdd; r4b clocks the "up" flop, f4 the "dn" flop.
*   Reset: one sg13g2_a21oi_2, RESET_B = NOT((up AND dn) OR NOT en), drives both RESET_B pins. The
*     reset loop delay is that gate plus the flop's own reset-to-Q (about 300 ps typ when RESET_B is
*     driven by a gate). No further delay cell is used: each output reaches the full rail about 50 ps
*     after its clock edge, long before the reset acts, so no runt comes from the reset. An earlier
*     nand2 + and2 reset gave 456 ps pulses (note "pfd: the kit flip-flop's reset makes a long
*     minimum pulse").
*
* Why the dividers (note "pfd: the blind time after each comparison made the band search's
*   decisions near a coin toss"): after each comparison the detector is blind for a time b (the later
*   edge's clock-to-Q, the reset, the flop's recovery; about 860 ps at typ, note "pfd: long blind
*   time after each comparison weakens the frequency decisions"). With a frequency offset the
*   compared phase walks through the whole compared period; an edge that falls in the blind time
*   is lost, the detector pairs the wrong edges and reports the wrong sign until the phase has
*   walked on past a whole period, so a share b / period of the decisions is wrong. At 500 MHz
*   (2 ns) benches/model-decisions.sh read 13 right against 10 wrong decisions (56.5 %) at typ with
*   fb 1 % slow (run folder build/h2-pfd/dec0-typ, before the dividers). Dividing both inputs by
*   4 makes the compared period 8 ns and the wrong share b / 8 ns. A trial of the same bench at slow,
*   fb 5 % slow, 40 decisions (about two walks of 8 ns): 34 right / 4 wrong (89.5 %) with this
*   circuit, 36 / 2 with the dividers made of kit toggle flops (sg13g2_dfrbp_1, 136 MOS against 64;
*   not kept, for the cost in the closed-loop bench), 28 / 8 (77.8 %) with ref and fb only halved
*   by kit flops (run folders build/h2-pfd/trial-t4s40-slow, trial-d4-slow, trial-d2-slow).
*   What the dividers change elsewhere:
*   - each pulse keeps its form (the time difference of the compared edges plus the common reset
*     pulse); the edges' time difference is that of the 500 MHz edges plus a whole number of
*     reference periods, set by the release (below). Lock of the helper puts f4 on r4b, hence fb
*     on ref.
*   - the charge per comparison for a given edge difference is the same, but comes every 8 ns: the
*     helper pump's mean current near phase lock is a quarter of what it was at 500 MHz. During a
*     frequency walk the right sign lasts (8 ns - b) of every 8 ns of phase instead of (2 ns - b) of
*     2 ns, so the mean pull-in current in the right direction rises.
*   - the time for which the wrong sign lasts, b / (e T) reference cycles at a frequency error e
*     (T = 2 ns), is not shorter; what grows fourfold is the right stretch between two wrong ones.
*     A band-search window shorter than one walk of 8 ns (4 / e reference cycles: 400 at 1 %) reads
*     almost all right when it misses the wrong stretch and mostly wrong when it holds it.
*
* Ports (all 1.2 V CMOS, vdd 1.2 V +-5 %):
*   vdd, vss  supply
*   ref  in   500 MHz reference (the pulser's buffered refo); rising edges count. Load: the clock pin
*             of one tspc2 and one sg13g2_nand2_1 input (see Measured for its charge)
*   fb   in   500 MHz from the helper's divider chain (div2 -> hdiv4 -> cml2cmos -> tspc4: tspc4's out,
*             the q of its last tspc2); rising edges count. Load: the clock pin of one tspc2
*   en   in   fll_en; 0 holds the dividers, the release and both flops in reset (up = dn = 0);
*             1 runs. One kit inverter, one nand2 input, two flops' RESET_B, the en pins of two tspc2
*   up   out  high from an r4b rising edge until both outputs are high (ref leads: up is wider)
*   dn   out  high from an f4 rising edge until both outputs are high (fb leads: dn is wider)
*   Outputs are the flops' Q pins, each loaded by the a21oi input, fllcp (5.0 fF) and retime (10.1 fF)
*   and the estimated route below.
*
* Measured, schematic (this circuit, with the release; run folders build/pfd/<run>):
*   benches/pfd/pfd_release.sp (scripts/sim; runs rel3-typ, rel3-slow, rel3-fast): fb's first edge
*   at 3 ns after en, the ref edges dref later (at the pins), 10 + 5 points of 14 ns each:
*                                                   typ            slow           fast
*     fb's first edge to rel (first flop's Q)       439 ps         614 ps         317 ps
*     t_rel: last dref not counted / first counted  1494.5/1500.8  1701.8/1708.0  1354.0/1360.3 ps
*     first compared phase up - dn at the pins'
*       dref just past t_rel / just short of it     -573 / +1422   -403 / +1591   -689 / +1306 ps
*     (up - dn = dref - 2 ns less the path difference when the edge counts, dref less it when it
*     does not: the pfd's own ref-to-up path is 73 / 110 / 48 ps shorter than its fb-to-dn path
*     in this deck, whose up and dn carry capacitors for fllcp and retime)
*   benches/pfd/pfd_timing.sp (scripts/sim, runs pfd_timing3-typ, -slow, -fast; the macro's loads:
*   fllcp on the lpf block with its bias from the bias block, retime, its outputs into a kit flop
*   and 34 fF each; en rising at 20-70 ps, ref and fb together at the pins from 1 ns), typ / slow /
*   fast:
*     up / dn pulse width at zero phase difference at the pins (50 %-50 %): 467 / 415, 661 / 584,
*       342 / 304 ps (up rises 52 / 77 / 37 ps before dn: the ref side's path, stage 1's q then
*       stage 2's qb, is shorter than the fb side's, whose qb also clocks the release flop)
*     reset delay, later output's rise (50 %) to RESET_B fall (50 %): 103 / 145 / 74 ps
*     ref pin rising edge (the one that r4b follows) to up rising: 561 / 777 / 411 ps
*     peak of up: 1.02 / 1.02 / 1.01 vdd (no runt)
*     charge on a rising edge over vdd: ref 9.2 / 8.8 / 9.7 fF (tspc2's clock pin and the nand2),
*       fb 5.3 / 5.1 / 5.6 fF (tspc2's clock pin)
*     supply current at zero phase difference, one comparison every 8 ns: 71 / 66 / 77 uA
*     en = 0 (ref running, fb held at vdd): supply 7.2 / 6.7 / 7.8 uA (the ref-side tspc2 stages
*       still switch with the clock; the nand2 keeps the retiming flop's clock still), up and dn
*       below 0.21 mV
*   The helper deck of the loop model's parameters (benches/params/helper.sp with helper.awk, ref
*   through the pulser, fb's source edges at the reference source's, run by hand in the sign-off
*   environment's form, runs build/helper/typ3, slow2, fast2): first comparison on fb's 3rd edge
*   and the 2nd refo edge after the retimed release, as the rule says; pfd_first_edge = 3 at every
*   corner, as before the release; pfd_delay 605 / 843 / 440 ps
*   (585 / 814 / 426 ps before the release: the fb side's f4b now also clocks the release flop);
*   pfd_min_pulse 430 / 599 / 320 ps; fb pin to rel 451 / 631 / 325 ps, to rel2 1321 / 1439 / 1238 ps.
*   Before the release (the earlier circuit, run folders build/h2-pfd/pfd_timing-typ, -slow, -fast):
*   minimum pulse 434 / 609 / 319 ps, reset delay 121 / 169 / 88 ps, ref to up 563 / 783 / 411 ps,
*   ref charge 5.3 / 5.1 / 5.6 fF, supply 55 / 51 / 59 uA at zero phase difference.
*   The detector alone, before the dividers (benches/pfd/pfd_sweep.sp, run folders
*   build/sim/fll/pfd_sweep-typ, -slow, -fast, clocks straight from 50 ohm sources): reset delay,
*   later output's rise (50 %) to RESET_B fall (50 %) 121 / 168 / 88 ps; minimum up/dn pulse width
*   433 / 609 / 319 ps; ref rising edge to up rising 254 / 350 / 186 ps; peak of up at zero phase
*   difference 1.02 / 1.02 / 1.01 vdd (no runt). pfd_sweep.sp, pfd_blind.sp and pfd_off.sp read
*   comparisons 2 ns apart and were not run with the dividers.
*   benches/model-decisions.sh (benches/pfd/decisions-by-hand, run folders build/h2-pfd/dec-typ,
*   -slow, -fast; the circuit before the release, whose first pairing in that bench, fb's 3rd
*   edge with the ref's 3rd, is the one the release gives there too): retimed decisions right /
*   wrong / none over one whole walk of the compared 8 ns,
*   share = right / (right + wrong):
*       case (fb against ref)   typ             slow            fast
*       1 % slow (dec_up right) 88 / 8 / 3      83 / 13 / 3     91 / 6 / 2      91.7 / 86.5 / 93.8 %
*       1 % fast (dec_dn right) 88 / 9 / 4      84 / 13 / 4     93 / 7 / 1      90.7 / 86.6 / 93.0 %
*       5 % slow                19 / 0 / 0      16 / 1 / 2      19 / 0 / 0      100 / 94.1 / 100 %
*       5 % fast                20 / 1 / 0      19 / 2 / 0      20 / 1 / 0      95.2 / 90.5 / 95.2 %
*     smallest share 90.7 / 86.5 / 93.0 %. With the release (this circuit; DEC_CASES="slow5 fast5",
*     run folders build/pfd/dec5-typ, dec5-slow, dec5-fast): 5 % slow 19/0/0, 16/1/2, 18/0/1,
*     5 % fast 20/1/0, 19/2/0, 20/1/0 (typ, slow, fast; right / wrong / none), as before but for
*     one decision at fast; the 1 % cases were not rerun (1300 to 1450 s of
*     one core each corner). The wrong decisions come in one unbroken stretch per walk;
*     with fb 1 % slow it is 8 / 13 / 6 decisions of 80.8 ps of phase each: b is about 0.65 / 1.05 /
*     0.48 ns in this setting.
* A reference or feedback edge that arrives while the reset is active (the minimum pulse width
* after the previous comparison) is not seen; with the dividers this blind time is b of every 8 ns.
.subckt pfd vdd vss ref fb en up dn
* dividers: ref / 4 and fb / 4, two tspc2 each. fb side: the first stage's qb clocks the second,
* the detector's dn flop takes f4 (rises on fb's rising edges 3, 7, 11, ... after en rose). Ref
* side: held (en = rel) until the release; the first stage's q clocks the second and the up flop
* takes r4b, the second stage's qb (rises on the 2nd, 6th, 10th, ... ref edge after the release)
xdr1 vdd vss ref rel2 r2 r2b tspc2
xdr2 vdd vss r2 rel2 r4 r4b tspc2
xdf1 vdd vss fb en f2 f2b tspc2
xdf2 vdd vss f2b en f4 f4b tspc2
* release: D = 1, clocked by f4b (f4's first fall, on fb's first rising edge after en rose), reset
* while en = 0; its Q (rel) is retimed on ref's falling edge (refb rising) by a second flop whose
* Q (rel2) enables the ref-side divider, so that the divider's enable never rises at a ref
* rising edge. refb = NOT(ref AND en): static while en = 0, so the retiming flop's clock rests
* while the helper is off
xrel rel reln f4b vdd en vdd vss sg13g2_dfrbp_1
xrfi refb ref en vdd vss sg13g2_nand2_1
xrl2 rel2 rel2n refb rel en vdd vss sg13g2_dfrbp_1
* wire: each divider's two nets between its stages and to the flop, about 10 um of Metal2 each at
* 0.17 fF/um (guessed length)
cwr2 r2 vss 1.7f
cwf2 f2b vss 1.7f
cwr4 r4b vss 1.7f
cwf4 f4 vss 1.7f
* wire: f4b to the release flop, rel between the two flops, refb from the inverter, rel2 to the
* two ref-side stages, about 10, 10, 10 and 20 um of Metal2 at 0.17 fF/um (guessed lengths)
cwf4b f4b vss 1.7f
cwrel rel vss 1.7f
cwrfb refb vss 1.7f
cwrl2 rel2 vss 3.4f
* detector: ref / 4 (r4b) clocks the up flop, fb / 4 (f4) the dn flop
xfu up upb r4b vdd rstb vdd vss sg13g2_dfrbp_1
xfd dn dnb f4 vdd rstb vdd vss sg13g2_dfrbp_1
xie enb en vdd vss sg13g2_inv_1
xrs rstb up dn enb vdd vss sg13g2_a21oi_2
* wire: up route to fllcp and retime, about 60 um of Metal2 at 0.17 fF/um (guessed length)
cwup up vss 10f
* wire: dn route to fllcp and retime, about 60 um of Metal2 at 0.17 fF/um (guessed length)
cwdn dn vss 10f
* wire: reset net between the gate and both flops, about 15 um of Metal2 at 0.17 fF/um (guessed)
cwrs rstb vss 2.6f
.ends pfd
