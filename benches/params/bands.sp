bands: the loop model's band tables - vco + coil on the loop's own tank loads, 16 band codes, points of one whole reference period
* The model's band-table deck of 3 ns points, read by benches/model-params.sh (its "osc" step,
* restricted to the bands asked for by a sed on the "foreach cd" line below), where the model's
* figures need a slope. With all bands (the bench model) it runs phase 2 of the osc step: for each
* code whose band edges (0.25 and 0.95 V, from the oscillator bench's deck benches/osc.sp, phase 1)
* lie either side of 16 GHz, given = 1 with those edges' frequencies, and this deck runs the points
* after them by its rule (v1, v2, v3, below), so that the segment of the table that holds 16 GHz,
* whose slope is the lock band's Kvco in the model (bw_mhz, pm_deg, jitter_ps), has two 3 ns ends.
* With some bands (the loop bench's side run) it runs its whole rule, edges included; with
* --points (benches/loopgain.sh) the list given, adapt = 0. Why 3 ns there and 0.8 ns elsewhere: the
* 0.8 ns points of benches/osc.sp count the sampler's hold alone and agree with this deck within
* 0.033 % in frequency (the band search reads each band at the hold voltage), but their slope reads
* 2.4 % low at fast band 12 (notes/osc-short-points.md), over the 2 % that the model's Kvco may
* move, and with every table from them the bench `model` at fast read lock_us 4.291 and bw_mhz
* 52.27 (against 3.504 and 40.1 from this deck), both past their limits (notes/model-band-tables.md).
* The loop sees each band's mean frequency over whole reference periods, track and hold, which is
* what this deck's 1-3 ns window counts. Counts and cost, the figures of the tables and the check
* of the two phases against this deck alone: notes/band-tables-points.md.
* The held-off hdiv4 (both instances, en low) stand in as their input followers (below), and the
* deck saves the two tank nodes alone and starts each operating point at gmin stepping (noopiter):
* against the whole blocks of the CI run of commit 7b3088d (tests/cases/model/params-CORNER.txt),
* every point of the deck at slow (36, run build/h-b2/fin-bands-slow) within 0.1 MHz, its print
* step, and codes 6 and 7 at typ and 11 and 12 at fast (build/h-b2/fin-bands-typ, -fast) the same
* to the digit (notes/hdiv4-standin-bands.md). Cost of those runs, on a machine loaded with 11 to
* 15 runs: 2059 s for the 36 points at slow (57 s a point; 1620 s for 35 in the CI run), 438 and
* 488 s for 8 points at typ and fast.
* Its operating point converges by dynamic gmin stepping at every corner, at fast too (unlike
* benches/osc.sp's there: the .ic on the core's base and the stand-in differ): the fast corner's
* .nodeset and direct iteration of benches/osc.sp cut the CI run's three fast phase-2 decks (commit
* e861a4a, codes 10, 11, 12, 2 points each) by 0 to 3 % on this machine (with it 95.7 / 90.6 /
* 103.0 s, without 95.5 / 93.2 / 104.4 s, every point the same; build/h-osc/devb), so this deck
* keeps noopiter alone; its cost is the 3 ns transient (notes/osc-deck-cost.md).
* Everything below is the
* former bench's header, unchanged but for what it says of itself: it is no longer a sign-off bench
* of its own; its coupling capacitor figure (17.9 fF) is that of the sampler's first sizes, the
* drawn sampler's are 4.25 x 4.25 um a side (circuits/sspd.spice).
* Sign-off bench of the oscillator. Cells in it: vco, coil, bias (its ib_vco, ib_ss, ib_div and
* ib_buf feed the blocks below), pulser, sspd, div2, cmlbuf (I and Q), hdiv4 (I and Q), cml2cmos.
* Run by hand:
*   scripts/sim benches/osc.sp typ RUNDIR && build/bin/sspll-measure osc RUNDIR/run.log
* The tank carries what it carries in the closed loop (the macro's connections and wire loads):
*   - div2 on tp/tn; its I pair into the I cmlbuf and the helper's hdiv4 (en = fll_en = 0, off, as
*     in the closed-loop run), its Q pair into the Q cmlbuf and the second hdiv4 (en tied low);
*     each cmlbuf output into 30 fF; the I hdiv4 into the helper's cml2cmos (en = fll_en), whose
*     output carries the clock pin of the helper's tspc4 (5 fF, as in the divider bench), the
*     Q hdiv4's outputs their wire alone (as in the macro);
*   - sspd on tp/tn, clocked by the pulser from a 500 MHz reference through 50 ohm with 50 ps edges.
*     ss_en = 0: the pump's tail is off and vctl is left to the bench, while the pulser's track
*     clock (trk/trkb) keeps running, so the tank sees the T&H and its dummy switching on every
*     reference edge as in the loop. (With ss_en = 1 the pump would move vctl through the
*     bench's impedance, and the point would no longer sit at the vctl it names.) What ss_en = 0
*     leaves out is the pump pair's gate load on the hold nodes, which the tank sees only through
*     the T&H and its 17.9 fF coupling capacitors: with the pump on, the frequency at typ moved by
*     the Kvco times the 11 to 19 mV that the pump pushed vctl, and by under 1 MHz beyond that
*     (benches/vco/osc_settle.sp, its header).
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
* Each point: band code and vctl set with alter; an operating point, then a transient from a kick
* of 0.1 V on one base of the core (.ic; the only inner node the deck names), trap, 1 ps maximum
* step (54.7 steps a cycle at the highest frequency met, 18.28 GHz at fast; 62 at 16 GHz). The
* reference's first rising edge is at 0.5 ns and the sampler switches twice a reference period
* (hold from 0.12 to 0.21 ns after each rising edge over the corners, track from about as long
* after each falling edge). Window: 1.0 to 3.0 ns, one whole
* reference period (32 cycles at 16 GHz), so each point's frequency carries the kick of each
* sampler edge exactly once, as the loop's mean frequency does; both kicks lie inside the window
* (near 1.66 and 2.66 ns), not at its ends. The window was checked against 9 ns runs of the same
* deck (benches/vco/osc_settle.sp, band 8, vctl 0.7167 V, scripts/sim, build/h4-osc/settle-CORNER;
* run before div2 and cmlbuf were split into separate instances, which left their tank load
* within 0.1 fF a side):
* frequency in the windows 1-3 / 3-5 / 5-7 / 7-9 ns, GHz
*   typ   16.0083 / 16.0082 / 16.0077 / 16.0075
*   slow  15.3743 / 15.3771 / 15.3775 / 15.3777
*   fast  16.6733 / 16.6714 / 16.6700 / 16.6698
* so a point reads up to 3.5 MHz from where the oscillator settles (slow low, fast high; the
* mean vctl itself starts 0.5 to 1.7 mV above its set value and falls back); the bias and tail
* filters of the vco settle over several ns, and a longer run per point would not fit the
* bench's cost (notes/osc-sim-cost.md). The error is common to the points of a code, so Kvco and
* the overlap move much less than vctl16. A window of half a reference period (1.5 to 2.5 ns,
* one kick) reads 16.0092 / 15.3765 GHz at typ / slow: the kicks matter by about 1 MHz, hence
* whole periods.
* Step: trap's own phase error lowers the frequency at 1 ps. The settle deck cut to 3 ns at typ
* (band 8, 0.7167 V, window 1-3 ns) read 16.0083 GHz at 1 ps and 16.0188 GHz at 0.3125 ps (the
* loop bench's step; build/h4-osc/settle-1p3n-typ and settle-fine-typ): 650 ppm, so where the
* loop runs at 0.3125 ps a band reaches 16 GHz about 10 MHz / Kvco (16 mV at typ) below the
* vctl16 printed here. Kvco and the overlap are differences and move far less.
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
* kvco16_bNN_mhz_v, vctl16_bNN). 35 to 38 points a corner (32 edges and 1 to 3 a band for the
* two or three bands that reach 16 GHz), 3 ns of transient each: 13 to 16 minutes of CPU a
* corner in the runs below, with the machine's load at 10 to 14 on 8 cores.
* Output: one line a point, "oscpt code=<n> vctl=<V> f=<Hz> amp=<V>"; nothing else in name = value
* form; build/bin/sspll-measure osc reads the lines and prints the figures.
* Figures (schematic, with the macro's estimated wire loads; `signoff sim signoff/sspll.toml osc
* --corner C -j 1`, run folders build/h4-osc/signoff-osc-typ, -slow, -fast)
*                                        typ        slow       fast
*   f_low_ghz (band 15 at 0.25 V)        14.750     14.118     15.461   (specification: 15.6 at most)
*   f_high_ghz (band 0 at 0.95 V)        17.612     16.950     18.278   (specification: 16.4 at least)
*   overlap_mhz (bands 14 and 15)        165.4      114.7      187.5
*   band16 / vctl16 V / kvco_mhz_v       8 / 0.7049 / 655   4 / 0.5894 / 658   12 / 0.5973 / 540
*   each band that reaches 16 GHz, vctl16 V and kvco16 MHz/V:
*     typ   b07 0.4579, 651;  b08 0.7049, 655
*     slow  b03 0.3045, 530;  b04 0.5894, 658
*     fast  b11 0.2718, 334;  b12 0.5973, 540;  b13 0.8466, 528
*   amp_min_v (half the differential peak-to-peak)   1.009      0.890      1.269
*   points / CPU s                       36 / 877   35 / 791   38 / 948   (machine load 10 to 14)
vdd  vdd  0 {vdd}
vddh vddh 0 {vddh}
vss  vss  0 0
* control inputs as in the closed-loop run but ss_en (see above): no pd, helper off
vpd   pd     0 0
vfll  fll_en 0 0
vssen ss_en  0 0
* the reference: 1.2 V square wave, 50 ps edges, through 50 ohm (its source's impedance)
vref refsrc 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
rref refsrc ref 50
* ---- the blocks, connected as in the macro
xb    vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll bias
xpul  vdd vss ref ss_en trk trkb pls plsb refo pulser
xsspd vdd vss tp tn trk trkb pls plsb ss_en ib_ss vctl sspd
* the lock detector on the tank, clocked by the pulser as in the macro, with its clocks' wire
* (sspll.spice, 3.4 fF each): its front end and first flops on transistors, the view lockdet_reads
* of benches/views.spice (benches/model-params.sh includes it); the rest of its back end, digital
* and clocked by clk125 (here tied off), reaches nothing of the tank (notes/loop-views.md: the same
* band points with the whole block)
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
* The two hdiv4 are held off (the I one's en = fll_en = 0, the Q one's en = vss: every tail off,
* nothing behind the inputs moves): each stands in as its input followers and their off sinks
* (hdiv4.spice's xqa1-xqa4, the sinks' emitters at vss), the input pins' 1.7 fF and the follower
* outputs' 2.6 fF of wire (the block's load on ip/in and qp/qn), and its output loads (rppd
* 1 x 2.8 um to vddh, which hold outp/outn at vddh as the block does with no tail current; the I
* one's outputs into the cml2cmos, off), as benches/model.sp stands in the Q one. The points agree
* with the whole blocks' within 0.1 MHz, their print step, at the three corners (the header above;
* notes/hdiv4-standin-bands.md: the oscillator bench's 0.8 ns points read 0.4 to 0.5 MHz low with
* it at slow, so that deck keeps the whole blocks).
xh4ifa vddh ip h4iep vss npn13G2 Nx=1
xh4ifb vddh in h4ien vss npn13G2 Nx=1
xh4isa h4iep vss vss vss npn13G2 Nx=2 m=3
xh4isb h4ien vss vss vss npn13G2 Nx=2 m=3
cw_h4iip ip vss 1.7f
cw_h4iin in vss 1.7f
cw_h4iep h4iep vss 2.6f
cw_h4ien h4ien vss 2.6f
xh4irp vddh h4p vss rppd w=1u l=2.8u b=0
xh4irn vddh h4n vss rppd w=1u l=2.8u b=0
xh4qfa vddh qp h4qep vss npn13G2 Nx=1
xh4qfb vddh qn h4qen vss npn13G2 Nx=1
xh4qsa h4qep vss vss vss npn13G2 Nx=2 m=3
xh4qsb h4qen vss vss vss npn13G2 Nx=2 m=3
cw_h4qip qp vss 1.7f
cw_h4qin qn vss 1.7f
cw_h4qep h4qep vss 2.6f
cw_h4qen h4qen vss 2.6f
xh4qrp vddh h4qp vss rppd w=1u l=2.8u b=0
xh4qrn vddh h4qn vss rppd w=1u l=2.8u b=0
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
* start-up kick: one base of the pair 0.1 V above its bias (0.66 vddh from the vco's divider);
* a kick across the tank would put a DC current through the coil at t = 0
.ic v(xv.bq1)={0.66*vddh+0.1}
* KLU: with the two whole hdiv4 (about 450 nodes of npn13G2 internals, before their stand-in) the
* default solver's matrix factorisation took about 3.4 s of a 1 ns run (of 15.7 s) against 0.9 s
* with KLU (build/h4-osc/cost-h4, cost-h4-klu: the deck with 1 ns of transient, typ); the
* frequencies agree to the six digits printed (benches/vco/osc_settle.sp at slow, with and without
* it); kept with the stand-in, whose points read as the whole blocks' (notes/hdiv4-standin-bands.md)
* noopiter: the operating point starts at gmin stepping (as benches/osc.sp's); .save: only the two
* tank nodes that the control block reads (every node of the deck at every step was kept before):
* neither moves a printed point (notes/hdiv4-standin-bands.md)
.option method=trap noinit klu noopiter
.save v(tp) v(tn)
.control
set noaskquit
let vddv = @vdd[dc]
let ftarget = 16e9
let dvk = 0.1
* the points of one code, in the order run (at most 5): vctl and f
let vpts = vector(5)
let fpts = vector(5)
* adapt = 1: the rule above (the band edges, then up to three points for a code that reaches
* 16 GHz); benches/model-params.sh --points sets it to 0 and replaces the first list below (the
* "set vlist" line), so that each code runs that list alone.
* given = 1 (benches/model-params.sh's osc step, one code a run): the band edges are not run here;
* their frequencies fg0 (0.25 V) and fg1 (0.95 V) are given (from the oscillator bench's deck), and
* the code runs the points after them by the rule above (v1, v2, v3), each printed as an oscpt line
let given = 0
let fg0 = 0
let fg1 = 0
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
    if (given eq 1) and (np eq 0)
      let fpts[0] = fg0
      let fpts[1] = fg1
      let vpts[0] = 0.25
      let vpts[1] = 0.95
      let np = 2
      set vlist = ( )
    end
    foreach vv $vlist
      alter vvc dc = $vv
      tran 1p 3.0n 0 1p
      linearize v(tp) v(tn)
      let vd = v(tp) - v(tn)
      let tt = time
      let n = length(vd)
      let win = (tt ge 1.0n)*(tt le 3.0n)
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
.endc
.end
