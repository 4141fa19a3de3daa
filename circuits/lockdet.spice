* lockdet: lock detector: a replica track-and-hold of the tank, two clocked comparators on its held
* difference against +Vw and -Vw, each reference edge's read latched, captured and retimed into clk125
*
* Topology (sg13_lv_nmos/pmos, rhigh, rppd, cap_cmim; kit standard cells sg13g2_*; vdd = 1.2 V)
*   Coupling: inp/inn (tank, DC 2.5 V) -> cap_cmim CCP/CCN -> sp/sn, biased at vcm through rhigh
*   RBP/RBN; vcm = rhigh divider RV1/RV2 from vdd (0.85 V at typ, as the main sampler's, so that the
*   switches open at the same point of trk/trkb's edges), decoupled by CVC.
*   Replica track-and-hold, two channels from sp/sn: a (hpa, hna) for the hi comparator, b (hpb,
*   hnb) for the lo comparator, each a transmission gate a side (nmos gate trk, pmos gate trkb:
*   tracking while trk = 1, holding from trk's fall after each rising reference edge, the instant
*   the main sampler sspd holds). No hold capacitor: the comparator's input gate and the
*   junctions hold. Each hold node also has a copy of its switch, always off, from the opposite
*   side of the tank, so the differential feed-through of the off switches cancels
*   (notes/lockdet-hold-feedthrough.md); one comparator a channel, so that neither kicks the
*   other's input (notes/lockdet-cross-kick.md).
*   Dummy track-and-hold, one node a side (dp, dn): the switches of the side's two channels (one
*   transmission gate of twice their width) with the clocks swapped, so that it tracks while the
*   hold nodes hold, and on it what those two hold nodes carry: the off copies from the opposite
*   side and two comparator input gates (an nmos of their size whose source and drain sit at vdd,
*   as the comparator's input devices' do while it resets). So sp and sn, and through CCP/CCN the
*   tank, see the same load in both phases: without it the tank's load a side switched at the
*   reference rate between 7.2 fF with 161 uS (tracking) and 5.4 fF with 7 uS (holding), and the
*   closed loop's reference spur read -29.5 / -30.5 dBc at typ / slow (notes/lockdet-spur.md).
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
*   MOS count: 58 sg13_lv (8 switches, 8 cancellation devices, 10 in the dummy, 2 x 13 in the
*   comparators, 6 in the reference) plus kit cells: and2_1, 5 inv_1, 4 nor2_1 latches, 10 dfrbp_1 (8 history, 2
*   retiming), 2 or4_1, 2 nand2_1 outputs.
*
* Ports
*   vdd   supply in, 1.2 V +-5 %; current: see the figures below.
*   vss   ground.
*   inp, inn  in, analog: the vco tank nodes, DC 2.5 V (vddh), about 1.0-1.3 V peak differential at
*         16 GHz; AC-coupled inside (no DC current). Load and kick-back: figures below.
*   trk   in, 1.2 V CMOS from the pulser (1 = track): 4 nmos gates of 0.6 um (2.4 um in all).
*   trkb  in, its complement: 4 pmos gates of 1.5 um (6 um). Both also carry the switches' overlap.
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
*         both: 0 such reads in every walk below).
*   Latency: ld_hi / ld_lo after the rising clk125 edge that follows reference edge n are the OR
*         of the reads of edges n - 4 .. n - 1 (the samples at trk's fall after each of them), a
*         side: ld_latency = 1 in the rule "the OR of edges n - ld_latency - 3 .. n - ld_latency";
*         in-window only when all four reads were in-window. clk125 rises once every four
*         reference edges, so each read is in exactly one clk125 read and a timing that walks half
*         a period in a clk125 cycle cannot be read as static. The count is set by the timing
*         (the first history flops change 0.87 to 1.49 ns after edge n, clk125 rises 0.41 to
*         0.76 ns after its edge) and the rule checked against every clk125 read of the runs
*         below (parameter deck at each corner, walk bench at typ).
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
*   RV1/RV2 rhigh 0.5 x 22 / 0.5 x 58 um: vcm = 0.845 V at typ with the reference's mirrors
*     loading it (operating point), the main sampler's 0.85 V: a vcm 26 mV higher (RV1 19 um)
*     moved the window 1.6 ps later at typ and 4.5 ps at slow (front-end walks, LD_DECK=walkfe,
*     20 cycles of 1 ps, about 152 s of CPU each), as the pmos then opens later on trkb's rise.
*     CVC cap_cmim 12 x 12 um.
*   Switches TNPA ... TPNB: nmos 0.6 / 0.13 um, pmos 1.5 / 0.13 um (0.3 of the main sampler's 2 and
*     5 um each): each hold node carries one comparator input gate (1.5 x 0.2 um) and the
*     junctions, about 0.3 of the main hold node's capacitance, so each channel's R-C, and with it
*     the lag of the held sample, is near the main sampler's: the replica's held difference crosses
*     zero 0.02 / 0.56 / 0.56 ps before the main sampler's at slow / typ / fast (front-end walks
*     c3 below), and the window's centre sits on the pump's null (figures below).
*   Cancellation devices FNPA ... FPNB: the switches' sizes, gates at vss (nmos) and vdd (pmos).
*   RG1/RG2 rhigh 0.5 x 41 / 0.5 x 17 um: MPR's gate at 0.29 vdd (source-gate 0.85 V at typ),
*     CG cap_cmim 5 x 5 um. MPR pmos 0.5 / 1 um: about 5 uA at typ; L = 1 um for a square-law current
*     that follows the pmos's mobility and threshold (DC sweep: current ratio 0.646 / 1 / 1.481 at
*     slow / typ / fast at this source-gate voltage, notes/lockdet-corner-window.md).
*     Mirrors MND, MNS, MNS2 nmos 2 / 1 um, MPD, MPS pmos 4 / 1 um (long, for matching).
*   RW1/RW2 rppd 0.5 x 9.7 um: Vw = th - tl, about 67 / 48 / 91 mV at typ / slow / fast (scaled
*     from the reference's operating point at 17 um, 117.1 / 83.5 / 158.4 mV), set so that the
*     window is about 10 ps wide at typ with the dummy track-and-hold: the dummy's off devices on
*     sp/sn lower the replica's held amplitude, and at 13.5 um (the size before the dummy) the
*     window at typ widened from 10.0 to 13.9 ps (-5.55 / +8.38 ps), over the 12.8 ps that the
*     logic's 80 in-window reads certify as 20 ppm, and at slow it ran past the parameter deck's
*     walk; 9.7 um is 13.5 um x 10.0 / 13.9 (the parameter deck's runs below). The ratio over the
*     corners, 0.713 / 1 / 1.35, against the replica's held amplitude's 0.63 / 1 / 1.30.
*   Comparator (sarm): input devices nmos 1.5 / 0.2 um (sigma of the threshold voltage
*     3.9 mV um / sqrt(W L) = 7.1 mV each, kit mismatch parameters; four of them set the
*     comparator's offset, about 14 mV, against a held slope of 13 to 36 mV/ps, so about 0.4 to
*     1.1 ps a sigma), a gate small enough to keep the hold node, and with it the tank load, small;
*     tail nmos 2 / 0.13 um; latch nmos and pmos 1 / 0.13 um; reset pmos 0.5 / 0.13 um (minimum
*     length for speed: the read settles within about 100 ps of ck's rise at typ).
*   Logic: kit cells of the smallest drive (and2_1, inv_1, nor2_1, dfrbp_1, or4_1, nand2_1): every
*     node is internal or drives one to three gates (ckb: eight flop clocks); the outputs drive
*     the logic's input register.
*
* Timing convention (that of the sampler table, benches/sspd-char.sh): dt = the ref pin's rising
*   mid-level crossing (after its 50 ohm) to the next rising zero crossing of v(inp) - v(inn) at the
*   pins; the pump null is the dt where the main sampler's mean current into vctl crosses zero
*   rising; every window edge below is dt - null in ps. An edge is the midpoint between the last
*   reference cycle read out of the window and the first read in it: the parameter deck steps
*   2 ps a reference edge, so each edge is known to +-1 ps.
*
* Measured figures of this version (the dummy track-and-hold, RW1/RW2 9.7 um): the parameter deck
*   (benches/params/lockdet.sh) inside the bench model of the clean-clone CI run of commit 7b3088d
*   (the corner's header, every leaf block, the drawn sampler's extraction), the whole block beside
*   sspd on the tank at the loop's amplitude, 2 ps a reference edge, 58 ns:
*                                   typ              slow             fast
*   pump null (dt)                  53.89            44.88            21.02     ps
*   window at the lock crossing     -4.25 / +5.77    -2.36 / +5.65    -3.12 / +2.88  ps
*     width / centre                10.01 / +0.76    8.01 / +1.64     6.00 / -0.12   ps
*   window at the opposite          29.01 / 37.01    28.87 / 36.88    28.17 / 34.16  ps
*   ld_latency                      1                1                1
*   CPU time                        958              965              980       s (CI's 8 cores, loaded)
*   The same deck by hand with the loop bench's netlists a little earlier read -3.61 / +6.40,
*   -2.71 / +5.30 and -3.43 / +4.57 ps: the walk's 2 ps grid lies differently against each run's
*   null, so an edge moves by up to 2 ps between runs.
*   Each edge is known to +-1 ps (the walk's step). So 80 consecutive in-window reads (640 ns)
*   certify 15.6 / 12.5 / 9.4 ppm. Against the block's design target (3 to 5 ps a side, the
*   centre within 1.5 ps of the null): the centres are met at typ and fast and missed at slow
*   (+1.64 ps), the sides missed at typ (upper 5.77 ps), slow (2.36 / 5.65 ps) and fast (upper
*   2.88 ps), each by less than the walk's step. The figures of the earlier versions
*   (before the dummy, with RW1/RW2 13.5 um; the walk bench, front-end walks both ways, mismatch
*   seeds) are in notes/lockdet-history.md.
*
*   Load and kick-back (benches/lockdet/load.sh CORNER RUNDIR, deck benches/lockdet/load.sp: the
*   real pulser and refdiv4; one copy on ideal 16 GHz sines of 1.2 V peak differential, the
*   fundamental of its pin currents over 4 ns; one on an undriven tank, peak-to-peak of a pin over
*   a reference cycle; one with en = 0; 10.6 ns; this version with the dummy track-and-hold,
*   2026-12-20, scratch folders; the version without it read 6.24 to 6.36 fF and 77 to 82 uS, as
*   the mean of a load that switched each reference period: notes/lockdet-spur.md):
*                                   typ              slow             fast
*   tank load, inp / inn            8.87 / 8.87      9.09 / 9.10      8.72 / 8.75   fF
*   loss, inp / inn                 104 / 103        99 / 99          99 / 101      uS
*   kick-back on one pin            1.09             0.62             2.22          mV p-p
*     differential                  below 1e-6 mV p-p at every corner (the nominal block is symmetric)
*   supply, en = 1 (ideal drive)    176.3            164.2            204.3         uA
*   supply, en = 0                  35.5             27.0             49.3          uA (reference, dividers)
*   ld_hi, ld_lo with en = 0        at vdd (lowest 1.1998 / 1.1398 / 1.2597 V after 2 ns)
*   CPU time of the run             457              481              469           s (a machine loaded 10 to 13 on 8 cores)
*   The load over each 62.5 ps carrier period through the reference period (a deck of the block on
*   ideal sines, typ; notes/lockdet-spur.md): 8.86 fF, 107 uS while the hold nodes track, 8.97 fF,
*   110 uS while they hold (without the dummy 7.21 fF, 161 uS and 5.37 fF, 7 uS).
*
* Costs: the parameter deck (58 ns, the whole block, in the runs above) 886 / 845 / 862 s at typ /
*   slow / fast (its walk now cut after each window's edge, 40.7 to 44.7 ns, the same edges at
*   every corner: 1031 / 1023 / 939 s in the clean-clone CI run of commit e861a4a, with 30
*   ngspice runs on 8 cores; notes/lockdet-deck-segments.md), the
*   load bench 457 / 481 / 469 s (both above); the costs of the earlier versions' decks are in
*   notes/lockdet-history.md and notes/lockdet-bench-cost.md.
*
* Not run with this version: the drawn block (no layout); the walk bench (benches/lockdet/run.sh)
*   and the front-end walks at any corner (the whole-block figures are the parameter deck's, at the
*   loop's amplitude); mismatch seeds (3 a corner exist from the version with nand latches, 4-20
*   not run; notes/lockdet-history.md); the tank at other amplitudes than the loop's; supply and
*   temperature steps.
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
xrv1 vdd vcm vss rhigh w=0.5u l=22u b=0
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
xrw1 th vcm vss rppd w=0.5u l=9.7u b=0
xrw2 vcm tl vss rppd w=0.5u l=9.7u b=0
xcth th vss cap_cmim w=8u l=8u
xctl tl vss cap_cmim w=8u l=8u
* replica track-and-hold, two channels from sp/sn (a: comparator hi, b: comparator lo), so that
* neither comparator kicks the other's hold nodes; each tracks while trk = 1
xtnpa sp trk hpa vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xtppa sp trkb hpa vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xtnna sn trk hna vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xtpna sn trkb hna vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xtnpb sp trk hpb vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xtppb sp trkb hpb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xtnnb sn trk hnb vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xtpnb sn trkb hnb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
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
xdnp sp trkb dp vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xdpp sp trk dp vdd sg13_lv_pmos w=3u l=0.13u ng=1
xdnn sn trkb dn vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xdpn sn trk dn vdd sg13_lv_pmos w=3u l=0.13u ng=1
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
