# sspd: the header of circuits/sspd.spice before the sharp sampling edges

The block's header as it stood at commit 55933ff (the drawn sampler of the recorded CI run of commit de78cad), kept here
because the block's own header now describes the version with local sampling-edge drivers. Its figures are of that
version and are not rerun.

```
* sspd: sub-sampling phase detector: AC-coupled track-and-hold with a dummy sampler, and a pulsed
* transconductance pump with a dummy pair, current into vctl.
*
* Topology (sg13_lv_nmos/pmos, rhigh, cap_cmim; vdd = 1.2 V)
*   Coupling: inp/inn (tank, DC 2.5 V) -> cap_cmim CCP/CCN (27.1 fF) -> sp/sn, biased at vcm through
*   rhigh RBP/RBN; vcm = rhigh divider RD1/RD2 from vdd, decoupled by CDC (about 490 fF).
*   Main T&H: transmission gates TNP/TPP (sp -> hp) and TNN/TPN (sn -> hn), conducting while trk = 1
*   (trkb = 0); hold caps CHP/CHN on hp/hn. Holds from each falling trk edge (after each rising ref
*   edge) for the reference's high time.
*   Dummy T&H: the same gates DNP/DPP, DNN/DPN from sp/sn to dp/dn with the clocks swapped (conducting
*   while trk = 0), loaded by CDP/CDN in place of the pair gates, so the tank sees one conducting
*   sampler at all times (a constant load; notes/sspd-dummy-pair-load.md).
*   Pump: NMOS pair M1/M2 (gates hp/hn) on node cs; dummy pair MD1/MD2 (gates also hp/hn, drains to
*   vdd) on csd. The tail NT (4 x the ib diode NB) is steered by SM (pls) to the main pair or by SD
*   (plsb) to the dummy pair, so the tail current never stops and the gate load on hp/hn stays one
*   conducting pair. Loads: pmos diodes P1/P2; P3 mirrors M1's current out into vctl (source), P4 ->
*   nmos mirror N1/N2 mirrors M2's current out of vctl (sink). Net current into vctl during pls:
*   I(M1) - I(M2), i.e. gm x (v(hp) - v(hn)) near balance.
*   Enable: NE passes the diode's gate to the tail gate tg when en = 1; when en = 0 NOFF (driven by the
*   inverter IE1/IE2) pulls tg to vss, so the tail is off and vctl sees only the off mirror outputs.
*   CTG (about 96 fF) filters tg against the steering switches' kicks.
*   MOS count 26 (4 + 4 T&H, 5 bias/enable, 1 tail, 2 steering, 4 pair, 6 loads). Instance names
*   below are the upper-case forms of the netlist's x-names (CCP = xccp).
*
* Ports (blocks-page order: vdd vss inp inn trk trkb pls plsb en ib vctl)
*   vdd   supply in, 1.2 V +-5 %; current: see the figures below.
*   vss   ground.
*   inp, inn  in, analog: the vco tank nodes, DC 2.5 V (vddh), 0.9-1.6 V peak differential at 16 GHz.
*         AC-coupled inside (no DC current). Load: about 11.5 fF per side, CCP in series with the
*         sampled node's capacitance (computed for the drawn block; 9.9 fF per side was measured
*         while tracking at the first sizes, benches/sspd/sspd_cin.sp typ, before any wire; not
*         rerun since), plus 0.24 mS of loss per side (same run).
*   trk, trkb in, 1.2 V CMOS from the pulser: 1 / 0 = track. Load about 14 um of sg13_lv gate each
*         (the main and the dummy gates: 2 x 2 um nmos + 2 x 5 um pmos) plus junctions.
*   pls, plsb in, 1.2 V CMOS from the pulser: pls = 1 steers the tail into the main pair (pump on);
*         pls rises a settling delay after trk falls and falls inside the hold. Load: 6 um gate each.
*   en    in, 1.2 V CMOS (ss_en): 1 = pump enabled; 0 = tail off, vctl untouched (leakage below).
*         Load: about 2 um of gate.
*   ib    in: 50 uA from the bias block flows INTO this pin, into the diode-connected nmos NB to vss;
*         the pin sits at about 0.43 V (typ).
*   vctl  out, analog: pulsed current into the loop filter (positive = into vctl, vctl rises).
*         Works over 0.25-0.95 V (the vco's control range); figures at the ends below.
*
* Sizes and the reason for each (device figures from doc/tables gmid_nmos / gmid_pmos, typ; own runs
* name their bench)
*   CCP/CCN cap_cmim 4.25 x 4.25 um (27.1 fF): the coupling divider against the capacitance of
*     sp/sn (both samplers' junctions and channels, and 9.2 fF of drawn wire) sets the share of the
*     pin voltage at the sampling instant. First sized 3.45 um (17.9 fF, as large as a tank-load
*     budget of about 10 fF per side allowed), which passed 0.574 with 2.6 fF of estimated wire
*     (gain bench, typ, run build/h5-repair/sspd-gain-typ); the drawn wire is 3.5 times that
*     estimate, so the capacitor was raised to win back the divider, at about 11.5 fF of tank load
*     per side (notes/sspd-detector-gain-slow.md, attempt 2).
*   RD1/RD2 rhigh 0.5 x 12 um / 0.5 x 29 um: vcm = 0.85 V at typ (operating point), high
*     enough for the pair's tail to stay out of triode (notes/sspd-tail-headroom.md), low enough for
*     the pmos of each gate to conduct with a source-gate voltage of about 0.85 V.
*     CDC cap_cmim 18 x 18 um.
*   RBP/RBN rhigh 0.5 x 14 um: DC path from sp/sn to vcm, a high-pass corner far below 16 GHz with
*     the coupling cap, small current in the divider.
*   TNP/TNN nmos 2 / 0.13 um, TPP/TPN pmos 5 / 0.13 um (minimum length for on-resistance): at
*     vcm = 0.85 V the nmos has little overdrive (VGS about 0.35 V, gmid_nmos L 0.13: weak inversion)
*     and the pmos does most of the conduction; the pmos was widened from 3 to 5 um
*     (notes/sspd-th-attenuation.md). The dummy gates are the same sizes, so both samplers load sp/sn
*     alike.
*   CHP/CHN cap_cmim 1.15 x 1.15 um (2.0 fF, the kit's smallest MIM: 1.30 um2, rule MIM.f):
*     small, since the pair's gate already dominates the hold node (notes/sspd-th-attenuation.md)
*     and the drawn wire adds 5.7 to 6.2 fF to it; first sized 1.7 um (4.3 fF) against 1.0 fF of
*     estimated wire (notes/sspd-detector-gain-slow.md, attempt 2). CDP/CDN 3 x 3 um (13.5 fF) stand in for the gate load the
*     main hold node carries.
*   NB nmos 6 / 0.5 um (ng 2) at 50 uA (8.3 uA/um): gm/ID about 10 at L 0.5 um (gmid_nmos typ;
*     10.6 at the operating point), pin at 0.43 V; l = 0.5 um for the mirror's output resistance
*     and matching.
*   NT 4 x 6 / 0.5 um (m 4): tail of 4 x ib; 174 uA at typ with pls = 1 (benches/sspd/sspd_op.sp, run
*     folder op-typ): tail node 0.20 V against a saturation voltage of 0.18 V
*     (notes/sspd-tail-headroom.md).
*   SM/SD nmos 6 / 0.13 um (ng 2): switches with a 30 mV drop at 174 uA (tail 0.20 V, cs 0.23 V,
*     op-typ).
*   M1/M2, MD1/MD2 nmos 5 / 0.13 um (ng 2): 88 uA each at balance, 17.6 uA/um: gm/ID about 10.7
*     (gmid_nmos L 0.13 typ, VGS about 0.58 V); operating point: 87 uA, gm 0.94 mS, gm/ID 10.7
*     (op-typ); a wider pair raises gm slowly and loads the hold node (the T&H factor falls), a
*     narrower one loses gm.
*   P1-P4 pmos 16 / 0.26 um (ng 4): 5.5 uA/um, gm/ID about 9.5 at L 0.26 um (gmid_pmos typ),
*     VSG 0.57 V at the operating point (gm/ID 9.4); the gain at vctl = 0.95 V is 0.96-1.01 of
*     that at 0.6 V (ripple bench); l = 0.26 um for gm/gds (about 47) at a modest gate capacitance.
*   N1 nmos 4 / 0.26 um (ng 2), N2 3.55 / 0.26 um (ng 2): the sink mirror; N2 trimmed narrower than
*     N1 to cancel the sinking path's extra gain at vctl = 0.6 V (notes/sspd-offset-trim.md).
*   NE 1 / 0.13 um, NOFF 0.5 / 0.13 um, inverter IE1 pmos 1 / 0.13 um and IE2 nmos 0.5 / 0.13 um:
*     minimum-length logic; CTG cap_cmim 8 x 8 um (about 96 fF) on tg.
*
* Drawn block: layout/sspd.py (gdstk and the kit's PCells), DRC 0 and LVS match (signoff/sspd.toml);
*   its extracted netlist (capacitance only, 161 fF of wire) is what every sign-off bench simulates.
*   Bench sspd (benches/sspd.sp: the tank through its own impedance at 1.2 V peak differential, the
*   typical pulser's clocks, vctl 0.6 V, read over the fifth reference cycle), extracted layout at
*   typ / slow / fast: detector gain 3.404 / 2.347 / 4.611 uA/ps, lock timing 49.44 / 47.66 /
*   52.61 ps (the bench's convention), held fundamental 165.3 / 127.5 / 209.0 mV (signoff sim of the
*   bench sspd, notes/sspd-bench-cost.md); kick-back 2.30 / 2.16 / 2.63 mV p-p on one pin over the
*   earlier window (notes/sspd-extraction.md, run E); the
*   schematic at these sizes with no wire gives 4.322 / 3.001 / 5.629 uA/ps
*   (notes/sspd-extraction.md, runs D and E). The row detector_gain misses at slow
*   (notes/sspd-detector-gain-slow.md).
*   Every figure below this paragraph was measured at the first sizes (CCP/CCN 3.45 um, CHP/CHN
*   1.7 um), on the schematic, with or without the estimated wire loads as each says; none was
*   rerun on the drawn block.
*
* Detector gain (the equations and each factor as measured, schematic; typ: gain bench with the wire
*   loads, benches/sspd/sspd_gain.sp, run folder build/h5-repair/sspd-gain-typ; slow and fast: runs
*   gain-slow and gain-fast under build/sim/sspd/, made before the wire loads were added)
*   Kpd = A_held x gm x Tp / Tref [A/rad of 16 GHz phase], A_held = A_tank x k_coupling x k_TH, with
*   A_held the fundamental of the held difference v(hp) - v(hn) against the tank's timing.
*                                   typ          slow         fast
*   A_tank (pin, fundamental)       1.204 V      1.202 V      1.206 V   peak differential
*   k_coupling (sp-sn / pins)       0.574        0.629        0.568     at the sampling instant
*   k_TH (held / sp-sn)             0.252        0.176        0.317
*   A_held                          0.174 V      0.133 V      0.217 V   peak differential
*   gm x Tp / Tref (mean current /  181 uS       187 uS       168 uS    slope near the lock point
*     held difference)
*   Tp (pls at mid-rail)            418 ps       500 ps       351 ps    Tref = 2 ns
*   gm (effective, from the above)  0.86 mS      0.75 mS      0.96 mS
*   Kpd at vctl = 0.6 V             3.4e-5       2.6e-5       4.3e-5    A/rad of 16 GHz phase
*   (the product A_held x gm x Tp / Tref gives 3.1e-5 / 2.5e-5 / 3.6e-5: the held difference near
*   the lock point changes faster than its fundamental, so the slope is 5-20 % above the product)
*   typ before the wire loads (run gain-typ under build/sim/sspd/): A_tank 1.205 V, k_coupling 0.620,
*   k_TH 0.246, A_held 0.184 V, 176 uS, Tp 418 ps, gm 0.84 mS, Kpd 3.4e-5 (product 3.2e-5).
*   Sign: a later tank crossing pushes vctl up at the lock point (stable with the vco's Kvco > 0).
*   Loop use: with Kvco = 2 pi x 500 MHz/V, Kpd R1 Kvco = 2.5e8 /s needs R1 = 0.0796 / Kpd, i.e.
*   2.3 / 3.1 / 1.8 kohm at typ / slow / fast (notes/sspd-kpd-low.md).
*
* Measured figures (schematic; scripts/sim at typ / slow / fast; run folders under build/sim/sspd/
* except the typ gain bench, build/h5-repair/sspd-gain-typ)
*   Gain bench (benches/sspd/sspd_gain.sp): real pulser from a 500 MHz ref (50 ohm, 50 ps edges),
*   tank 1.2 V peak differential at 16.0 GHz (30 ohm a side), vctl held; mean current = charge over
*   two reference cycles / 4 ns; dt = tank's rising differential zero crossing minus the ref's
*   mid-rail rise, modulo 62.5 ps; 16 timings 3.9 ps apart. typ: run
*   folder build/h5-repair/sspd-gain-typ, with the wire loads (this cell's cw* and the deck's 8.5 fF
*   on each pulser clock; the deck leaves out the macro's 5.4 fF of tank wire a side, which behind
*   its 30 ohm would delay the tank by about 0.16 ps, computed, shifting every timing alike);
*   slow, fast: run folders gain-slow, gain-fast, before the wire loads.
*                                   typ          slow         fast
*   lock dt (vctl 0.3 / 0.6 / 0.9)  48.0/49.5/50.9  38.3/40.5/42.6  16.2/17.3/18.3 ps
*   slope at lock, vctl 0.6 V       3.41         2.60         4.34      uA/ps (bracketing timings)
*     over +-5.9 ps                 2.97         2.35         3.56      uA/ps
*   Kpd, vctl 0.3 / 0.6 / 0.9 V     3.3/3.4/3.0  2.2/2.6/2.5  4.1/4.3/4.4 e-5 A/rad
*   peak mean current, vctl 0.6 V   +26.6/-25.7  +23.1/-21.4  +28.3/-28.3 uA (the pair clips)
*   ref -> trk fall / Tp            160/418      212/500      122/351   ps
*   settling (copy 0, cycle 5 -> 6) 1.3 %        3.4 %        0.8 %     of the mean current
*   typ before the wire loads (run gain-typ): lock dt 49.1/50.5/51.9 ps, slope 3.45 (3.02 over
*   +-5.9 ps) uA/ps, Kpd 3.3/3.4/3.4 e-5 A/rad, peak +27.7/-26.6 uA, 160/418 ps, settling 1.3 %.
*   At vctl 0.9 V (typ) the crossing lies 0.13 ps after copy 13's timing, so the bracketing pair
*   (copies 13 and 14) sits on the flatter side of the curve; copies 12 and 13 of the same run's
*   table give 3.41 uA/ps (3.4e-5 A/rad).
*   (fast at vctl 0.9 V from a run of the same deck with vctl 0.9 V alone, run folder
*   gain-fast-0p9.) The crossing with the falling slope (unstable for Kvco > 0) lies half a period
*   away.
*   Ripple bench (benches/sspd/sspd_ripple.sp; run folders ripple-typ, ripple-slow, ripple-fast, all
*   before the wire loads and not rerun; lock timing from the gain bench at vctl 0.6 V before the
*   wire loads, Kpd from the two timings 1.95 ps either side):
*                                   typ          slow         fast
*   vctl on lpf: ripple p-p         14.4         17.7         25.7         mV (one cycle, at lock)
*     drift, cycle 6                -2.40        -1.08        0.55         mV per cycle (settling)
*     drift, cycle 7                -1.82        -0.76        0.32         mV per cycle
*   Kpd at vctl 0.25 V              3.42         2.33         4.13         e-5 A/rad (+-1.95 ps)
*   Kpd at vctl 0.6 V               3.59         2.45         4.36         e-5 A/rad
*   Kpd at vctl 0.95 V              3.56         2.36         4.39         e-5 A/rad
*   mean current at the 0.6 V lock  +4.3         +5.8         +5.9         uA at vctl 0.25 V
*     timing, vctl 0.25/0.6/0.95    -1.6         -0.4         +0.5         uA at vctl 0.6 V
*                                   -7.2         -6.9         -4.6         uA at vctl 0.95 V
*   en = 0 (ss_en low), vctl 0.25   -0.33        -1.60        -0.21        nA into vctl
*     vctl 0.6 V                    -0.59        -3.17        -0.58        nA
*     vctl 0.95 V                   -0.81        -4.58        -0.89        nA
*   no tank signal, en = 1          -0.07        +0.40        -0.82        uA (offset at zero input)
*   kick-back on the pins, one side 3.39         2.31         4.47         mV p-p
*     differential                  0.57         0.17         0.94         uV p-p
*     charge a side, sampling edge 0.16         0.26         0.10         fC
*   vdd supply (with 50 uA of ib)   285          282          296          uA
*   pulser supply                   239          219          264          uA
*   The mean current at a fixed timing moves with vctl through the output conductance of P3 and N2
*   (static pls = 1, zero input: +27.5 uA at 0.25 V, +8.1 uA at 0.6 V, -11.5 uA at 0.95 V, op-typ), so
*   the lock timing moves by about 3 ps over the control range. The static balance (0.76 V) is not
*   the pulsed one: the trim of N2 was made on the pulsed current (notes/sspd-offset-trim.md).
*   Ripple: notes/sspd-ripple-doublet.md (not fixed).
*   Not run: mismatch; the tank at other amplitudes than 1.2 V peak differential (the gain scales
*   with it while the pair is linear). Only the typ gain-bench figures come from a run with the
*   estimated wire loads below (about 1 fF on each 18 fF hold node, 2.6 fF on each coupled node,
*   1.7 fF on each mirror and source net); every other figure above (slow and fast gain, ripple
*   bench, input load, kick-back, supplies, leakage, offset) was measured before they were added and
*   not rerun; the operating-point and static figures do not depend on capacitors. With them at typ
*   the coupling factor fell from 0.620 to 0.574, the T&H factor rose from 0.246 to 0.252, the held
*   amplitude fell 5.6 % and the slope at lock (vctl 0.6 V) 1.2 % (3.45 to 3.41 uA/ps; Kpd 3.4e-5
*   either way). The closed-loop bench runs with them.
*
* Junction areas: explicit for single-finger devices (as=ad=w*0.34u, ps=pd=2*(w+0.34u)); for
* ng > 1 they are left 0 and the kit subcircuit computes them from w and ng.
* Wire loads: none in this cell since it is drawn; the extraction of layout/sspd.py holds the wire
* (notes/sspd-extraction.md). Until it was drawn the cell held estimated ones (2.6 fF on sp/sn,
* 1.0 fF on hp/hn, 1.7 fF on d1, d2, d3, cs, csd). The benches put 8.5 fF of estimated wire on each
* of trk, trkb, pls, plsb (about 50 um of Metal3 at 0.17 fF/um), which in the macro is part of the
* pulser-to-sspd route, outside this block.
* AC coupling from the tank
* common-mode bias of the sampled side: divider and decoupling
* main track-and-hold: tracks while trk=1
* dummy track-and-hold: tracks while trk=0
* bias: ib flows into a diode nmos; en gates the tail mirror
* tail current source (4x ib) and steering switches
* main pair reads the held voltages
* dummy pair reads the same held voltages (gate load on hp/hn stays constant when the tail moves)
* loads: pmos diodes, pmos mirror out (source into vctl), pmos->nmos mirror (sink from vctl)
```
