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
*   trk   in, 1.2 V CMOS from the pulser (1 = track): one driver inverter's gates, pmos 5 um +
*         nmos 1.7 um (6.7 um; the main sampler's drivers beside it take 16 um).
*   trkb  in, its complement: the other driver's gates, the same 6.7 um.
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
*         both: 0 such reads in every walk below and in the former version's).
*   Latency: ld_hi / ld_lo after the rising clk125 edge that follows reference edge n are the OR
*         of the reads of edges n - 4 .. n - 1 (the samples at trk's fall after each of them), a
*         side: ld_latency = 1 in the rule "the OR of edges n - ld_latency - 3 .. n - ld_latency";
*         in-window only when all four reads were in-window. clk125 rises once every four
*         reference edges, so each read is in exactly one clk125 read and a timing that walks half
*         a period in a clk125 cycle cannot be read as static. The count is set by the timing
*         (the first history flops change 0.83 to 1.61 ns after edge n, clk125 rises 0.41 to
*         0.76 ns after its edge: the parameter deck's latency run at the three corners in the
*         clean-clone CI run of commit 72cbd79; 0.87 to 1.49 ns on the former version) and the
*         rule checked against every clk125 read of that run (two a corner, every edge read as
*         its timing was set), as before against the former version's runs (the parameter deck
*         at each corner, the walk bench at typ).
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
*   Drivers GDP/GEP pmos 5 / 0.13 um (ng 2), GDN/GEN nmos 1.7 / 0.13 um, the main drivers' 3 : 1:
*     each drives 8.4 um of switch gate (gtp: 4 pmos of 1.5 um and the dummy's 2 nmos of 1.2 um;
*     gtn: 4 nmos of 0.6 um and 2 pmos of 3 um), a fan-out of 1.25 against the main drivers' 0.875
*     (14 um on 16 um), so their edge is slower and later than the main one (gtp's mid-level rise
*     4.0 / 5.2 / 3.1 ps after the main one at typ / slow / fast, its 20-80 % rise 23.0 / 30.9 /
*     17.8 ps against 20.2 / 27.2 / 15.7 ps; a scratch transient of both blocks on the real pulser,
*     no tank). Drivers in the main drivers' ratio (pmos 7.2 / nmos 2.4 um) give the same gate edges
*     (gtp's rise within 0.2 ps of the main one at typ) but the replica then sampled 2.8 to 4.5 ps
*     before the main sampler (window centres -3.3 / -3.9 / -3.0 ps at typ / slow / fast): each hold
*     node carries 1.40 times the main hold node's capacitance per unit of switch width (next item),
*     so on the same edge its switch stops following the tank earlier. The slower edge of drivers at
*     0.7 of that ratio moves the replica's instant back onto the main sampler's: the two held
*     differences cross zero within 0.2 ps of each other at every corner (front-end walks below; 0.8
*     of the ratio read -1.3 ps at typ; notes/lockdet-sharp-edges.md). They load trk/trkb less than
*     the former replica's switch gates (8.4 um a clock), and the main sampler's null in the walks
*     lies 0.3 to 0.9 ps earlier than with those.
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
*     (operating point), set for a window of about 8 ps (4 ps a side) in the front-end walks, the
*     middle of the design target's 6 to 10 ps: 9.7 um (the former size, 67.8 / 48.2 / 91.2 mV) read
*     6 / 6 / 7 ps wide at typ / slow / fast, 14 um 9 / 8 / 10 ps with the fast lower edge at -5.4
*     ps, 12.5 um 8 / 8 / 9 ps walking later and 7 / 7 / 8 ps walking earlier (figures below). Vw's
*     ratio over the corners, 0.712 / 1 / 1.34 at slow / typ / fast, against the replica's held
*     slope at its zero crossing in those walks, 17.4 / 25.7 / 32.5 mV/ps (0.68 / 1 / 1.26). MPS
*     keeps 0.164 to 0.173 V of source-drain voltage.
*   Comparator (sarm): input devices nmos 1.5 / 0.2 um (sigma of the threshold voltage 3.9 mV um /
*     sqrt(W L) = 7.1 mV each, kit mismatch parameters; four of them set the comparator's offset,
*     about 14 mV, against a held slope of 17 to 34 mV/ps in the walks below, so about 0.4 to 0.8 ps
*     a sigma), a gate small enough to keep the hold node, and with it the tank load, small; tail
*     nmos 2 / 0.13 um; latch nmos and pmos 1 / 0.13 um; reset pmos 0.5 / 0.13 um (minimum length
*     for speed: the read settles within about 100 ps of ck's rise at typ).
*   Logic: kit cells of the smallest drive (and2_1, inv_1, nor2_1, dfrbp_1, or4_1, nand2_1): every
*     node is internal or drives one to three gates (ckb: eight flop clocks); the outputs drive
*     the logic's input register.
*
* Timing convention (that of the sampler table, benches/sspd-char.sh): dt = the ref pin's rising
*   mid-level crossing (after its 50 ohm) to the next rising zero crossing of v(inp) - v(inn) at the
*   pins; the pump null is the dt where the main sampler's mean current into vctl crosses zero
*   rising; every window edge below is dt - null in ps. An edge is the midpoint between the last
*   reference cycle read out of the window and the first read in it: the front-end walks below
*   step 1 ps a reference edge, so each edge is known to +-0.5 ps.
*
* Measured figures of this version (the drivers, vcm 0.99 V, RW1/RW2 12.5 um; schematic: this
*   block's front end beside circuits/sspd.spice with its own sampling-edge drivers, not the drawn
*   sampler's extraction): front-end walks, benches/lockdet/run.sh CORNER 0 RUNDIR 20 1.0 with
*   LD_DECK=walkfe, LD_ONE=1 and LD_START_PS = 19.0 / 24.3 / 34.8 ps (the null less 10 ps), and the
*   same walked earlier (WALK_PS -1.0 from 39.5 / 44.8 / 55.3 ps, read in the order of dt; its grid
*   lies 0.5 ps off the first's): lockdet_fe and sspd side by side on the tank at 1.16 to 1.18 V
*   peak differential at the pins, the real pulser, nominal devices, 21 measured reference cycles;
*   scratch folders f2/w-CORNER and f2/w-CORNER-rev, not kept:
*                                   typ              slow             fast
*   pump null (dt), later / earlier 29.10 / 28.52    34.35 / 33.83    44.82 / 44.29  ps
*   window, walking later           -3.41 / +4.61    -3.34 / +4.67    -4.41 / +4.60  ps
*     width / centre                8.01 / +0.60     8.01 / +0.67     9.01 / +0.09   ps
*   window, walking earlier         -3.12 / +3.87    -3.11 / +3.88    -4.16 / +3.83  ps
*     width / centre                6.99 / +0.38     6.99 / +0.38     7.99 / -0.17   ps
*   read below / above the window   lo / hi in every walk; reads with both flags: 0
*   held zero crossings, ps from the null (later / earlier):
*     replica's                     +0.39 / +0.35    +0.51 / +0.48    -0.38 / -0.38  ps
*       its slope                   25.7 mV/ps       17.4 mV/ps       32.5 mV/ps
*     main sampler's                +0.46 / +0.50    +0.39 / +0.44    -0.25 / -0.18  ps
*   pins (mean, peak differential)  1.165 / 1.162    1.159 / 1.157    1.180 / 1.178  V
*   front end's supply (mean)       104.4 / 104.3    91.2 / 91.2      124.9 / 124.7  uA
*   CPU time of the run             117 / 118        118 / 123        124 / 121      s (user + sys)
*   The window follows the replica's held zero crossing, within 0.2 ps of the main sampler's at
*   every corner; the pump's null lies 0.35 to 0.51 ps from that. Against the block's design target
*   (3 to 5 ps a side, the centre within 1.5 ps of the null): met at every corner in both directions
*   (narrowest side 3.11 ps, widest 4.67 ps, centres -0.17 to +0.67 ps), each edge known to +-0.5
*   ps. So 80 consecutive in-window reads (640 ns) certify 10.9 to 14.1 ppm (the width over 640 ns;
*   15.7 / 15.5 / 12.5 ppm at typ / slow / fast on the parameter deck's widths below).
*   The two directions put the null 0.5 to 0.6 ps apart, the lower edges (in dt) 0.3 ps and the
*   upper ones 1.3 ps apart at every corner, the latter more than the two grids' quantisation allows
*   (1 ps): a read near the upper edge depends on the walk's direction. The held slope, and with it
*   the window's width in ps, follows the tank's amplitude: at the loop's own (corner_amp of
*   benches/corners.sh, 1.04 / 1.02 / 1.27 V peak differential) the window should be about 12 %
*   wider at typ and slow and 7 % narrower at fast; the parameter deck there (below: the front
*   end with its first flops beside the drawn sampler's extraction, a 2 ps grid, so not like for
*   like) read it 25 % / 24 % wider and 11 % narrower than these walks walking later. The pump
*   nulls are those of the main sampler with this block on the same clocks and tank: the former
*   replica's switch gates had put them 0.58 / 0.88 / 0.30 ps later (29.68 / 35.23 / 45.12 ps).
*   The former version's figures, and the walks that led here, are in notes/lockdet-sharp-edges.md;
*   the earlier versions' in notes/lockdet-history.md.
*
*   Load and kick-back (benches/lockdet/load.sh CORNER RUNDIR, deck benches/lockdet/load.sp: the
*   real pulser and refdiv4; one copy on ideal 16 GHz sines of 1.2 V peak differential, the
*   fundamental of its pin currents over 4 ns; one on an undriven tank, peak-to-peak of a pin over
*   a reference cycle; one with en = 0; 10.6 ns; this version, schematic, scratch folders
*   f2/load-CORNER, not kept; the former version's figures in brackets, from its runs of
*   2026-12-20, notes/lockdet-sharp-edges.md):
*                                   typ              slow             fast
*   tank load, inp / inn            9.35 / 9.33      9.58 / 9.57      9.10 / 9.07   fF
*                                   (8.87 / 8.87)    (9.09 / 9.10)    (8.72 / 8.75)
*   loss, inp / inn                 110 / 111        117 / 117        93 / 91       uS
*                                   (104 / 103)      (99 / 99)        (99 / 101)
*   kick-back on one pin            2.63 (1.09)      1.46 (0.62)      4.36 (2.22)   mV p-p
*     differential                  below 1e-8 mV p-p at every corner (the nominal block is
*                                   symmetric)
*   supply, en = 1 (ideal drive)    199.6 (176.3)    179.6 (164.2)    265.4 (204.3) uA
*   supply, en = 0                  57.0 (35.5)      46.8 (27.0)      72.9 (49.3)   uA (reference,
*                                   dividers, drivers)
*   ld_hi, ld_lo with en = 0        at vdd (lowest 1.1998 / 1.1398 / 1.2597 V after 2 ns)
*   CPU time of the run             384              348              356           s
*   The drivers now take from this block's supply the charge of the switch gates that the pulser
*   gave before (21.5 / 19.8 / 23.6 uA more with en = 0, mostly theirs); the kick-back on one pin
*   (common mode) doubled, the differential one stays nil (the cause was not isolated: the
*   drivers' sharper edges on the switch gates and vcm are what changed); the tank load rose by
*   0.4 to 0.5 fF a side (vcm 0.99 V: the switches' channels and junctions on sp/sn), which lowers
*   the bands a little (the loop's presets were not made again here).
*   The load over each 62.5 ps carrier period through the reference period (a scratch deck of the
*   block alone on the load deck's ideal sines, the real pulser and refdiv4, 4.5 to 10.5 ns, the
*   periods wholly inside each phase; folders phase/new-CORNER, not kept):
*                                   typ              slow             fast
*   tracking                        9.21 fF, 111.4   9.43 fF, 119.8   8.95 fF, 91.6  uS
*   holding                         9.16 fF, 111.2   9.39 fF, 118.1   8.88 fF, 93.6  uS
*   periods with a trk edge         8.91 fF, 93.1    9.12 fF, 92.5    8.82 fF, 93.0  uS
*   CPU time                        117              110              126            s
*   The former version on the same deck at typ (folder phase/old-typ, 104 s): tracking 8.67 fF,
*   107.3 uS; holding 8.81 fF, 109.7 uS; periods with a trk edge 8.51 fF, 77.8 uS. The two phases
*   now differ by 0.05 fF and 0.2 uS a side (0.14 fF and 2.4 uS before): the dummy's switches share
*   the replica's drivers, so the load hands over at one instant, as the main sampler's does.
*
* Costs: the front-end walk (20 cycles, 50 ns) 117 to 124 s, the load bench 348 to 384 s (both
*   above); the parameter deck (benches/params/lockdet.sh, the whole block) 265 / 243 / 238 s at
*   typ / slow / fast in the clean-clone CI run of commit 72cbd79 (264 s at typ by hand); the costs
*   of the earlier versions' decks are in notes/lockdet-history.md and notes/lockdet-bench-cost.md.
* The parameter deck (benches/params/lockdet.sh with the corner's models, every circuit and the
*   drawn sampler's extraction with the sink mirror 1:1, at the loop's tank amplitude, the
*   sampler characteristic's lead-ins of benches/corners.sh): the bench model's run of it in the
*   clean-clone CI run of commit 72cbd79 (run folders build/signoff/sspll/spec/model/CORNER/
*   model-params/lockdet; model figures, the entries the model uses; scratch runs of 2026-12-22
*   read the same to two decimals), from the pump null (26.798 / 32.147 / 43.361 ps), typ / slow /
*   fast: window -3.445 / +6.573, -4.433 / +5.510, -4.328 / +3.684 ps (10.02 / 9.94 / 8.01 ps
*   wide, centres +1.56 / +0.54 / -0.32 ps), the opposite window +27.842 / +37.810, +28.780 /
*   +36.744, +26.911 / +34.918 ps (21.2 to 23.3 ps between the two), ld_latency 1 at every
*   corner; the replica's held zero crossing +0.84 / +0.39 / -0.00 ps from the null (21.8 / 14.5 /
*   33.2 mV/ps); pins 1.019 / 0.992 / 1.258 V peak differential. Against the design target (3 to
*   5 ps a side, the centre within 1.5 ps of the null) the centre at typ is 0.06 ps over, the
*   upper side 1.57 ps over at typ and 0.51 ps at slow; fast is met (each edge +-1 ps, the deck's
*   2 ps step).
* In the closed loop on transistors (bench loop: this block's front end and first flops on
*   transistors beside the drawn sampler's extraction, the back end by its rule; the same CI run):
*   5 reads over the final 20 reference cycles and none out of the window at every corner, 2 / 2
*   / 1 out over the 24 cycles after the 12 ps reference step; the reference spur -47.266 /
*   -44.182 / -47.586 dBc at typ / slow / fast.
*
* Not run with this version: the whole-block walk bench (LD_DECK=walk: the block's supply with
*   its flops; the parameter deck above covers the latency check and the window at the opposite
*   crossing), the drawn sampler's extraction in the front-end walks above (they include
*   circuits/sspd.spice; the parameter deck and the loop bench take the extraction), the drawn
*   block (no layout), mismatch seeds (3 a corner exist from the version with nand latches;
*   notes/lockdet-history.md), other tank amplitudes, supply and temperature steps.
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
xgdp gtp trk vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xgdn gtp trk vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1
xgep gtn trkb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xgen gtn trkb vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1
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
xt t ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm1 da i1 t vss sg13_lv_nmos w=1.5u l=0.2u ng=1
xm2 da i2 t vss sg13_lv_nmos w=1.5u l=0.2u ng=1
xm3 db i3 t vss sg13_lv_nmos w=1.5u l=0.2u ng=1
xm4 db i4 t vss sg13_lv_nmos w=1.5u l=0.2u ng=1
xn5 a b da vss sg13_lv_nmos w=1u l=0.13u ng=1
xn6 b a db vss sg13_lv_nmos w=1u l=0.13u ng=1
xp7 a b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp8 b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1 a ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr2 b ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr3 da ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr4 db ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends sarm
