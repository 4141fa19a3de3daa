osc: oscillator bench - vco + coil on the loop's own tank loads, 16 band codes, adaptive vctl points
* Sign-off bench of the oscillator. Cells in it: vco, coil, bias (its ib_vco, ib_ss, ib_div and
* ib_buf feed the blocks below), pulser, sspd, div2, cmlbuf (I and Q), hdiv4 (I and Q), cml2cmos,
* lockdet (its front end). The two hdiv4, held off, stay whole blocks here: a stand-in of their
* input followers (as benches/params/bands.sp has) read every point 0.4 to 0.5 MHz low at slow on
* these 0.8 ns points (notes/hdiv4-standin-bands.md).
* The loop model's band tables take their band edges from this deck too (benches/model-params.sh,
* phase 1 of its osc step: adapt = 0, each code at 0.25 and 0.95 V alone; the points that the
* model's Kvco reads come from benches/params/bands.sp, 3 ns; notes/band-tables-points.md).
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
*     the operating point, which needs gmin stepping at every point, is most of the rest.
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
* Output: one line a point, "oscpt code=<n> vctl=<V> f=<Hz> amp=<V>"; nothing else in name = value
* form; build/bin/sspll-measure osc reads the lines and prints the figures.
* Figures of this deck with ngspice's default solver (whole hdiv4; `signoff sim signoff/sspll.toml
* osc --corner C` after the solver change, the README's table): f_low 14.597 / 13.981 / 15.284 GHz,
* f_high 17.361 / 16.710 / 18.011 GHz, overlap 164.6 / 113.4 / 191.4 MHz at typ / slow / fast;
* band 6 at 0.496 V, 3 at 0.611 V and 11 at 0.677 V hold 16 GHz nearest mid-rail. Since then it
* saves only v(tp) and v(tn) (its .save line, below), which moves no solution, and its rule can
* be cut to the band edges (adapt = 0) for the model's tables. Cost by hand on a machine loaded
* with 10 to 15 runs on 8 cores (build/h-b2/osc-before-slow, -fast, -typ-sub): about 27 s a point
* at typ, 29 s at slow (995 s for 35 points) and 42 s at fast; at fast every operating point fails
* dynamic and true gmin stepping before source stepping converges. A stand-in of the two held-off
* hdiv4 by their input followers, as benches/params/bands.sp has, cost about a fifth less a point
* but read every point 0.4 to 0.5 MHz low at slow (within about 0.1 MHz at typ and fast;
* notes/hdiv4-standin-bands.md), so this deck keeps the whole blocks.
* Earlier figures (before the lock detector's dummy track-and-hold; schematic
* blocks, sspd extracted, with the macro's estimated wire loads; `signoff sim
* signoff/sspll.toml osc --corner C -j 1 --out build/osc-C`, commit a500608)
*                                        typ        slow       fast
*   f_low_ghz (band 15 at 0.25 V)        14.704     14.078     15.405   (specification: 15.6 at most)
*   f_high_ghz (band 0 at 0.95 V)        17.536     16.876     18.195   (specification: 16.4 at least)
*   overlap_mhz (bands 14 and 15)        163.9      113.0      188.4
*   band16 / vctl16 V / kvco_mhz_v       7 / 0.5410 / 646   4 / 0.6829 / 580   12 / 0.6995 / 575
*   each band that reaches 16 GHz, vctl16 V and kvco16 MHz/V:
*     typ   b07 0.5410, 646;  b08 0.8046, 449
*     slow  b03 0.3987, 620;  b04 0.6829, 580
*     fast  b11 0.4306, 449;  b12 0.6995, 575
*   amp_min_v (half the differential peak-to-peak)   1.010      0.894      1.259
*   points / CPU s                       36 / 548   37 / 643   36 / 808
*   (a machine shared with other runs, load 8 to 19 on 8 cores: the same deck without noopiter
*   took 496 / 585 / 705 s at commit 60792b5, and the former 3 ns deck 46 to 51 s a point, about
*   1700 to 1850 s a corner, in the same session; notes/osc-short-points.md)
*   Against the former 3 ns deck on the same circuits (the baseline's runs/osc-C, stopped by the
*   bench's time-out after 17 to 19 points): the band edges of codes 0 to 8 agree within -2.2 to
*   +3.3 MHz (typ), -4.6 to +0.7 (slow), -4.5 to +1.9 (fast); codes 14 and 15 at typ (the former
*   deck restricted to them, build/dev/full-b1415-CORNER) within -5.1 to -0.8 MHz: there the
*   former deck read f_low 14.7059 / 14.0791 / 15.4085 GHz and overlap 165.4 / 114.6 / 189.4 MHz
*   (notes/osc-short-points.md).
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
* KLU: the two hdiv4 add about 450 nodes of npn13G2 internals, and with the default solver the
* matrix factorisation took about 3.4 s of a 1 ns run (of 15.7 s) against 0.9 s with KLU
* (build/h4-osc/cost-h4, cost-h4-klu: the deck with 1 ns of transient, typ); the frequencies agree
* to the six digits printed (benches/vco/osc_settle.sp at slow, with and without it)
* noopiter: every operating point of the deck needs gmin stepping (the direct Newton iteration
* never converged in the runs), so it starts there: 10 % less CPU a point at slow, the same
* frequencies to the six digits printed (build/dev/nA-slow, nB-slow: band 4 at 0.25, 0.95 and
* 0.6955 V, 53.6 s and 48.5 s)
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
* the run's own CPU time (user + system of this ngspice), a figure: cpu_s (scripts/ngspice-cpu.awk;
* signoff writes the project's root for $ROOT, and so does benches/model-params.sh in its copies)
shell awk -f $ROOT/scripts/ngspice-cpu.awk
.endc
.end
