* sspd: sub-sampling phase detector: AC-coupled track-and-hold with a dummy sampler, its own
* sampling-edge drivers, and a pulsed transconductance pump with a dummy pair, current into vctl.
*
* Topology (sg13_lv_nmos/pmos, rhigh, cap_cmim; vdd = 1.2 V)
*   Coupling: inp/inn (tank, DC 2.5 V) -> cap_cmim CCP/CCN (27.1 fF) -> sp/sn, biased at vcm through
*   rhigh RBP/RBN; vcm = rhigh divider RD1/RD2 from vdd, decoupled by CDC (about 490 fF).
*   Sampling-edge drivers: two inverters beside the switches, GDP/GDN (gtp = not trk) and GEP/GEN
*   (gtn = not trkb), each driving only the switch gates next to it (14 um of gate), so the switches'
*   turn-off edge is set here and not by the pulser's drivers and the clock wire (trkb's edge on the
*   real pulser is 73 / 54 / 41 ps at slow / typ / fast; a gate edge that slow averages the 16 GHz
*   tank over more than one cycle). gtp rises after trk falls: the sampling instant.
*   Main T&H: transmission gates TNP/TPP (sp -> hp) and TNN/TPN (sn -> hn), conducting while trk = 1
*   (nmos gate gtn, pmos gate gtp); hold caps CHP/CHN on hp/hn. Holds from each falling trk edge
*   (after each rising ref edge) for the reference's high time.
*   Dummy T&H: the same gates DNP/DPP, DNN/DPN from sp/sn to dp/dn on the other phase (nmos gate
*   gtp, pmos gate gtn: conducting while trk = 0), loaded by CDP/CDN, so the tank sees one
*   conducting sampler at all times (a constant load; notes/sspd-dummy-pair-load.md); it shares the
*   drivers, so its edges are the main sampler's and the load hands over at one instant.
*   Pump: NMOS pair M1/M2 (gates hp/hn) on node cs; dummy pair MD1/MD2 (gates at vcm, drains to vdd)
*   on csd. The tail NT (6 x the ib diode NB) is steered by SM (pls) to the main pair or by SD
*   (plsb) to the dummy pair, so the tail current never stops. While tracking the main pair carries
*   no current, so the hold nodes see only the off pair's gates (the dummy pair's gates sat on
*   hp/hn before, notes/sspd-sharp-edges.md). Loads: pmos diodes P1/P2; P3 mirrors M1's current out
*   into vctl (source), P4 -> nmos mirror N1/N2 mirrors M2's current out of vctl (sink). Net current
*   into vctl during pls: I(M1) - I(M2), i.e. gm x (v(hp) - v(hn)) near balance.
*   Enable: NE passes the diode's gate to the tail gate tg when en = 1; when en = 0 NOFF (driven by the
*   inverter IE1/IE2) pulls tg to vss, so the tail is off and vctl sees only the off mirror outputs.
*   CTG (about 96 fF) filters tg against the steering switches' kicks.
*   MOS count 32 (4 + 4 T&H, 4 drivers, 5 bias/enable, 1 tail, 2 steering, 4 pair, 6 loads; NT is
*   one instance of m = 6). Instance names below are the upper-case forms of the netlist's x-names
*   (CCP = xccp).
*
* Ports (blocks-page order: vdd vss inp inn trk trkb pls plsb en ib vctl)
*   vdd   supply in, 1.2 V +-5 %.
*   vss   ground.
*   inp, inn  in, analog: the vco tank nodes, DC 2.5 V (vddh), 1.0-1.3 V peak differential at 16 GHz
*         in the loop. AC-coupled inside (no DC current). Load: CCP in series with the sampled
*         node's capacitance (both samplers' junctions and channels and the drawn wire), about
*         11.5 fF per side on the drawn block before these drivers (notes/sspd-extraction.md);
*         the load of this version is measured by the sign-off bench's neighbours, not here.
*   trk, trkb in, 1.2 V CMOS from the pulser: 1 / 0 = track. Each drives one driver inverter's
*         gates (12 um pmos + 4 um nmos) plus its wire.
*   pls, plsb in, 1.2 V CMOS from the pulser: pls = 1 steers the tail into the main pair (pump on);
*         pls rises a settling delay after trk falls and falls inside the hold. Load: 6 um gate each.
*   en    in, 1.2 V CMOS (ss_en): 1 = pump enabled; 0 = tail off, vctl untouched.
*         Load: about 2 um of gate.
*   ib    in: 50 uA from the bias block flows INTO this pin, into the diode-connected nmos NB to vss;
*         the pin sits at about 0.43 V (typ).
*   vctl  out, analog: pulsed current into the loop filter (positive = into vctl, vctl rises).
*         Works over 0.25-0.95 V (the vco's control range).
*
* Sizes and the reason for each (device figures from doc/tables gmid_nmos / gmid_pmos, typ; the
* time-domain figures are the sampler characteristic of the loop model, benches/sspd-char.sh: the
* corner's real pulser and bias block, the loop's tank amplitude and lock voltage, slope of the
* bracketing pair; scratch runs on this schematic with estimated wire, notes/sspd-sharp-edges.md)
*   GDP/GEP pmos 12 / 0.13 um (ng 2), GDN/GEN nmos 4 / 0.13 um: each drives 14 um of switch gate
*     (two 5 um pmos and two 2 um nmos) and its short wire, a fan-out near 1, so its edge is about a
*     gate's own (the turn-off edge, gtp's rise, is the pmos's); twice these sizes read less at
*     slow (2.15 against 2.38 uA/ps: their gates load the pulser's trk and trkb, whose edges then
*     come later and slower), so they stay at the smallest size that fan-out allows.
*   CCP/CCN cap_cmim 4.25 x 4.25 um (27.1 fF): the coupling divider against the capacitance of
*     sp/sn sets the share of the pin voltage at the sampling instant, at about 11.5 fF of tank load
*     per side (notes/sspd-detector-gain-slow.md, attempt 2).
*   RD1/RD2 rhigh 0.5 x 6 um / 0.5 x 29 um: vcm = 0.99 V at typ (0.94 / 1.04 V at slow / fast):
*     the pmos of each gate, which does most of the conduction (the nmos's gate-source voltage is
*     0.2 V), conducts with a source-gate voltage of about 1 V, and the pair's tail keeps 0.19 V at
*     slow with 6 x ib (operating point, pls = 1); with vcm at 0.85 V (l = 12 um) the slow corner's
*     tail sat at 0.15 V, on the edge of triode (notes/sspd-tail-headroom.md).
*     CDC cap_cmim 18 x 18 um.
*   RBP/RBN rhigh 0.5 x 14 um: DC path from sp/sn to vcm, a high-pass corner far below 16 GHz with
*     the coupling cap, small current in the divider.
*   TNP/TNN nmos 2 / 0.13 um, TPP/TPN pmos 5 / 0.13 um (minimum length for on-resistance). Wider
*     pmos (10 um, with drivers twice as large) read less in the time domain (2.27 against 2.38 uA/ps
*     at slow): their junctions load sp and hp as much as their channel helps. The dummy gates are
*     the same sizes, so both samplers load sp/sn alike.
*   CHP/CHN cap_cmim 1.15 x 1.15 um (2.0 fF, the kit's smallest MIM: 1.30 um2, rule MIM.f): the
*     hold node is mostly the drawn wire and the off pair's gates; removing the MIM read 12 % less
*     (the held charge then moves more when the pair turns on), a larger one (2 um) 14 % less.
*     CDP/CDN 3 x 3 um (13.5 fF) stand in for the main hold node's capacitance.
*   NB nmos 6 / 0.5 um (ng 2) at 50 uA (8.3 uA/um): gm/ID about 10 at L 0.5 um, pin at 0.43 V;
*     l = 0.5 um for the mirror's output resistance and matching.
*   NT 6 x 6 / 0.5 um (m 6): tail of 6 x ib (about 260 uA at typ); 4 x ib read 14 % less at slow,
*     8 x ib put the tail node at 0.15 V at slow (triode) and raised fast most.
*   SM/SD nmos 6 / 0.13 um (ng 2): switches with a small drop at the tail current.
*   M1/M2, MD1/MD2 nmos 5 / 0.13 um (ng 2): about 130 uA each at balance, gm/ID about 9; a wider
*     pair loads the hold node, a narrower one loses gm.
*   P1-P4 pmos 16 / 0.26 um (ng 4): gm/ID about 9 at L 0.26 um; l = 0.26 um for gm/gds (about 47)
*     at a modest gate capacitance; at 6 x ib the pair's drains sit at 0.51 / 0.58 / 0.68 V (slow /
*     typ / fast, operating point), the pair keeps 0.26 V of drain-source voltage at slow.
*   N1, N2 nmos 4 / 0.26 um (ng 2): the sink mirror, 1:1. At 4 x ib N2 was trimmed to 3.55 um to
*     cancel the sinking path's extra gain (notes/sspd-offset-trim.md); at 6 x ib that trim left the
*     pump's null 1.7 / 1.9 / 0.5 ps (typ / slow / fast) before the held difference's zero, which
*     the lock detector's window is centred on (its parameter deck, scratch runs); N2 = N1 takes
*     the sinking path's extra 0.11 of current back: about 0.9 / 0.1 / 0.1 ps left, by the pulsed
*     offset currents that those runs read (notes/sspd-sharp-edges.md); the lock detector's
*     parameter deck in the clean-clone CI run of commit 72cbd79 put the held difference's zero
*     0.84 / 0.39 / 0.00 ps after the pump's null (model figures).
*   NE 1 / 0.13 um, NOFF 0.5 / 0.13 um, inverter IE1 pmos 1 / 0.13 um and IE2 nmos 0.5 / 0.13 um:
*     minimum-length logic; CTG cap_cmim 8 x 8 um (about 96 fF) on tg.
*
* Figures (Kpd at lock, uA/ps; the loop model's sampler characteristic, benches/sspd-char.sh, and
* the sign-off bench sspd; the scratch rows from runs of 2026-12-22, notes/sspd-sharp-edges.md):
*                                   typ          slow         fast      fast / slow
*   before these drivers, drawn     2.338        1.503        4.056     2.70 (model, CI run of de78cad)
*   this version, schematic with
*     estimated wire, RC Tp         4.216        3.352        5.950     1.78 (model, scratch)
*   drawn, with the pulser's gate-
*     delay Tp and N2 at 4 um       4.890        3.954        6.314     1.60 (model, scratch)
*                                   5.032        3.974        6.846     1.72 (bench sspd, scratch)
*   the same, extracted layout, in
*     the clean-clone CI run of     4.890        3.954        6.314     1.60 (model)
*     commit 72cbd79                5.03199      3.97358      6.84599   1.72 (bench sspd)
*     the bench above the model     +2.9 %       +0.5 %       +8.4 %
*   the same, with the lock detector's
*     drivers at 0.75 of the ratio on
*     its clocks, the clean-clone CI
*     run of commit accbfaf         4.857        3.936        6.357     1.62 (model)
*                                   5.01612      3.95786      6.84687   1.73 (bench sspd)
* In that CI run (the bench: run folders build/signoff/sspd/spec/sspd/CORNER; the model:
* build/signoff/sspll/spec/model/CORNER/params.txt) the bench read lock_dt_ps 28.27 / 34.72 /
* 44.16, the held difference's fundamental 224.9 / 107.2 / 206.0 mV, kick-back 3.60 / 2.42 / 4.62
* mV p-p on one pin, pins 1.029 / 1.004 / 1.256 V peak differential; the model's characteristic a
* lock timing of 28.745 / 34.928 / 44.415 ps (least squares over +-5 ps 4.622 / 3.819 / 5.895
* uA/ps). The row detector_gain (at least 2.4 uA/ps) is met at every corner; the spread from slow
* to fast, 1.73 on the bench in the CI run of commit accbfaf, is over the design's target of 1.5
* (signoff/pending, sspd_gain_spread). That run read lock_dt_ps 28.67 / 35.28 / 44.47 and pins
* 1.028 / 1.005 / 1.255 V. The signoff/sspd.toml of both runs: DRC no violation, LVS 42 devices and
* 11 ports matched, 192.8 fF of extracted wire, 6480.5 um2. The datasheet's section 5
* (Specification) gives the row with its run.
* Tank load per side at 16 GHz on the extraction (benches/sspd/sspd_cin.sp, scratch): 14.4 to
* 14.8 fF and 150 to 280 uS over the corners, track and hold within 0.3 fF of each other.
* Junction areas: explicit for single-finger devices (as=ad=w*0.34u, ps=pd=2*(w+0.34u)); for
* ng > 1 they are left 0 and the kit subcircuit computes them from w and ng.
* Wire loads: none in this cell since it is drawn; the extraction of layout/sspd.py holds the wire.
.subckt sspd vdd vss inp inn trk trkb pls plsb en ib vctl
* AC coupling from the tank
xccp inp sp cap_cmim w=4.25u l=4.25u
xccn inn sn cap_cmim w=4.25u l=4.25u
* common-mode bias of the sampled side: divider and decoupling
xrd1 vdd vcm vss rhigh w=0.5u l=6u b=0
xrd2 vcm vss vss rhigh w=0.5u l=29u b=0
xcdc vcm vss cap_cmim w=18u l=18u
xrbp sp vcm vss rhigh w=0.5u l=14u b=0
xrbn sn vcm vss rhigh w=0.5u l=14u b=0
* sampling-edge drivers: gtp = not trk (main pmos, dummy nmos), gtn = not trkb (main nmos, dummy pmos)
xgdp gtp trk vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xgdn gtp trk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgep gtn trkb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xgen gtn trkb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* main track-and-hold: tracks while trk=1
xtnp sp gtn hp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtpp sp gtp hp vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtnn sn gtn hn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtpn sn gtp hn vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xchp hp vss cap_cmim w=1.15u l=1.15u
xchn hn vss cap_cmim w=1.15u l=1.15u
* dummy track-and-hold: tracks while trk=0
xdnp sp gtp dp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdpp sp gtn dp vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xdnn sn gtp dn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdpn sn gtn dn vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcdp dp vss cap_cmim w=3u l=3u
xcdn dn vss cap_cmim w=3u l=3u
* bias: ib flows into a diode nmos; en gates the tail mirror
xnb ib ib vss vss sg13_lv_nmos w=6u l=0.5u ng=2
xne ib en tg vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xie1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xie2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnoff tg enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctg tg vss cap_cmim w=8u l=8u
* tail current source (6x ib) and steering switches
xnt tail tg vss vss sg13_lv_nmos w=6u l=0.5u ng=2 m=6
xsm tail pls cs vss sg13_lv_nmos w=6u l=0.13u ng=2
xsd tail plsb csd vss sg13_lv_nmos w=6u l=0.13u ng=2
* main pair reads the held voltages
xm1 d1 hp cs vss sg13_lv_nmos w=5u l=0.13u ng=2
xm2 d2 hn cs vss sg13_lv_nmos w=5u l=0.13u ng=2
* dummy pair takes the tail while the pump is off; its gates sit at vcm, off the hold nodes
xmd1 vdd vcm csd vss sg13_lv_nmos w=5u l=0.13u ng=2
xmd2 vdd vcm csd vss sg13_lv_nmos w=5u l=0.13u ng=2
* loads: pmos diodes, pmos mirror out (source into vctl), pmos->nmos mirror (sink from vctl)
xp1 d1 d1 vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
xp3 vctl d1 vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
xp2 d2 d2 vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
xp4 d3 d2 vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
xn1 d3 d3 vss vss sg13_lv_nmos w=4u l=0.26u ng=2
xn2 vctl d3 vss vss sg13_lv_nmos w=4u l=0.26u ng=2
.ends sspd
