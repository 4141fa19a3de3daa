osc: oscillator bench - vco + coil on the loop's own tank loads, 16 band codes, adaptive vctl points
* Sign-off bench of the oscillator. Cells in it: vco, coil, bias (its ib_vco, ib_ss, ib_div and
* ib_buf feed the blocks below), pulser, sspd, div2, cmlbuf (I and Q), hdiv4 (I and Q), cml2cmos,
* lockdet (its front end). The two hdiv4, held off, stay whole blocks here: a stand-in of their
* input followers (as benches/params/bands.sp has) read every point 0.4 to 0.5 MHz low at slow on
* these 0.8 ns points (notes/hdiv4-standin-bands.md).
* The loop model's band tables take their band edges from this deck too (benches/model-params.sh,
* phase 1 of its osc step: adapt = 0, each code at 0.25 and 0.95 V alone; the points that the
* model's Kvco reads come from benches/params/bands.sp, 3 ns; notes/band-tables-points.md).
* The bench osc (benches/osc.sh) runs it in three ngspice runs side by side, the codes dealt round
* robin (benches/lib/oscdecks.sh, mode bench: this deck whole, its relative includes left out, as
* the netlist holds lockdet), and reads the oscpt lines in code order: the same lines as one run of
* the whole deck (benches/osc.sh's header).
* Run by hand (sspd drawn: signoff simulates its extracted netlist, and so does this helper, from
* build/extracted/sspd.spice; scripts/sim would take the schematic):
*   benches/vco/osc_bands.sh benches/osc.sp typ RUNDIR "0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15"
*   build/bin/sspll-measure osc RUNDIR/run.log
* The tank carries what it carries in the closed loop (the macro's connections and wire loads):
*   - div2 on tp/tn; its I pair into the I cmlbuf and the helper's hdiv4 (en = fll_en = 0, off, as
*     in the closed-loop run), its Q pair into the Q cmlbuf and the second hdiv4 (en tied low);
*     each cmlbuf output into 30 fF; the I hdiv4 into the helper's cml2cmos (en = fll_en), whose
*     output carries the clock pin of the helper's tspc4 (5 fF, as in the divider bench), the
*     Q hdiv4's outputs their wire alone (as in the macro);
*   - sspd on tp/tn, clocked by the pulser from a 500 MHz reference through 50 ohm with 50 ps edges.
*     ss_en = 0: the pump's tail is off and vctl is left to the bench. (With ss_en = 1 the pump
*     would move vctl through the bench's impedance, and the point would no longer sit at the
*     vctl it names.) The reference rises at t = 0 (low in the operating point), so the sampler
*     tracks until its own edge (trk falls 0.12 to 0.21 ns after the rising reference edge over
*     the corners, with the edge's charge injection and kick as in the loop) and then holds, its
*     dummy tracking, to the point's end at 0.8 ns, before the falling edge at 1.0 ns; the
*     window counts that hold alone (why: see "Each point"). The tank meets the sampler through
*     its coupling capacitors CCP/CCN: in circuits/sspd.spice and its extracted netlist,
*     cap_cmim 4.25 x 4.25 um a side (27.1 fF of area at typ's 1.5 fF/um2, 27.8 fF with the
*     model's edge term), plus 0.27 fF of extracted wire coupling from inp to sp (inn to sn).
*     What ss_en = 0 leaves out is the pump pair's gate load on the hold nodes, which the tank sees
*     only through the T&H and those capacitors: with the pump on, the frequency at typ moved by
*     the Kvco times the 11 to 19 mV that the pump pushed vctl, and by under 1 MHz beyond that
*     (benches/vco/osc_settle.sp, its header; run with the sampler's first, 17.9 fF capacitors).
*   - the macro's wire estimates (circuits/sspll.spice): tank nets 5.4 fF a side, div2 outputs
*     6.8 fF each, the pulser's four clocks 8.5 fF each, refo 5.1 fF, vctl 26 fF, the helper's
*     clock nets 3.4 fF.
* Not in the deck: refdiv4 and the pfd, which refo drives (refo carries 15 fF for their inputs, as
* in the pulser's bench: it does not reach the tank); fllcp, whose bias output ib_fll is loaded by
* an nmos diode like its own.
* vctl: set by the bench through the filter-like impedance of the pump: 1 kohm rppd from the source
* and 2 pF cap_cmim on vctl (the sspd's vctl pin, off, and the 26 fF of wire sit on it too).
* Band bits: static CMOS levels from {vdd} or 0.
*
* Each point: band code and vctl set with alter; the circuit's own operating point (no .ic), then
* a transient of 0.8 ns, trap, 1 ps maximum step (54.7 steps a cycle at the highest frequency
* met, 18.28 GHz; 62 at 16 GHz), that starts from a current pulse into the tank: 24 mA for 10 ps
* into tp and out of tn (ikick), which leaves the tank near its full swing at once (1.04 V, half
* the differential peak-to-peak, at typ band 8). Window: 0.3 to 0.8 ns, the sampler's hold from
* 0.06 ns (slow) to 0.16 ns (fast) after its edge on: 8.0 cycles counted at 16 GHz (7 at
* 14.1 GHz, the lowest band edge met, 9 at 18.3 GHz). Why so (notes/osc-short-points.md has the runs):
*   - cost: a point of 0.8 ns costs a quarter to a third of one of 3 ns (the former deck: a kick
*     of 0.1 V on one base of the core, whose swing took 0.6 ns to grow, and the window 1-3 ns);
*     the operating point is most of the rest (at fast, before its .nodeset: "Operating point").
*   - no .ic across the tank: 26 mA in each half of the coil, the peak coil current of a full
*     swing, needs 45 mV across each half's 1.75 ohm in the operating point, which charges every
*     capacitor that couples the tank to a node of its own (varactor gates, bases, bank cells,
*     divider and sampler inputs) by as much; the varactor gates then started 65 mV apart, and
*     the local Kvco of band 8 at typ read 2.6 % low against the 3 ns deck. The pulse leaves the
*     operating point as it is, and the gates come within 1 mV of each other in 0.25 ns.
*   - no reference edge beyond the first, by count: about 10 cycles last 0.55 to 0.71 ns, and
*     the sampler's two edges (hold from 0.12 to 0.21 ns after each rising reference edge, track
*     as long after each falling one) lie 1 ns apart, so such a window holds one at most, and
*     weighs it 1.4 to 1.8 times as much as the loop's mean frequency does. In the 3 ns deck at
*     typ band 8 (0.7049 V, build/dev/wave-typ) the cycles of the hold read 15.9488 GHz, those of
*     the track 15.9456 GHz and the whole period 15.9481 GHz (the edges' two kicks add about
*     +1.5 MHz to it): the hold after an edge alone reads within 1 MHz of the period's mean.
*   - the reference low in the operating point: with it high (the sampler holding from the
*     start, no edge at all) the operating point failed at typ code 7, 0.4656 V (NaN in the
*     core's self-heating; build/v2/osc-typ), and with it low the same point converged
*     (build/dev/op7k-typ).
*   - what the short run leaves: the divider's bias and common mode and the heating of the
*     transistors settle for ns after the start (div2's outputs rose 50 mV and its bias node fell
*     22 mV between 0.15 and 0.55 ns, build/dev/allP-typ), so a point reads up to 5.2 MHz
*     (0.033 %) below the 3 ns deck at the same vctl (band 8 typ, band 4 slow, band 12 fast; the
*     band edges of the signoff runs: -4.6 to +3.3 MHz). Kvco over the same 0.1 V agreed within
*     +0.7 % (typ band 8, slow band 4) and -2.4 % (fast band 12, where the hold's own slope is
*     that much below the period's); vctl16 moved by -0.2 to +7.6 mV and kvco16 by -0.8 to
*     -2.4 % (their segments differ a little from the former deck's).
* Step: trap's own phase error lowers the frequency at 1 ps. The former 3 ns deck (band 8,
* 0.7167 V, window 1-3 ns, schematic sampler) read 16.0083 GHz at 1 ps and 16.0188 GHz at
* 0.3125 ps (the loop bench's step; build/h4-osc/settle-1p3n-typ and settle-fine-typ): 650 ppm,
* so where the loop runs at 0.3125 ps a band reaches 16 GHz about 10 MHz / Kvco (16 mV at typ)
* below the vctl16 printed here. Kvco and the overlap are differences and move far less.
* Frequency: from the interpolated rising zero crossings of v(tp)-v(tn) inside the window,
* f = (crossings - 1) / (last - first); amplitude: half the peak-to-peak of v(tp)-v(tn) there.
* ngspice's echo gives six significant digits (0.1 MHz at 16 GHz), so a Kvco over 0.1 V reads
* to about 1 MHz/V and vctl16 to about 0.2 mV.
* Points: every code at the band edges vctl = 0.25 and 0.95 V (the pump's usable range; they give
* f_low, f_high and the overlap). A code whose edges lie either side of 16 GHz (either way round)
* gets up to three more, one at a time: v1 on the straight line between its edges; v2 0.1 V from
* v1 towards the crossing (left out where that reaches an edge: the bracket is then 0.1 V or less
* already); v3, only if v1 and v2 lie on the same side, on the line through them, kept 5 mV
* inside the bracket that v2 and the edge make. The segment that straddles 16 GHz is then about
* 0.1 V wide, and its slope is the band's Kvco at its 16 GHz point (sspll-measure osc:
* kvco16_bNN_mhz_v, vctl16_bNN). 35 to 38 points a corner in the runs below (32 edges and 1 to 3
* a band for the two or three bands that reach 16 GHz), 0.8 ns of transient each.
* Operating point: at typ and slow it starts at gmin stepping (noopiter), which converges at every
* point (dynamic gmin stepping). At fast, before the .nodeset below, every operating point failed
* dynamic and true gmin stepping and converged by source stepping, 8 to 18 s of CPU a point (a
* quarter to two fifths of it). There the deck now gives a first guess of 358 named nodes (.nodeset
* under `.if (vdd > 1.23)`, the fast corner alone; a .option inside .if is not honoured, so the
* control block turns noopiter off there) and runs Newton's direct iteration: it converges at every
* point in about 30 iterations (about a second); any supply above 1.23 V takes this path, and where
* the direct iteration fails ngspice goes on to gmin stepping as before. A .nodeset of the nodes that
* nothing holds at DC alone (the lock detector's front-end latch qh/ql, the sampler's pump nodes
* dp/dn, the held-off hdiv4 internals) did not help: the direct iteration still met a NaN in the
* core's self-heating and the same gmin and source stepping followed. At typ and slow no table tried
* converged directly at every point, or not for less CPU than gmin stepping, so they keep the former
* path and solution (the runs and the subsets of nodes tried: notes/osc-deck-cost.md). The fast
* solution: every node within the solver's tolerance of the source-stepped one (thermal nodes within
* 1 mK, dp/dn within 0.3 mV), the latch at the same balanced point (0.6185 V); the frequencies move
* by 0.01 MHz at most (four points to ten digits, build/h-osc/dev/p45-base-fast, p45-new-fast),
* which flips the sixth digit of a point that lies that near its rounding: see the figures below.
* The table must name the deck's nodes of today: one that lacked a few nodes (the pulser's delay
* chain dl0..dl7 after its redesign) sent every fast point back to gmin and source stepping: the
* bench 2842.5 CPU-s in the CI run of commit 72cbd79, 339.1 s with the table of today and the same
* figures (build/x/he/osc-fast; notes/osc-nodeset-stale.md). Regenerate it (the comment above the
* block) whenever a block of the deck gains, loses or renames nodes.
* Output: one line a point, "oscpt code=<n> vctl=<V> f=<Hz> amp=<V>", and the run's cpu_s; the
* bench osc (benches/osc.sh) puts the oscpt lines of its three runs in code order, build/bin/sspll-measure
* osc reads them and prints the figures, and the bench prints its own cpu_s (the three runs' and the
* measurement's).
* Figures now (schematic blocks, sspd extracted; the clean-clone CI run of commit aafe562, run
* folders build/signoff/sspll/spec/osc/CORNER, command.log; 8 cores busy):
*                                        typ        slow       fast
*   f_low_ghz (band 15 at 0.25 V)        14.5820    13.9670    15.2752  (specification: 15.6 at most)
*   f_high_ghz (band 0 at 0.95 V)        17.3377    16.6899    17.9925  (specification: 16.4 at least)
*   overlap_mhz                          165.1      114.2      190.9
*   bands16 / band16                     2 / 6      2 / 3      2 / 11
*   vctl16 V / kvco_mhz_v                0.5233 / 664   0.6335 / 639   0.6970 / 592
*   each band that reaches 16 GHz, vctl16 V and kvco16 MHz/V:
*     typ   b06 0.5233, 664;  b07 0.7750, 490
*     slow  b02 0.3575, 608;  b03 0.6335, 639
*     fast  b10 0.4389, 477;  b11 0.6970, 592
*   amp_min_v                            0.980319   0.869725   1.22050
*   points                               36         37         36
*   cpu_s                                398.9      432.7      385.3
* At fast the operating points start from the .nodeset block below, generated again for the
* present nodes (the pulser's delay chain and the sampler's own drivers among them): 2842.5 CPU-s
* at fast in the CI run of commit 72cbd79, where the block lacked those nodes and every point fell
* back to gmin and source stepping, against 385.3 s here, every figure the same
* (notes/osc-nodeset-stale.md). Earlier figures and costs of this deck:
* notes/osc-bench-header-history.md.
vdd  vdd  0 {vdd}
vddh vddh 0 {vddh}
vss  vss  0 0
* control inputs as in the closed-loop run but ss_en (see above): no pd, helper off
vpd   pd     0 0
vfll  fll_en 0 0
vssen ss_en  0 0
* the reference: 1.2 V square wave, 50 ps edges, through 50 ohm (its source's impedance)
vref refsrc 0 pulse(0 {vdd} 0 50p 50p 950p 2n)
rref refsrc ref 50
* ---- the blocks, connected as in the macro
xb    vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xpul  vdd vss ref ss_en trk trkb pls plsb refo pulser
xsspd vdd vss tp tn trk trkb pls plsb ss_en ib_ss vctl sspd
* the lock detector on the tank, clocked by the pulser as in the macro, with its clocks' wire
* (sspll.spice, 3.4 fF each): its front end and first flops on transistors, the view lockdet_reads
* of benches/views.spice, whose front end lockdet_fe comes from the block's own file; the rest of
* its back end, digital and clocked by clk125 (here tied off), reaches nothing of the tank
* (notes/loop-views.md: the same band points with the whole block)
.include ../circuits/lockdet.spice
.include ../benches/views.spice
xld   vdd vss tp tn trk trkb pls plsb ss_en vss ld_hi ld_lo lockdet_reads
cw_ldtrk  trk  vss 3.4f
cw_ldtrkb trkb vss 3.4f
cw_ldpls  pls  vss 3.4f
cw_ldplsb plsb vss 3.4f
xv    vddh vss vctl tp tn b3 b2 b1 b0 ib_vco vco
xl    tp tn vddh coil
xdiv  vddh vss tp tn ip in qp qn ib_div div2
* the two buffers share ib_buf (100 uA): each buffer's diode takes half
xbufi vddh vss ip in ck0 ck180 ib_buf cmlbuf
xbufq vddh vss qp qn ck90 ck270 ib_buf cmlbuf
xh4i  vddh vss ip in fll_en h4p h4n hdiv4
xh4q  vddh vss qp qn vss h4qp h4qn hdiv4
xc2c  vdd vss h4p h4n fll_en fbhf cml2cmos
* ---- loads outside the blocks
* each 8 GHz phase drives 30 fF (the lane)
cl0   ck0   vss 30f
cl90  ck90  vss 30f
cl180 ck180 vss 30f
cl270 ck270 vss 30f
* the clock pin of the helper's tspc4 (a level above the leaves, not in the deck) on the
* cml2cmos output, as in the divider bench: about 5 fF of gate
cltspc fbhf vss 5f
* refo: the inputs of the pfd and the divide-by-4 (as in the pulser's bench)
clrefo refo vss 15f
* ib_fll: fllcp is not in the deck; an nmos diode like its own
xlfl  ib_fll ib_fll vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* ---- wire estimates of the macro (circuits/sspll.spice)
* wire: tank nets from the coil to the vco core, the /2 and the sampler: about 60 um of Metal5
* each side at 0.09 fF/um (the kit platform's layer capacitance) = 5.4 fF a side
cw_tp tp vss 5.4f
cw_tn tn vss 5.4f
* wire: vctl, about 150 um of Metal3 at 0.17 fF/um = 26 fF
cw_vctl vctl vss 26f
* wire: the /2 outputs to the buffers and the helper, about 40 um of Metal3 each at 0.17 fF/um
cw_ip ip vss 6.8f
cw_in in vss 6.8f
cw_qp qp vss 6.8f
cw_qn qn vss 6.8f
* wire: the pulser's four clocks to the sampler, about 50 um of Metal3 each at 0.17 fF/um
cw_trk  trk  vss 8.5f
cw_trkb trkb vss 8.5f
cw_pls  pls  vss 8.5f
cw_plsb plsb vss 8.5f
* wire: refo to the pfd and the divide-by-4, about 30 um of Metal2 at 0.17 fF/um
cw_refo refo vss 5.1f
* wire: the hdiv4 outputs (I to the cml2cmos, Q unloaded) and the helper's CMOS clock to its
* TSPC stage, about 20 um of Metal2 each at 0.17 fF/um
cw_h4p  h4p  vss 3.4f
cw_h4n  h4n  vss 3.4f
cw_h4qp h4qp vss 3.4f
cw_h4qn h4qn vss 3.4f
cw_fbhf fbhf vss 3.4f
* ---- vctl: the loop filter's capacitor seen through the pump's resistance: 1 kohm rppd, 2 pF cap_cmim
vvc  vcs 0 0.6
xrvc vcs vctl vss rppd w=1u l=3.6u
xcvc vctl vss cap_cmim w=36u l=36u
* ---- band bits
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
* start: a current pulse into the tank at t = 0, from the circuit's own operating point (no .ic):
* 24 mA for 10 ps (2 ps edges) into tp and out of tn, 0.24 pC, which leaves the tank near its
* full swing (1.04 V, half the differential peak-to-peak, at typ band 8) with its coupling
* capacitors' far nodes where the oscillation keeps them (see the header); 0 A (open) after 12 ps
ikick tn tp pulse(0 24m 0 2p 2p 8p 1)
* operating point: a first guess of the divider's outputs at their symmetric state (the one the
* operating point takes: div2's latches carry no signal at DC); without it Newton's path failed
* at slow, code 2, 0.25 V (NaN in the models; a signoff run of commit c7cc69c, and alone in
* build/dev/op2a-slow; with it, op2b-slow), and with it the
* operating point of every code at seven vctl from 0.25 to 0.95 V converged at typ and slow
* (build/dev/opsweep-typ, -slow: 112 each), as did every point of the signoff runs at the three
* corners; a nodeset only guides the first iterations, the solution is the same
.nodeset v(ip)={vddh-0.2} v(in)={vddh-0.2} v(qp)={vddh-0.2} v(qn)={vddh-0.2}
* the fast corner alone (vdd 1.26 V; typ 1.2, slow 1.14): a first guess of every named node but the
* held-off hdiv4 internals, the transistors' thermal nodes and the internal nodes of the drawn
* sampler's devices (signoff renames those), so that Newton's direct iteration converges there
* (header, "Operating point"): the typ corner's operating point at code 0, 0.25 V, but the lock
* detector's (xld) and the sampler's (xsspd) nodes, which are the fast corner's own (its front-end
* latch rests at its balanced point, 0.6185 V), 6 digits, in the order ngspice prints the nodes.
* Generated lines: scripts/osc-nodeset on two logs of benches/vco/osc_op.ctl through
* benches/vco/osc_dev.sh, at typ and fast, prints them, from .if to .endif, as they stand here.
* Made again on 2026-12-22 for the drawn sampler with its drivers and the pulser's gate-delay chain
* (the former table named three of the former extraction's nets, which ngspice ignored with
* "Nodeset on non-existent node", and lacked 12 nodes of today): logs build/x/he/op-typ/run.log and
* op-fast/run.log, from a copy of this deck without this block and with its two relative includes
* resolved (osc-noblock.sp there; osc_dev.sh already holds circuits/lockdet.spice); the extracted
* sampler build/extracted/sspd.spice, the same lines as the sspd of the CI run's cells.spice.
.if (vdd > 1.23)
.nodeset v(ck0)=2.33197 v(ck90)=2.33197 v(ck180)=2.33197 v(ck270)=2.33197 v(fbhf)=6.30066e-08
.nodeset v(h4n)=2.5 v(h4p)=2.5 v(h4qn)=2.5 v(h4qp)=2.5 v(ib_buf)=0.873487 v(ib_div)=0.864634
.nodeset v(ib_fll)=0.43824 v(ib_ss)=0.430979 v(ib_vco)=0.559536 v(in)=2.2997 v(ip)=2.2997
.nodeset v(ld_hi)=0 v(ld_lo)=0 v(pls)=6.34107e-08 v(plsb)=1.2 v(qn)=2.2997 v(qp)=2.2997
.nodeset v(ref)=1.84227e-09 v(refo)=5.93603e-08 v(tn)=2.49722 v(tp)=2.49722 v(trk)=1.2
.nodeset v(trkb)=9.17039e-08 v(vctl)=0.25 v(xb.dm)=0.416867 v(xb.na)=0.402469 v(xb.ns)=0.0925873
.nodeset v(xb.pdb)=1.2 v(xb.su)=0.00846361 v(xb.vbp)=0.71658 v(xb.vcn)=0.882563 v(xb.xc)=0.446316
.nodeset v(xb.xcf.1)=1.2 v(xb.xrs.dt)=0 v(xbufi.ne)=1.45406 v(xbufi.nr)=0.10631
.nodeset v(xbufi.nt)=0.0684025 v(xbufi.xq1a.s1)=9.23589e-10 v(xbufi.xq1b.s1)=9.23589e-10
.nodeset v(xbufi.xq2a.s1)=9.23589e-10 v(xbufi.xq2b.s1)=9.23589e-10 v(xbufi.xqr.s1)=3.4931e-10
.nodeset v(xbufi.xqta.s1)=1.01866e-09 v(xbufi.xqtb.s1)=1.01866e-09 v(xbufi.xqtc.s1)=1.01866e-09
.nodeset v(xbufi.xrl1.dt)=0 v(xbufi.xrl2.dt)=0 v(xbufi.xrr.dt)=0 v(xbufi.xrt.dt)=0
.nodeset v(xbufq.ne)=1.45406 v(xbufq.nr)=0.10631 v(xbufq.nt)=0.0684025 v(xbufq.xq1a.s1)=9.23589e-10
.nodeset v(xbufq.xq1b.s1)=9.23589e-10 v(xbufq.xq2a.s1)=9.23589e-10 v(xbufq.xq2b.s1)=9.23589e-10
.nodeset v(xbufq.xqr.s1)=3.4931e-10 v(xbufq.xqta.s1)=1.01866e-09 v(xbufq.xqtb.s1)=1.01866e-09
.nodeset v(xbufq.xqtc.s1)=1.01866e-09 v(xbufq.xrl1.dt)=0 v(xbufq.xrl2.dt)=0 v(xbufq.xrr.dt)=0
.nodeset v(xbufq.xrt.dt)=0 v(xc2c.a1)=6.21255e-08 v(xc2c.a2)=8.08297e-08 v(xc2c.a3)=1.2
.nodeset v(xc2c.ar1)=3.22887e-07 v(xc2c.ar2)=3.41591e-07 v(xc2c.b1)=6.21255e-08
.nodeset v(xc2c.b2)=8.08297e-08 v(xc2c.b3)=1.2 v(xc2c.b4)=6.30066e-08 v(xc2c.br1)=3.22887e-07
.nodeset v(xc2c.br2)=3.41591e-07 v(xc2c.ga1)=1.2 v(xc2c.ga2)=1.2 v(xc2c.gb1)=1.2 v(xc2c.gb2)=1.2
.nodeset v(xc2c.xac1.1)=2.5 v(xc2c.xac2.1)=6.21255e-08 v(xc2c.xar1.dt)=0 v(xc2c.xar2.dt)=0
.nodeset v(xc2c.xbc1.1)=2.5 v(xc2c.xbc2.1)=6.21255e-08 v(xc2c.xbr1.dt)=0 v(xc2c.xbr2.dt)=0
.nodeset v(xcvc.1)=0.25 v(xdiv.ckn)=1.40776 v(xdiv.ckp)=1.40776 v(xdiv.me)=0.0657561
.nodeset v(xdiv.mh)=1.45281 v(xdiv.mt)=1.45281 v(xdiv.mx)=0.561039 v(xdiv.nd)=1.70376
.nodeset v(xdiv.nr)=0.0993405 v(xdiv.se)=0.0657561 v(xdiv.sh)=1.45281 v(xdiv.st)=1.45281
.nodeset v(xdiv.sx)=0.561039 v(xdiv.vcm)=1.43783 v(xdiv.xcc1.1)=2.49722 v(xdiv.xcc2.1)=2.49722
.nodeset v(xdiv.xcd.1)=1.43783 v(xdiv.xqd.s1)=9.98374e-10 v(xdiv.xqm1.s1)=9.10388e-10
.nodeset v(xdiv.xqm2.s1)=9.10388e-10 v(xdiv.xqm3.s1)=9.10388e-10 v(xdiv.xqm4.s1)=9.10388e-10
.nodeset v(xdiv.xqm5.s1)=2.86606e-10 v(xdiv.xqm6.s1)=2.86606e-10 v(xdiv.xqm7a.s1)=3.96501e-10
.nodeset v(xdiv.xqm7b.s1)=3.96501e-10 v(xdiv.xqm7c.s1)=3.96501e-10 v(xdiv.xqm7d.s1)=3.96501e-10
.nodeset v(xdiv.xqr.s1)=3.45827e-10 v(xdiv.xqs1.s1)=9.10388e-10 v(xdiv.xqs2.s1)=9.10388e-10
.nodeset v(xdiv.xqs3.s1)=9.10388e-10 v(xdiv.xqs4.s1)=9.10388e-10 v(xdiv.xqs5.s1)=2.86606e-10
.nodeset v(xdiv.xqs6.s1)=2.86606e-10 v(xdiv.xqs7a.s1)=3.96501e-10 v(xdiv.xqs7b.s1)=3.96501e-10
.nodeset v(xdiv.xqs7c.s1)=3.96501e-10 v(xdiv.xqs7d.s1)=3.96501e-10 v(xdiv.xr1.dt)=0
.nodeset v(xdiv.xr2.dt)=0 v(xdiv.xrb1.dt)=0 v(xdiv.xrb2.dt)=0 v(xdiv.xrm1.dt)=0 v(xdiv.xrm2.dt)=0
.nodeset v(xdiv.xrm7.dt)=0 v(xdiv.xrr.dt)=0 v(xdiv.xrs1.dt)=0 v(xdiv.xrs2.dt)=0 v(xdiv.xrs7.dt)=0
.nodeset v(xl.n1)=2.49722 v(xl.n2)=2.49722 v(xl.n3)=2.5 v(xl.n4)=2.5 v(xld.ck)=3.84752e-07
.nodeset v(xld.ckb)=1.26 v(xld.qh)=0.61851 v(xld.qhb)=0.61851 v(xld.ql)=0.61851 v(xld.qlb)=0.61851
.nodeset v(xld.rh)=1.26 v(xld.rl)=1.26 v(xld.xfe.ahi)=1.26 v(xld.xfe.aih)=2.21864e-07
.nodeset v(xld.xfe.ail)=2.21864e-07 v(xld.xfe.alo)=1.26 v(xld.xfe.bhi)=1.26
.nodeset v(xld.xfe.bih)=2.21864e-07 v(xld.xfe.bil)=2.21864e-07 v(xld.xfe.blo)=1.26
.nodeset v(xld.xfe.dn)=0.912527 v(xld.xfe.dp)=0.912528 v(xld.xfe.g)=0.370489 v(xld.xfe.gtn)=1.26
.nodeset v(xld.xfe.gtp)=3.05559e-07 v(xld.xfe.hna)=1.03408 v(xld.xfe.hnb)=1.03408
.nodeset v(xld.xfe.hpa)=1.03408 v(xld.xfe.hpb)=1.03408 v(xld.xfe.nr)=0.370058
.nodeset v(xld.xfe.pd)=0.714113 v(xld.xfe.sn)=1.03408 v(xld.xfe.sp)=1.03408 v(xld.xfe.th)=1.08686
.nodeset v(xld.xfe.tl)=0.971136 v(xld.xfe.vcm)=1.03409 v(xld.xfe.xccn.1)=2.62197
.nodeset v(xld.xfe.xccp.1)=2.62197 v(xld.xfe.xcg.1)=0.370489 v(xld.xfe.xch.da)=1.26
.nodeset v(xld.xfe.xch.db)=1.26 v(xld.xfe.xck.net2)=0.0477922 v(xld.xfe.xck.net4)=1.26
.nodeset v(xld.xfe.xcl.da)=1.26 v(xld.xfe.xcl.db)=1.26 v(xld.xfe.xcth.1)=1.08686
.nodeset v(xld.xfe.xctl.1)=0.971136 v(xld.xfe.xcvc.1)=1.03409 v(xld.xfe.xrbn.dt)=0
.nodeset v(xld.xfe.xrbp.dt)=0 v(xld.xfe.xrg1.dt)=0 v(xld.xfe.xrg2.dt)=0 v(xld.xfe.xrv1.dt)=0
.nodeset v(xld.xfe.xrv2.dt)=0 v(xld.xfe.xrw1.dt)=0 v(xld.xfe.xrw2.dt)=0
.nodeset v(xld.xfe.xsh1.net1)=1.22825 v(xld.xfe.xsh2.net1)=1.22825 v(xld.xfe.xsl1.net1)=1.22825
.nodeset v(xld.xfe.xsl2.net1)=1.22825 v(xld.xh1)=1.74708e-07 v(xld.xh1.clkneg)=2.44328e-07
.nodeset v(xld.xh1.clkpos)=1.26 v(xld.xh1.db)=1.26 v(xld.xh1.net1)=1.26 v(xld.xh1.net2)=1.26
.nodeset v(xld.xh1.net3)=1.21584 v(xld.xh1.net4)=3.99091e-07 v(xld.xh1.net5)=5.77803e-07
.nodeset v(xld.xh1.net6)=1.26 v(xld.xh1.net7)=1.26 v(xld.xh1.net8)=0.0435998
.nodeset v(xld.xh1.net9)=1.12236 v(xld.xh1.net10)=0.550534 v(xld.xh1.net11)=0.0454735
.nodeset v(xld.xh1.net12)=3.07673e-08 v(xld.xl1)=1.74708e-07 v(xld.xl1.clkneg)=2.44328e-07
.nodeset v(xld.xl1.clkpos)=1.26 v(xld.xl1.db)=1.26 v(xld.xl1.net1)=1.26 v(xld.xl1.net2)=1.26
.nodeset v(xld.xl1.net3)=1.21584 v(xld.xl1.net4)=3.99091e-07 v(xld.xl1.net5)=5.77803e-07
.nodeset v(xld.xl1.net6)=1.26 v(xld.xl1.net7)=1.26 v(xld.xl1.net8)=0.0435998
.nodeset v(xld.xl1.net9)=1.12236 v(xld.xl1.net10)=0.550534 v(xld.xl1.net11)=0.0454735
.nodeset v(xld.xl1.net12)=3.07673e-08 v(xpul.a)=9.48664e-08 v(xpul.a1)=1.2 v(xpul.bb)=7.64713e-08
.nodeset v(xpul.dl0)=1.2 v(xpul.dl1)=7.72658e-08 v(xpul.dl2)=1.2 v(xpul.dl3)=7.72658e-08
.nodeset v(xpul.dl4)=1.2 v(xpul.dl5)=7.72658e-08 v(xpul.dl6)=1.2 v(xpul.dl7)=7.72658e-08
.nodeset v(xpul.enb)=1.2 v(xpul.g)=9.3319e-08 v(xpul.m)=1.35508e-07 v(xpul.n1)=1.2
.nodeset v(xpul.n2)=1.33101e-07 v(xpul.nn)=1.2 v(xpul.o1)=1.2 v(xpul.p1)=1.2 v(xpul.p2)=1.79722e-07
.nodeset v(xpul.t1)=1.2 v(xpul.t2)=2.10557e-07 v(xpul.x)=1.2 v(xpul.xb3.net1)=1.2 v(xpul.xcd.1)=1.2
.nodeset v(xpul.xg1.net1)=0.0490594 v(xpul.xrd.dt)=0 v(xpul.y)=1.2 v(xrvc.dt)=0 v(xsspd.cs)=1.03072
.nodeset v(xsspd.csd)=0.823101 v(xsspd.d1)=1.25502 v(xsspd.d2)=1.25302 v(xsspd.d3)=0.0169698
.nodeset v(xsspd.dn)=0.884311 v(xsspd.dp)=0.884422 v(xsspd.enb)=1.26 v(xsspd.gtn)=1.26
.nodeset v(xsspd.gtp)=2.52676e-07 v(xsspd.hn)=1.0409 v(xsspd.hp)=1.0409 v(xsspd.net_55_63_21_38)=0
.nodeset v(xsspd.net_68_69_21_38)=0 v(xsspd.net_n2_8_0_52)=0 v(xsspd.net_n5_n22_48)=0
.nodeset v(xsspd.sn)=1.0409 v(xsspd.sp)=1.0409 v(xsspd.tail)=0.822879 v(xsspd.tg)=8.57302e-08
.nodeset v(xsspd.vcm)=1.0409 v(xv.bq1)=1.63991 v(xv.bq2)=1.63991 v(xv.et)=0.781561
.nodeset v(xv.et0)=6.1565e-08 v(xv.et1)=6.15645e-08 v(xv.et2)=6.15642e-08 v(xv.et3)=6.15641e-08
.nodeset v(xv.g0)=2.8137e-08 v(xv.g1)=2.8137e-08 v(xv.g2)=2.8137e-08 v(xv.g3)=2.8137e-08
.nodeset v(xv.gv1)=1.05248 v(xv.gv2)=1.05248 v(xv.nb)=1.64609 v(xv.nsw)=0.604647 v(xv.ntg)=0.559534
.nodeset v(xv.nvg)=1.05248 v(xv.ra0)=0.604646 v(xv.ra1)=0.604646 v(xv.ra2)=0.604646
.nodeset v(xv.ra3)=0.604646 v(xv.rb0)=0.604646 v(xv.rb1)=0.604646 v(xv.rb2)=0.604646
.nodeset v(xv.rb3)=0.604646 v(xv.x0)=0.604645 v(xv.x1)=0.604645 v(xv.x2)=0.604645 v(xv.x3)=0.604645
.nodeset v(xv.xca0.1)=2.49722 v(xv.xca1.1)=2.49722 v(xv.xca2.1)=2.49722 v(xv.xca3.1)=2.49722
.nodeset v(xv.xcb1.1)=2.49722 v(xv.xcb2.1)=2.49722 v(xv.xcc0.1)=2.49722 v(xv.xcc1.1)=2.49722
.nodeset v(xv.xcc2.1)=2.49722 v(xv.xcc3.1)=2.49722 v(xv.xcf.1)=0.559534 v(xv.xcfx.1)=2.49722
.nodeset v(xv.xcv1.1)=2.49722 v(xv.xcv2.1)=2.49722 v(xv.xd1.dt)=0 v(xv.xd2.dt)=0 v(xv.xd3.dt)=0
.nodeset v(xv.xd4.dt)=0 v(xv.xd5.dt)=0 v(xv.xdc1.1)=1.64609 v(xv.xdc2.1)=1.05248
.nodeset v(xv.xdc3.1)=0.604647 v(xv.xq1.s1)=1.24116e-09 v(xv.xq2.s1)=1.24116e-09 v(xv.xrb1.dt)=0
.nodeset v(xv.xrb2.dt)=0 v(xv.xrf.dt)=0 v(xv.xrg0.dt)=0 v(xv.xrg1.dt)=0 v(xv.xrg2.dt)=0
.nodeset v(xv.xrg3.dt)=0 v(xv.xrsa0.dt)=0 v(xv.xrsa1.dt)=0 v(xv.xrsa2.dt)=0 v(xv.xrsa3.dt)=0
.nodeset v(xv.xrsb0.dt)=0 v(xv.xrsb1.dt)=0 v(xv.xrsb2.dt)=0 v(xv.xrsb3.dt)=0 v(xv.xrv1.dt)=0
.nodeset v(xv.xrv2.dt)=0 v(xv.y0)=0.604645 v(xv.y1)=0.604645 v(xv.y2)=0.604645 v(xv.y3)=0.604645
.endif
* KLU: the two hdiv4 add about 450 nodes of npn13G2 internals, and with the default solver the
* matrix factorisation took about 3.4 s of a 1 ns run (of 15.7 s) against 0.9 s with KLU
* (build/h4-osc/cost-h4, cost-h4-klu: the deck with 1 ns of transient, typ); the frequencies agree
* to the six digits printed (benches/vco/osc_settle.sp at slow, with and without it)
* noopiter (typ and slow; the control block turns it off at fast): gmin stepping at once, as the
* direct Newton iteration never converged at every point there: 10 % less CPU a point at slow, the
* same frequencies to the six digits printed (build/dev/nA-slow, nB-slow: band 4 at 0.25, 0.95 and
* 0.6955 V, 53.6 s and 48.5 s); the fast corner runs the direct iteration from the .nodeset
* No KLU since the lock detector's dummy track-and-hold: under KLU one operating point at fast
* (code 12, vctl 0.8328 V) failed, "timestep too small" with "trouble with xv.xq1", in the CI run
* of commit 7b3088d, and any ngspice error voids the run; the same point with ngspice's default
* solver converged (f 15.9493 GHz; a scratch copy of that run's deck). The default solver costs
* about a sixth more a point (above).
.option method=trap noinit noopiter
* only the two tank nodes that the control block reads (every node of the deck at every step was
* kept before): the solution does not depend on what is saved (benches/params/bands.sp with the
* same line read the CI run's points to the digit at typ and fast, notes/hdiv4-standin-bands.md)
.save v(tp) v(tn)
.control
set noaskquit
let vddv = @vdd[dc]
* the fast corner (vdd above 1.23 V, the .nodeset above): noopiter off, so that the operating point
* runs the direct iteration from the .nodeset first (typ and slow keep noopiter: the header)
if vddv gt 1.23
  option noopiter=0
end
let ftarget = 16e9
let dvk = 0.1
* the points of one code, in the order run (at most 5): vctl and f
let vpts = vector(5)
let fpts = vector(5)
* adapt = 1: the rule above; benches/model-params.sh (the loop model's band tables) sets it to 0,
* so that each code runs the band edges alone
let adapt = 1
foreach cd 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($cd/8)*vddv
  let b2 = (floor($cd/4) - 2*floor($cd/8))*vddv
  let b1 = (floor($cd/2) - 2*floor($cd/4))*vddv
  let b0 = ($cd - 2*floor($cd/2))*vddv
  alter vb3 dc = $&b3
  alter vb2 dc = $&b2
  alter vb1 dc = $&b1
  alter vb0 dc = $&b0
  * pass 1 runs the band edges; passes 2 to 4 run one point each, only for a code that reaches
  * 16 GHz between its edges (see the header); pass 5 ends the code
  set vlist = ( 0.25 0.95 )
  set pass = 1
  let np = 0
  while $pass le 4
    foreach vv $vlist
      alter vvc dc = $vv
      tran 1p 0.8n 0 1p
      linearize v(tp) v(tn)
      let vd = v(tp) - v(tn)
      let tt = time
      let n = length(vd)
      let win = (tt ge 0.3n)*(tt le 0.8n)
      let v1 = vd[1,n-1]
      let v0 = vd[0,n-2]
      let t1 = tt[1,n-1]
      let t0 = tt[0,n-2]
      let r = (v1 gt 0)*(v0 le 0)*win[1,n-1]
      let nr = mean(r)*length(r)
      let tcm = r*(t0 + (0-v0)*(t1-t0)/(v1-v0+1e-30))
      let tlast = vecmax(tcm)
      let tfirst = vecmin(tcm + (1-r))
      let f = (nr-1)/(tlast-tfirst)
      let vw = vd*win
      let amp = (vecmax(vw) - vecmin(vw))/2
      echo "oscpt code=$cd vctl=$vv f=$&f amp=$&amp"
      set fval = "$&f"
      destroy all
      * keep the point (vpts and fpts live in the const plot, which destroy leaves alone)
      let fpts[np] = $fval
      let vpts[np] = $vv
      let np = np + 1
    end
    * the next point, if any: the crossing's side and estimate from the points so far
    let ea = fpts[0] - ftarget
    let eb = fpts[1] - ftarget
    set pass = 5
    if adapt eq 0
      let np = 9
    end
    if (np eq 2) and (ea*eb le 0) and (ea ne eb)
      * v1: on the straight line between the edges
      let vn = 0.25 + (0 - ea)*0.7/(eb - ea)
      let vn = floor(vn*10000 + 0.5)/10000
      let vn = (vn lt 0.26)*0.26 + (vn gt 0.94)*0.94 + (vn ge 0.26)*(vn le 0.94)*vn
      set vlist = ( "$&vn" )
      set pass = 2
    end
    if np eq 3
      * v2: dvk from v1 towards the crossing; if that reaches an edge, the bracket from v1 to
      * that edge is dvk wide or less and the code is done
      let e1 = fpts[2] - ftarget
      let up = (ea*e1 gt 0)
      let vn = vpts[2] + (2*up - 1)*dvk
      let vn = floor(vn*10000 + 0.5)/10000
      if (vn gt 0.25) and (vn lt 0.95) and (e1 ne 0)
        set vlist = ( "$&vn" )
        set pass = 3
      end
    end
    if np eq 4
      * v3: only if v1 and v2 lie on the same side of 16 GHz: on the line through them,
      * kept 5 mV inside the bracket that v2 and the edge beyond it make
      let e1 = fpts[2] - ftarget
      let e2 = fpts[3] - ftarget
      if (e1*e2 gt 0) and (e1 ne e2)
        let vn = vpts[3] + (0 - e2)*(vpts[3] - vpts[2])/(e2 - e1)
        let vedge = (vpts[3] gt vpts[2])*0.95 + (vpts[3] lt vpts[2])*0.25
        let vmin = (vpts[3] lt vedge)*(vpts[3] + 0.005) + (vpts[3] gt vedge)*(vedge + 0.005)
        let vmax = (vpts[3] lt vedge)*(vedge - 0.005) + (vpts[3] gt vedge)*(vpts[3] - 0.005)
        let vn = (vn lt vmin)*vmin + (vn gt vmax)*vmax + (vn ge vmin)*(vn le vmax)*vn
        let vn = floor(vn*10000 + 0.5)/10000
        set vlist = ( "$&vn" )
        set pass = 4
      end
    end
  end
  let vddv = @vdd[dc]
end
* the run's own CPU time (user + system of this ngspice): cpu_s (scripts/ngspice-cpu.awk; the
* copies of benches/lib/oscdecks.sh, which the bench osc and benches/model-params.sh run, have the
* project's root for $ROOT; the bench osc prints a cpu_s of its own, not these)
shell awk -f $ROOT/scripts/ngspice-cpu.awk
.endc
.end
