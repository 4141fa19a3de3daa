* fcount: the band search's frequency counter: counts the helper's 2 GHz clock, halved, over a
*   gate of clk125 cycles (rail vdd, all 1.2 V CMOS)
*
* Topology
*   prescaler: one tspc2 (tspc2.spice, sg13_lv TSPC, as pfd.spice uses it) on clk, its qb (p1b) the
*     1 GHz (clk / 2) through a kit buffer to the flops that it clocks (ck1). Its en is pen =
*     en OR s1 OR s2 (sg13g2_or3_1): the prescaler runs from en's rise until the synchroniser has
*     passed en's fall, and rests (tspc2 with en = 0: q3 held high, p1b = 0, no floating node) the
*     rest of the time. A tspc2 with en tied high would leave its node q3 floating whenever clk
*     stops (fll_en = 0, cml2cmos's output static low), for as long as the loop stays locked.
*     Because the prescaler starts with en, en has been high for a whole clk edge before ck1's first
*     rise: the synchroniser never sees en rise near its clock. When pen falls, tspc2's en = 0
*     pulls q3 up and p1b down: no rising ck1 edge comes out of the stop.
*   synchroniser: two sg13g2_dfrbp_1 on ck1 (s1: D = en; s2: D = s1), cleared by clr.
*   counter: 10 sg13g2_dfrbp_1, all cleared by clr (RESET_B = NOT clr, sg13g2_inv_2). Stage 0 on
*     ck1 with D = Q XOR s2 (sg13g2_xnor2_1 of its Q_N and s2): a synchronous enable, the clock
*     is never gated. Stages 1 to 9 ripple: each clocked by the Q_N of the stage before (it toggles
*     when that stage falls), D = its own Q_N. c0..c9 are the stages' Q pins.
*   Count rule (for the loop model): stage 0 toggles on each ck1 rise that finds s2 = 1, i.e. on
*     the ck1 rises two edges after those at which s1 sampled en = 1. So the count is the number
*     of ck1 rises inside the gate: ck1 first rises 0.33 to 0.80 ns after en rises (the bench's
*     runs; on the next rising clk edge past the prescaler's enable, then on clk's rising edges
*     3, 5, 7, ... after it), and a ck1 rise counts when it comes before en's fall less s1's setup
*     (about 0.2 ns, the kit's slow Liberty figure). At f_osc = 32 f_ref (clk = 2 GHz, ck1 =
*     1 GHz = 2 f_ref) a gate of W clk125 cycles (8 W ns) holds 8 W ck1 rises: the count is 8 W
*     (benches below), 8 W - 1 only if the first rise plus the setup passed 1 ns. Frequency
*     error = count / (8 W) - 1.
*
* Ports (vdd 1.2 V +-5 %)
*   vdd, vss  supply
*   clk  in   fbhf, the helper's 2 GHz CMOS clock (cml2cmos's out, also tspc4's clk); rising
*             edges count. Load: one tspc2 clock pin and 1.7 fF of wire: 4.0 / 4.4 / 5.0 fF at
*             typ / slow / fast (charge over a rising edge, over vdd; the same within 0.2 fF with
*             the prescaler stopped)
*   en   in   cnt_en (clk125 domain, from the logic's flop); 1 counts. One flop D pin and one or3
*             input
*   clr  in   cnt_clr; 1 clears c9..c0 and the synchroniser at once (through RESET_B). One
*             sg13g2_inv_2 input
*   c9..c0 out the count, c0 the least significant bit; kit flop Q pins (sg13g2_dfrbp_1), each
*             into the route to the logic's input register (34 fF and a flop's gates on the bench)
*   Outputs are static 6 ns after en falls (the synchroniser's two ck1 edges, stage 0's toggle
*   and the nine-stage ripple; the bench's largest figure, with margin); the logic reads them 16 ns
*   (two clk125 cycles) after it dropped cnt_en.
*
* Sizes and cells, with their reasons
*   tspc2: the project's one TSPC stage (tspc2.spice: 5.0 GHz at slow, more than twice the 2.3 GHz
*     that clk reaches at the top of the helper's range).
*   ck1 buffer sg13g2_buf_2: tspc2's qb inverter (0.6 / 0.3 um) drives its own q inverter; the
*     buffer drives the three flop clock pins and 3.4 fF of wire with sharp edges.
*   Flops sg13g2_dfrbp_1: the kit's smallest flop with an asynchronous reset (clr); stage 0's loop
*     (clock to Q_N, the xnor, the setup) fits a 1.15 GHz ck1 at slow with margin (timing below);
*     the ripple stages run at 1/2, 1/4 ... of that and each drives only the next clock and the
*     output route. c0..c9 come from Q, the feedback and the ripple from Q_N, so the output route
*     does not load the count's own loop.
*   sg13g2_xnor2_1 (stage 0's enable), sg13g2_or3_1 (pen), sg13g2_inv_2 (clr to twelve RESET_B
*     pins and 6.8 fF of wire): the smallest kit gates that do the job in time.
*
* Timing of stage 0 at slow (ss, 1.14 V, 100 C): ck1 rise to its D (the xnor's output) settled,
*   largest over the count: 0.393 ns at 2.3 GHz (benches/fcount/fcount.sh slow 2.3); the kit flop's
*   setup at the kit's slow Liberty (1.08 V, 125 C, harsher than this corner) is at most 0.19 ns
*   for the edges here (its setup table's first row). Against ck1's period at the helper's fastest
*   clk, 2.3 GHz (0.870 ns): slack 0.29 ns (0.870 - 0.393 - 0.19), a third of the period. The
*   same bench at 3.0 GHz of clk (ck1 0.667 ns; slack 0.08 ns by the same sum) at slow still
*   counts right (below): the loop works at 1.3 times the fastest clock the helper
*   gives it. The ripple stages are not on a timed path: the read waits for them (static time).
*   The synchroniser's first flop meets en's fall at any phase; its metastability resolves within
*   one ck1 period before s2 takes it (not simulated: a noiseless transient cannot show it).
*
* Figures (schematic; benches/fcount/fcount.sh CORNER FCLK_GHZ RUNDIR W 0 20, trap at 20 ps at
* most; run folders build/fc/CORNER-FCLK-wW). A gate of W clk125 cycles; expected = 8 W fclk / 2 GHz
* (an ideal count of the 1 GHz edges); clr then clears (fc_cleared = 0 in every run, and the count
* before en was 0 in every run after the first clr; these runs were read before the static
* criterion joined fc_pass, and every static figure is under 6 ns):
*   corner  clk GHz  W   count  expected  static ns  clr ns  ck1 first ns  D0 ns  CPU s
*   typ     2        48    384    384.00       3.15    0.47          0.74  0.282    462
*   slow    2        48    384    384.00       3.76    0.68          0.80  0.394    492
*   fast    2        48    384    384.00       2.75    0.35          0.71  0.204    469
*   typ     1.94     8      62     62.08       1.94    0.47          0.52  0.282    137
*   typ     2.06     8      66     65.92       1.99    0.47          0.46  0.283    135
*   typ     1.75     8      56     56.00       2.31    0.47          0.38  0.282    140
*   typ     2.3      8      74     73.60       2.06    0.47          0.36  0.283    113
*   slow    1.94     8      62     62.08       2.18    0.68          0.57  0.394    119
*   slow    2.06     8      66     65.92       2.23    0.67          0.52  0.394    131
*   slow    1.75     8      56     56.00       2.68    0.68          0.44  0.394    106
*   slow    2.3      8      74     73.60       2.30    0.67          0.42  0.393    138
*   fast    1.94     8      62     62.08       1.78    0.35          0.48  0.205    104
*   fast    2.06     8      66     65.92       1.82    0.35          0.42  0.206    128
*   fast    1.75     8      56     56.00       2.07    0.35          0.34  0.207    118
*   fast    2.3      8      74     73.60       1.90    0.35          0.33  0.206    136
*   slow    3        8      96     96.00       2.83    0.68          0.63  0.396    104
*   2 GHz is f_osc = 32 f_ref (a count of 8 W); 1.94 / 2.06 GHz are -3 % / +3 %; 1.75 and 2.3 GHz
*   are the helper chain's range ends (14 and 18.4 GHz of oscillator); 3 GHz at slow is the timing
*   margin run. "static": en's fall at the pin to the last output crossing (the W = 48 runs end on
*   383 -> 384, a carry through seven ripple stages). "clr": clr's rise to the last output's
*   fall. "ck1 first": en's rise to ck1's first rise. "D0": stage 0's ck1 rise to D settled,
*   largest.
*   The outputs are stated static 6 ns after en falls: the largest figure above is 3.76 ns (slow,
*   seven ripple stages of carry, about 0.2 ns each); a carry through all nine (511 -> 512) and
*   the slower ck1 at 1.75 GHz (two periods of 1.14 ns instead of 1 ns) add under 0.8 ns, and the
*   rest is margin. The logic reads 16 ns after.
*   Supply of the block from vdd with clk at 2 GHz (W = 48 runs, typ / slow / fast): counting
*   235 / 219 / 255 uA; stopped with clk still running (en = 0: tspc2's stage 2 still precharges
*   and discharges each cycle) 27 / 25 / 30 uA; with clk stopped too (fll_en = 0) only leakage
*   (not run).
*   Load on clk: 4.0 / 4.4 / 5.0 fF counting, 4.2 / 4.4 / 5.1 fF stopped (typ / slow / fast, W = 48
*   runs), including the block's 1.7 fF of pin wire.
* Not run: mismatch, supply ripple, the synchroniser's metastability, en pulses shorter than two
*   ck1 periods, a count past 1023 (it wraps; the search's counts stay under 8 W x 1.2 = 461 at
*   W = 48), a count whose last step carries through all nine ripple stages (511 -> 512).
.subckt fcount vdd vss clk en clr c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
* prescaler: clk / 2, running while en or either synchroniser flop is high
xpre vdd vss clk pen p1 p1b tspc2
xpen pen en s1 s2 vdd vss sg13g2_or3_1
* the 1 GHz clock of the three flops that see it
xck ck1 p1b vdd vss sg13g2_buf_2
* synchroniser of en
xs1 s1 s1n ck1 en rstb vdd vss sg13g2_dfrbp_1
xs2 s2 s2n ck1 s1 rstb vdd vss sg13g2_dfrbp_1
* clear
xclr rstb clr vdd vss sg13g2_inv_2
* first stage: toggles on a ck1 edge while s2 is high (D = Q xor s2 = xnor(Q_N, s2))
xd0 d0 c0n s2 vdd vss sg13g2_xnor2_1
xc0 c0 c0n ck1 d0 rstb vdd vss sg13g2_dfrbp_1
* ripple stages: each toggles when the one before falls (its Q_N rises)
xc1 c1 c1n c0n c1n rstb vdd vss sg13g2_dfrbp_1
xc2 c2 c2n c1n c2n rstb vdd vss sg13g2_dfrbp_1
xc3 c3 c3n c2n c3n rstb vdd vss sg13g2_dfrbp_1
xc4 c4 c4n c3n c4n rstb vdd vss sg13g2_dfrbp_1
xc5 c5 c5n c4n c5n rstb vdd vss sg13g2_dfrbp_1
xc6 c6 c6n c5n c6n rstb vdd vss sg13g2_dfrbp_1
xc7 c7 c7n c6n c7n rstb vdd vss sg13g2_dfrbp_1
xc8 c8 c8n c7n c8n rstb vdd vss sg13g2_dfrbp_1
xc9 c9 c9n c8n c9n rstb vdd vss sg13g2_dfrbp_1
* wire: clk from the pin to the prescaler, 10 um of Metal2 at 0.17 fF/um (guessed length)
cwclk clk vss 1.7f
* wire: ck1 to three flops, 20 um of Metal2 at 0.17 fF/um (guessed length)
cwck1 ck1 vss 3.4f
* wire: reset net to twelve flops, 40 um of Metal2 at 0.17 fF/um (guessed length)
cwrst rstb vss 6.8f
.ends fcount
