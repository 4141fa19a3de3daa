* lockdet: lock detector: a replica track-and-hold of the tank, two clocked comparators on its held
* difference against +Vw and -Vw, each reference edge's read latched, captured and retimed into clk125
*
* Topology (sg13_lv_nmos/pmos, rhigh, rppd, cap_cmim; kit standard cells sg13g2_*; vdd = 1.2 V)
*   Coupling: inp/inn (tank, DC 2.5 V) -> cap_cmim CCP/CCN -> sp/sn, biased at vcm through rhigh
*   RBP/RBN; vcm = rhigh divider RV1/RV2 from vdd (0.99 V at typ, as the main sampler's, so that the
*   switches open at the same level of their gate edges), decoupled by CVC.
*   Sampling-edge drivers, as the main sampler's: two inverters, GDP/GDN (gtp = not trk) and
*   GEP/GEN (gtn = not trkb), each driving only this block's switch gates (8.4 um each), so that
*   the replica's switches turn off on an edge of their own, as sspd's do on theirs, and not on the
*   pulser's trk/trkb (73 / 54 / 41 ps at slow / typ / fast). The dummy below shares them, so the
*   replica's and the dummy's edges, and the hand-over of the tank load, are simultaneous.
*   Replica track-and-hold, two channels from sp/sn: a (hpa, hna) for the hi comparator, b (hpb,
*   hnb) for the lo comparator, each a transmission gate a side (nmos gate gtn, pmos gate gtp, the
*   main sampler's mapping: tracking while trk = 1, holding from gtp's rise after trk's fall after
*   each rising reference edge, the instant the main sampler sspd holds; the drivers' sizes set
*   that instant, see below). No hold capacitor: the comparator's input gate and the
*   junctions hold. Each hold node also has a copy of its switch, always off, from the opposite
*   side of the tank, so the differential feed-through of the off switches cancels
*   (notes/lockdet-hold-feedthrough.md); one comparator a channel, so that neither kicks the
*   other's input (notes/lockdet-cross-kick.md).
*   Dummy track-and-hold, one node a side (dp, dn): the switches of the side's two channels (one
*   transmission gate of twice their width) on the other phase (nmos gate gtp, pmos gate gtn, as the
*   main sampler's dummy), so that it tracks while the hold nodes hold, and on it what those two
*   hold nodes carry: the off copies from the opposite side and two comparator input gates (an nmos
*   of their size whose source and drain sit at vdd, as the comparator's input devices' do while it
*   resets). So sp and sn, and through CCP/CCN the tank, see the same load in both phases: without
*   it the tank's load a side switched at the reference rate between 7.2 fF with 161 uS (tracking)
*   and 5.4 fF with 7 uS (holding), and the closed loop's reference spur read -29.5 / -30.5 dBc at
*   typ / slow (notes/lockdet-spur.md).
*   Window reference: th = vcm + iw RW, tl = vcm - iw RW (Vw = th - tl): iw is the saturation
*   current of the pmos MPR at a source-gate voltage of 0.71 vdd (rhigh divider RG1/RG2), mirrored
*   (nmos MND -> MNS into tl, MNS2 -> pmos MPD -> MPS into th); RW1/RW2 rppd. A pmos current
*   follows the sampling switch's conductance over the corners better than a resistor ratio
*   (notes/lockdet-corner-window.md).
*   Comparators (subcircuit sarm): StrongARM latches with two input pairs on one tail; hi: node a
*   falls when v(hpa) + v(tl) > v(hna) + v(th), i.e. hpa - hna > Vw; lo: hnb - hpb > Vw. Clock ck =
*   and2(pls, en): they evaluate while pls = 1 (pls rises a settling delay after trk falls, inside
*   the hold) and reset while pls = 0.
*   Each comparator output drives one inverter (inv_1), and the inverters set and reset a nor
*   set-reset latch (qh, ql), which holds the read through the comparators' reset. The inverter
*   makes each comparator output's load the same whatever the latch holds: a nand latch on the
*   outputs directly made each comparator lean to its previous answer by about 30 mV of input
*   (+-3 ps of window at slow; notes/lockdet-read-memory.md).
*   Four-edge history a side: four kit flops (sg13g2_dfrbp_1) in a shift register clocked on ck's
*   fall (ckb rising, with pls's fall), D of the first the latch's complement output (qhb, qlb);
*   each stage holds the complement of one edge's read on Q and the read on Q_N, so that en = 0
*   (the flops' RESET_B) clears every stage to "fired". rh, rh2, rh3, rh4 (rl ... rl4) are the
*   reads of edges n, n - 1, n - 2, n - 3 from 1.05-1.08 ns (typ; 1.38-1.41 slow, 0.82-0.83 fast,
*   the earlier capture flops' runs) after edge n to the same point after edge n + 1. An or4_1 a
*   side gives the OR of the four; retiming flops on clk (clk125) take it; ld_hi = nand(shb, en),
*   ld_lo = nand(slb, en): 1 when any of the four reads says so or when en = 0.
*   MOS count: 62 sg13_lv (4 in the drivers, 8 switches, 8 cancellation devices, 10 in the dummy,
*   2 x 13 in the comparators, 6 in the reference) plus kit cells: and2_1, 5 inv_1, 4 nor2_1
*   latches, 10 dfrbp_1 (8 history, 2 retiming), 2 or4_1, 2 nand2_1 outputs.
*
* Ports
*   vdd   supply in, 1.2 V +-5 %; current: see the figures below.
*   vss   ground.
*   inp, inn  in, analog: the vco tank nodes, DC 2.5 V (vddh), about 1.0-1.3 V peak differential at
*         16 GHz; AC-coupled inside (no DC current). Load and kick-back: figures below.
*   trk   in, 1.2 V CMOS from the pulser (1 = track): one driver inverter's gates, pmos 5.4 um +
*         nmos 1.8 um (7.2 um; the main sampler's drivers beside it take 16 um).
*   trkb  in, its complement: the other driver's gates, the same 7.2 um.
*   pls   in, 1.2 V CMOS from the pulser: one and2_1 input (the comparators' clock).
*   plsb  in: not used inside (no load); in the port list so the block sits on the pulser's four
*         clocks as the sampler does.
*   en    in, 1.2 V CMOS (ss_en): 1 = reading; 0 = the comparators stay in reset and ld_hi = ld_lo =
*         1 ("no read", never in-window). Load: and2_1, two nand2_1 inputs and
*         the eight history flops' RESET_B pins.
*   clk   in, clk125 (refdiv4): two dfrbp_1 clock pins.
*   ld_hi, ld_lo  out, 1.2 V CMOS (nand2_1), static between clk125 edges: ld_hi = 1: the held
*         difference was above +Vw (the tank's crossing came late: timing after the window);
*         ld_lo = 1: below -Vw (early); both 0: in the window; both 1: en = 0 (a read never gives
*         both: 0 such reads over the mismatch run's 33 parts, whose reader fails on one).
*   Latency: ld_hi / ld_lo after the rising clk125 edge that follows reference edge n are the OR
*         of the reads of edges n - 4 .. n - 1 (the samples at trk's fall after each of them), a
*         side: ld_latency = 1 in the rule "the OR of edges n - ld_latency - 3 .. n - ld_latency";
*         in-window only when all four reads were in-window. clk125 rises once every four
*         reference edges, so each read is in exactly one clk125 read and a timing that walks half
*         a period in a clk125 cycle cannot be read as static. The count is set by the timing
*         (the first history flops change 0.82 to 1.60 ns after edge n, clk125 rises 0.41 to
*         0.76 ns after its edge: the parameter deck's latency run at the three corners, figures
*         below) and the rule checked against every clk125 read of that run (two a corner, every
*         edge read as its timing was set), as before against the former versions' runs.
*         After en rises, the first clk125 reads show "fired" on both sides until four reads have
*         entered the history (the stages are cleared to "fired" while en = 0).
*         The logic's input register takes them at the next rising clk125 edge, after edge n + 4.
*
* Sizes and the reason for each (device figures: doc/tables gmid_nmos / gmid_pmos and the kit's
* mismatch parameters; own runs name their bench)
*   CCP/CCN cap_cmim 3.25 x 3.25 um (about 16 fF, 0.6 of the main sampler's 27.1 fF): the tank
*     load a side is this capacitor in series with sp/sn's few fF (figures below); it feeds two
*     channels of switches each 0.3 of the main sampler's, so the share of the pin voltage at the
*     sampling instant stays near the main sampler's.
*   RBP/RBN rhigh 0.5 x 23 um: sp/sn to vcm, RB x CC about the main sampler's (14 um with 27 fF),
*     a high-pass corner far below 16 GHz and the same settling after a timing step.
*   RV1/RV2 rhigh 0.5 x 10 / 0.5 x 58 um: vcm = 0.990 / 0.948 / 1.034 V at typ / slow / fast
*     (operating point), the main sampler's 0.992 / 0.943 / 1.041 V: the switches' pmos, which does
*     most of the conduction, then has the main one's source-gate voltage and turns off at the same
*     level of its gate edge. The ratio is below the main divider's (RD1/RD2 6 / 29 um): the window
*     reference's mirrors draw a net current out of vcm (MPS, with under 0.2 V of source-drain
*     voltage, sources less into th than MNS sinks from tl), and 12 / 58 um read 0.962 / 0.922 /
*     1.008 V (RW 9.7 um).
*     CVC cap_cmim 12 x 12 um.
*   Drivers GDP/GEP pmos 5.4 / 0.13 um (ng 2), GDN/GEN nmos 1.8 / 0.13 um, the main drivers' 3 : 1
*     and 0.75 of their width per um of gate driven: each drives 8.4 um of switch gate (gtp: 4 pmos
*     of 1.5 um and the dummy's 2 nmos of 1.2 um; gtn: 4 nmos of 0.6 um and 2 pmos of 3 um), so their
*     edge is a little slower and later than the main one. The drivers set the replica's sampling
*     instant against the main sampler's, and with it the window's place against the pump's null.
*     In the main drivers' ratio the replica sampled 2.8 to 4.5 ps before the main sampler (window
*     centres -3.3 / -3.9 / -3.0 ps at typ / slow / fast): each hold node carries 1.40 times the main
*     hold node's capacitance per unit of switch width, so on the same edge its switch stops
*     following the tank earlier. 0.7 of the ratio put the two held zero crossings within 0.2 ps of
*     each other (notes/lockdet-sharp-edges.md). But the pump's null moves 2.7 to 2.9 ps later from
*     vctl 0.35 to 0.70 V while the window stays put (the lock detector sees the tank, not the pump),
*     and 0.7 left the window's centre 0.9 / 1.3 ps after the mean of the nulls at those two
*     voltages at typ / slow. 0.75 puts the centre within 0.35 ps of that mean at every corner
*     (figures below), and 0.8 0.65 ps before it at slow (the mismatch bench on nominal devices,
*     notes/lockdet-mismatch.md). Their gates load trk and trkb with 7.2 um a clock.
*   Switches TNPA ... TPNB: nmos 0.6 / 0.13 um, pmos 1.5 / 0.13 um (0.3 of the main sampler's 2 and
*     5 um each): each hold node carries one comparator input gate (1.5 x 0.2 um), the switch's
*     and its cancellation device's junctions: 5.23 / 5.31 / 5.21 fF at typ / slow / fast against
*     the main hold node's 12.45 / 12.73 / 12.22 fF, now that the main sampler's dummy pair's gates
*     have left it (18.3 fF at typ before; .ac of the hold state at 16 GHz, scratch deck). That is
*     1.85 fF plus 11.3 fF per unit of the main's switch size (.ac at 0.3 to 0.45 of it), so no
*     scale brings the capacitance per unit of width down to the main's 12.45 fF (it would take
*     about 1.6): 0.45 and 0.6 of the main's, with drivers in proportion, moved the window 0.5 and
*     1.0 ps at typ while their drivers' gates delayed the pulser's edges and moved the main
*     sampler's null 3.9 and 7.6 ps later, and they would load sp/sn and the tank more. So the
*     switches stay at 0.3 (a tank load and a trk/trkb load near the former ones) and the drivers
*     above set the instant.
*   Cancellation devices FNPA ... FPNB: the switches' sizes, gates at vss (nmos) and vdd (pmos).
*   RG1/RG2 rhigh 0.5 x 41 / 0.5 x 17 um: MPR's gate at 0.29 vdd (source-gate 0.85 V at typ),
*     CG cap_cmim 5 x 5 um. MPR pmos 0.5 / 1 um: about 5 uA at typ; L = 1 um for a square-law current
*     that follows the pmos's mobility and threshold (DC sweep: current ratio 0.646 / 1 / 1.481 at
*     slow / typ / fast at this source-gate voltage, notes/lockdet-corner-window.md).
*     Mirrors MND, MNS, MNS2 nmos 2 / 1 um, MPD, MPS pmos 4 / 1 um (long, for matching).
*   RW1/RW2 rppd 0.5 x 12.5 um: Vw = th - tl = 86.4 / 61.5 / 115.7 mV at typ / slow / fast
*     (operating point), set for a window of about 8 ps (4 ps a side), the middle of the design
*     target's 6 to 10 ps, in the former version's front-end walks: 9.7 um read 6 / 6 / 7 ps wide
*     at typ / slow / fast, 14 um 9 / 8 / 10 ps (notes/lockdet-header-history-3.md). At the loop's
*     amplitude the mismatch run reads 9.0 / 9.0 / 8.0 ps (figures below). Vw's ratio over the
*     corners, 0.712 / 1 / 1.34 at slow / typ / fast, against the replica's held slope at its zero
*     crossing in those walks, 17.4 / 25.7 / 32.5 mV/ps (0.68 / 1 / 1.26). MPS keeps 0.164 to
*     0.173 V of source-drain voltage.
*   Comparator (sarm): input devices nmos 1.5 / 0.2 um, a gate small enough to keep the hold node,
*     and with it the tank load, small. Larger inputs, 3 / 0.3 um, divided the held node's signal by
*     about 2 when the comparator fired, and widened the window as much (notes/lockdet-mismatch.md).
*     Tail nmos 1.5 / 0.13 um (less current than the former 2 um, so the inputs work at a higher
*     gm/ID before the latch decides); latch nmos 3 / 0.26 um; latch pmos 1 / 0.13 um; reset pmos
*     0.5 / 0.13 um. Why the latch nmos are large:
*       - each side's current is shared by its signal input and its reference input, so the inputs
*         give little gain before the latch decides;
*       - a latch nmos's mismatch then reaches the input doubled: a 10 mV offset on one's gate moved
*         the threshold by 20 mV, against 12 mV for the held input and 8 mV for the reference input;
*       - at 1 / 0.13 um (the former size, where the 2 nm length mismatch also weighs) they set most
*         of the comparator's offset: 30 to 50 mV rms at slow on ideal inputs, against 16.6 mV at
*         3 / 0.26 um with the tail at 1.5 um (5 seeds).
*     It decides within 361 ps of its clock's source edge at slow, against 667 ps at the former
*     sizes (a scratch deck of one comparator, notes/lockdet-mismatch.md).
*   Logic: kit cells of the smallest drive (and2_1, inv_1, nor2_1, dfrbp_1, or4_1, nand2_1): every
*     node is internal or drives one to three gates (ckb: eight flop clocks); the outputs drive
*     the logic's input register.
*
* Timing convention (that of the sampler table, benches/sspd-char.sh): dt = the ref pin's rising
*   mid-level crossing (after its 50 ohm) to the next rising zero crossing of v(inp) - v(inn) at the
*   pins; the pump null is the dt where the main sampler's mean current into vctl crosses zero
*   rising; every window edge below is dt - null in ps. An edge is the midpoint between the last
*   reference cycle read out of the window and the first read in it: the mismatch bench's walks
*   step 1 ps a reference edge, so each edge is known to +-0.5 ps.
*
* Figures of this version (schematic, beside the drawn sampler's extraction unless said):
*   The mismatch run (make lockdet-mm: benches/lockdet/mm.sh through `signoff sim
*   benches/lockdet/mm.toml`, recorded in doc/tables/lockdet-mm.txt with its run; scratch folders
*   not kept). This block's front end and first flops (the view lockdet_reads) beside the sampler
*   on their pulser and bias block, the tank at the loop's amplitude, every part read at its own
*   settled pump null at vctl 0.35 and 0.70 V, the window walked 1 ps a reference edge (each edge
*   +-0.5 ps); times are dt in ps:
*                                   typ              slow             fast
*   nominal: nulls at 0.35 / 0.70 V 30.910 / 32.702  36.000 / 38.820  46.236 / 47.390
*     window                        27.197 / 36.196  33.249 / 42.250  42.894 / 50.894
*     least margin, width, centre   3.494, 9.0, -0.11  2.751, 9.0, +0.34  3.343, 8.0, +0.08
*   10 fixed-seed samples a corner:
*     reads out at the nulls        0 of 80          0 of 80          0 of 80
*     least margin                  2.706            0.853            2.394
*     widths                        8.0 to 12.0      7.0 to 13.0      7.0 to 12.0
*   (margin: a null's distance to the nearer edge, the least of the two nulls; centre: the
*   window's centre less the two nulls' mean.) Every part holds its null in the window, but not
*   with the design's margin of 1.0 ps at slow, and three parts' windows are 12 to 13 ps wide
*   against the design's 12.0 (the certificate: signoff/pending, notes/lockdet-mismatch.md).
*   The spread is about 1.3 ps an edge at slow: the comparators about 0.9 ps, the replica's own
*   track-and-hold about 0.7 ps, the sampler and its pump about 0.5 ps (that note's split runs).
*   Load and kick-back (benches/lockdet/load.sh CORNER RUNDIR, deck benches/lockdet/load.sp: the
*   real pulser and refdiv4; one copy on ideal 16 GHz sines of 1.2 V peak differential, the
*   fundamental of its pin currents over 4 ns; one on an undriven tank, the peak-to-peak of a pin
*   over a reference cycle; one with en = 0; 10.6 ns; scratch folders, not kept, 2026-12-22):
*                                   typ              slow             fast
*   tank load, inp / inn            9.35 / 9.33      9.58 / 9.56      9.10 / 9.08   fF
*   loss, inp / inn                 110 / 111        117 / 117        93 / 91       uS
*   kick-back on one pin            2.62             1.72             4.44          mV p-p
*     differential                  below 1e-7 mV p-p at every corner
*   supply, en = 1 (ideal drive)    212.4            193.6            277.7         uA
*   supply, en = 0                  57.5             47.3             73.4          uA
*   ld_hi, ld_lo with en = 0        at vdd (lowest 1.1998 / 1.1398 / 1.2597 V after 2 ns)
*   CPU time of the run             540              529              519           s
*   The tank load is that of the former sizes to 0.02 fF, so the loop's presets stand; the
*   comparators' larger latch and the drivers draw 13 to 14 uA more with en = 1.
*   The parameter deck (benches/params/lockdet.sh inside the bench model, the entries the model
*   uses: this block's front end and first flops beside the drawn sampler's extraction on one tank
*   at the loop's amplitude, 2 ps a reference edge across both crossings, each edge +-1 ps; the
*   whole block for the latency), scratch runs of the bench model, 2026-12-22 (the committed
*   tests/cases/model/params-*.txt; model figures), dt - null in ps:
*                                   typ              slow             fast
*   pump null (dt)                  27.267           32.807           43.716
*   window at the lock crossing     -3.913 / +4.101  -5.092 / +4.851  -4.681 / +3.331
*     width / centre                8.01 / +0.09     9.94 / -0.12     8.01 / -0.68
*   window near the opposite one    27.374 / 35.360  26.096 / 36.085  26.558 / 34.565
*   ld_latency                      1                1                1
*   first flops change after edge n 1120 - 1136      1575 - 1595      821 - 830  ps
*   clk125 rises after its edge     550              764              405        ps
*   retiming setup / hold margin    1414 / 570       1169 / 811       1576 / 415 ps
*   pins (mean, peak differential)  1.019            0.992            1.258      V
*   Its widths and the mismatch run's nominal ones differ by up to 1 ps, within their grids' +-1
*   and +-0.5 ps an edge (the deck holds vctl at the corner's preset, the mismatch bench at 0.35
*   and 0.70 V).
*   In the closed loop on transistors (bench loop: the front end and first flops beside the drawn
*   sampler's extraction, the back end by its rule) the reads at lock and after the 12 ps step are
*   the project's rows lockdet_locked, lockdet_reads and lockdet_step (their figures: the README's
*   results, from the recorded CI run).
* Not run with this version: the whole-block walk bench (LD_DECK=walk: the block's supply with its
*   flops; the parameter deck covers the latency check and the window at the opposite crossing),
*   the front-end walk bench (benches/lockdet/run.sh, LD_DECK=walkfe: the mismatch bench reads the
*   same windows at each part's own null), the drawn block (no layout), other tank amplitudes,
*   supply and temperature steps. The former version's figures are in
*   notes/lockdet-header-history-3.md, the earlier ones in notes/lockdet-sharp-edges.md and
*   notes/lockdet-history.md.
.subckt lockdet vdd vss inp inn trk trkb pls plsb en clk ld_hi ld_lo
xfe vdd vss inp inn trk trkb pls en qh qhb ql qlb ck lockdet_fe
* the last four reference edges' reads, shifted on the comparators' reset (ck falling, with pls):
* each flop holds the complement of a read on Q (so that en = 0 resets every stage to "fired",
* Q_N = 1) and the read itself on Q_N; stage 1 takes edge n's read, stage k edge n - k + 1's
xcki ckb ck vdd vss sg13g2_inv_1
xh1 xh1 rh ckb qhb en vdd vss sg13g2_dfrbp_1
xh2 xh2 rh2 ckb xh1 en vdd vss sg13g2_dfrbp_1
xh3 xh3 rh3 ckb xh2 en vdd vss sg13g2_dfrbp_1
xh4 xh4 rh4 ckb xh3 en vdd vss sg13g2_dfrbp_1
xl1 xl1 rl ckb qlb en vdd vss sg13g2_dfrbp_1
xl2 xl2 rl2 ckb xl1 en vdd vss sg13g2_dfrbp_1
xl3 xl3 rl3 ckb xl2 en vdd vss sg13g2_dfrbp_1
xl4 xl4 rl4 ckb xl3 en vdd vss sg13g2_dfrbp_1
* the OR over the four reads a side, retimed into clk
xoh4 oh rh rh2 rh3 rh4 vdd vss sg13g2_or4_1
xol4 ol rl rl2 rl3 rl4 vdd vss sg13g2_or4_1
xfh2 sh shb clk oh vdd vdd vss sg13g2_dfrbp_1
xfl2 sl slb clk ol vdd vdd vss sg13g2_dfrbp_1
* outputs: 1 when the read says so or when en = 0
xoh ld_hi shb en vdd vss sg13g2_nand2_1
xol ld_lo slb en vdd vss sg13g2_nand2_1
.ends lockdet

* the front end: replica track-and-hold, two comparators, their set-reset latches (qh, ql)
.subckt lockdet_fe vdd vss inp inn trk trkb pls en qh qhb ql qlb ck
* replica coupling from the tank
xccp inp sp cap_cmim w=3.25u l=3.25u
xccn inn sn cap_cmim w=3.25u l=3.25u
* bias of the sampled side: divider vdd - rv1 - vcm - rv2 - vss, decoupled
xrv1 vdd vcm vss rhigh w=0.5u l=10u b=0
xrv2 vcm vss vss rhigh w=0.5u l=58u b=0
xcvc vcm vss cap_cmim w=12u l=12u
xrbp sp vcm vss rhigh w=0.5u l=23u b=0
xrbn sn vcm vss rhigh w=0.5u l=23u b=0
* window reference: th = vcm + iw x rw, tl = vcm - iw x rw; iw from a pmos at a vdd-ratioed gate
xrg1 vdd g vss rhigh w=0.5u l=41u b=0
xrg2 g vss vss rhigh w=0.5u l=17u b=0
xcg g vss cap_cmim w=5u l=5u
xmpr nr g vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
xmnd nr nr vss vss sg13_lv_nmos w=2u l=1u ng=1
xmns tl nr vss vss sg13_lv_nmos w=2u l=1u ng=1
xmns2 pd nr vss vss sg13_lv_nmos w=2u l=1u ng=1
xmpd pd pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmps th pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xrw1 th vcm vss rppd w=0.5u l=12.5u b=0
xrw2 vcm tl vss rppd w=0.5u l=12.5u b=0
xcth th vss cap_cmim w=8u l=8u
xctl tl vss cap_cmim w=8u l=8u
* sampling-edge drivers, as the main sampler's: gtp = not trk (switch pmos, dummy nmos), gtn = not
* trkb (switch nmos, dummy pmos); 0.7 of the main drivers' ratio to their gate load (header)
xgdp gtp trk vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2
xgdn gtp trk vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1
xgep gtn trkb vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2
xgen gtn trkb vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1
* replica track-and-hold, two channels from sp/sn (a: comparator hi, b: comparator lo), so that
* neither comparator kicks the other's hold nodes; each tracks while trk = 1 (gtn = 1, gtp = 0)
xtnpa sp gtn hpa vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xtppa sp gtp hpa vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xtnna sn gtn hna vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xtpna sn gtp hna vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xtnpb sp gtn hpb vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xtppb sp gtp hpb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xtnnb sn gtn hnb vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xtpnb sn gtp hnb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
* feed-through cancellation: the same devices, always off, from the opposite side
xfnpa sn vss hpa vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xfppa sn vdd hpa vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xfnna sp vss hna vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xfpna sp vdd hna vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xfnpb sn vss hpb vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xfppb sn vdd hpb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xfnnb sp vss hnb vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xfpnb sp vdd hnb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
* dummy track-and-hold (notes/lockdet-spur.md): a side, one node that tracks while trk = 0 through
* a transmission gate of the two channels' width, carrying what the side's two hold nodes carry:
* their off copies from the opposite side and two comparator input gates (one nmos of twice their
* width, its source and drain at vdd as the input devices' sit while the comparator resets)
xdnp sp gtp dp vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xdpp sp gtn dp vdd sg13_lv_pmos w=3u l=0.13u ng=1
xdnn sn gtp dn vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xdpn sn gtn dn vdd sg13_lv_pmos w=3u l=0.13u ng=1
xdfnp sn vss dp vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xdfpp sn vdd dp vdd sg13_lv_pmos w=3u l=0.13u ng=1
xdfnn sp vss dn vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xdfpn sp vdd dn vdd sg13_lv_pmos w=3u l=0.13u ng=1
xdgp vdd dp vdd vss sg13_lv_nmos w=3u l=0.2u ng=1
xdgn vdd dn vdd vss sg13_lv_nmos w=3u l=0.2u ng=1
* comparator clock: pls gated by en
xck ck pls en vdd vss sg13g2_and2_1
* comparator hi: hpa - hna > th - tl ; comparator lo: hnb - hpb > th - tl
xch vdd vss ck hpa tl hna th ahi bhi sarm
xcl vdd vss ck hnb tl hpb th alo blo sarm
* each comparator output into one inverter, so that its load does not depend on the latch's state
* (notes/lockdet-read-memory.md), then set-reset latches (nor): q = 1 after a = 0, q = 0 after b = 0
xiah aih ahi vdd vss sg13g2_inv_1
xibh bih bhi vdd vss sg13g2_inv_1
xial ail alo vdd vss sg13g2_inv_1
xibl bil blo vdd vss sg13g2_inv_1
xsh1 qhb aih qh vdd vss sg13g2_nor2_1
xsh2 qh bih qhb vdd vss sg13g2_nor2_1
xsl1 qlb ail ql vdd vss sg13g2_nor2_1
xsl2 ql bil qlb vdd vss sg13g2_nor2_1
.ends lockdet_fe

* StrongARM latch with two input pairs: a falls (b stays high) when v(i1) + v(i2) > v(i3) + v(i4)
.subckt sarm vdd vss ck i1 i2 i3 i4 a b
xt t ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm1 da i1 t vss sg13_lv_nmos w=1.5u l=0.2u ng=1
xm2 da i2 t vss sg13_lv_nmos w=1.5u l=0.2u ng=1
xm3 db i3 t vss sg13_lv_nmos w=1.5u l=0.2u ng=1
xm4 db i4 t vss sg13_lv_nmos w=1.5u l=0.2u ng=1
xn5 a b da vss sg13_lv_nmos w=3u l=0.26u ng=1
xn6 b a db vss sg13_lv_nmos w=3u l=0.26u ng=1
xp7 a b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp8 b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1 a ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr2 b ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr3 da ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr4 db ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends sarm
