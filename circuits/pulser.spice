* pulser: reference receiver, track clock and pump pulse for the sub-sampling detector
*
* Topology (kit standard cells sg13g2_* plus four sg13_lv pass-gate devices, vdd = 1.2 V):
*   ref -> inv_2 -> inv_4 (n2 = buffered ref)
*   n2 -> inv_2 -> inv_4 -> refo
*   n2 -> inv_2 -> inv_8 -> trkb ; n2 -> pass gate (always on) -> inv_8 -> trk
*     (the pass gate stands in for one inverter's delay, so trk and trkb cross together)
*   n2 -> eight inv_1 (xdl0..xdl7) -> inv_1 -> rppd 0.5/3 um -> cap_cmim 5.8 x 5.8 um (about 50 fF)
*     -> inv_1 -> B
*   g = nor2(B, not en) = Bbar and en ; A = n2 through two inv_1
*   pls polarity m = not nand2_2(A, g), then a second splitter as for trk: pls (two
*   inverters) and plsb (pass gate + inverter).
*   trk = not ref (delayed): it falls after each rising ref edge and rises after each falling
*   edge, so the hold lasts the reference's high time (half a period for a 50 % reference).
*   pls rises when A rises and falls when the delayed copy B rises: Tp is set mostly by the chain of
*   eight inv_1, whose delay follows the MOS corner, supply and temperature, and the rest by the
*   rppd x cap_cmim delay. Why gate delays: the detector's gain goes with Tp, and its track-and-hold
*   gives the most at fast and the least at slow (notes/sspd-sharp-edges.md); a Tp that is longest
*   at slow takes back part of that spread. With the former RC line (rppd 17 um, no chain) Tp was
*   416 / 500 / 348 ps (typ / slow / fast, +20 / -16 %); with the chain 426 / 613 / 307 ps (+44 /
*   -28 %), and the sampler characteristic at the loop's amplitude read 3.742 / 6.071 uA/ps at slow /
*   fast (fast / slow 1.62) against 3.212 / 6.733 (2.10) with the RC line (scratch runs of
*   benches/sspd-char.sh on the drawn sampler; 4 / 6 / 10 inverters with 10 / 3 / 1 um of rppd gave
*   slow Tp 561 / 614 / 671 ps; 671 ps left 97 ps between the pulse's end and the hold's, too
*   little, so eight).
*
* Ports (all 1.2 V CMOS):
*   vdd, vss  supply 1.2 V +-5 % and ground
*   ref  in   500 MHz square wave through 50 ohm, about 50 ps edges; input load is one inv_2
*   en   in   ss_en: 0 holds pls at 0 and plsb at 1; trk, trkb and refo keep running
*   trk  out  1 = track; falls a fixed delay after each rising ref edge, low for the ref high time
*   trkb out  complement of trk (drives the pmos gates of the sspd's transmission gates)
*   pls  out  1 = pump on; rises a settling delay after trk falls, lasts Tp, falls inside the hold
*   plsb out  complement of pls
*   refo out  buffered copy of ref (drives the pfd ref pin and the refdiv4 clock, about 15 fF)
* No bias current.
*
* Loads (from the sspd sizes, gate width only, not simulated separately): trk and trkb each
* drive 14 um of sg13_lv gate (2 x 2 um nmos + 2 x 5 um pmos), pls and plsb 6 um each, plus
* the wire. benches/pulser/pulser_timing.sp loads each with 20 fF and refo with 15 fF; the sspd
* benches load them with the sspd itself plus 8.5 fF of wire each.
*
* Measured (benches/pulser/pulser_timing.sp, scripts/sim at typ / slow / fast, scratch run folders
* build/x/pt-CORNER, 2026-12-22; each output into 20 fF, refo into 15 fF; times from the ref pin's
* mid-rail crossing; typ / slow / fast):
*   ref rise -> trk fall        157 / 213 / 117 ps
*   trk low (hold)              986 / 981 / 992 ps
*   trk fall -> pls rise        153 / 212 / 114 ps   (settling delay)
*   Tp (pls high)               426 / 613 / 307 ps   (+44 % / -28 % about typ)
*   pls fall -> trk rise        407 / 156 / 570 ps   (pulse inside the hold at every corner)
*   trkb - trk skew, falling    4.5 / 6.7 / 5.4 ps; rising edge of trk 25 / 33 / 17 ps
*   plsb - pls skew             0.2 / 0.8 / -1.4 ps (rise), -12 / -16 / -8 ps (fall)
*   ref rise -> refo rise       143 / 194 / 108 ps
*   supply current (the former RC line, benches/sspd/sspd_ripple.sp, real sspd load): 239 / 219 /
*   264 uA; the chain's eight inv_1 add their switching charge (not rerun).
* On the macro's loads (the bench model's decks in the clean-clone CI run of commit 72cbd79,
* build/signoff/sspll/spec/model/CORNER/params.txt; schematic pulser: the sampler characteristic,
* benches/sspd-char.sh, with the drawn sampler's extraction, the lock detector's gates and 8.5 +
* 3.4 fF of wire on each clock, refo into 15 fF, times from the ref pin's mid-level rise at vdd/2;
* the helper deck, benches/params/helper.sp, for refo into the pfd and refdiv4; typ / slow / fast):
*   ref rise -> trk fall        167.7 / 226.9 / 125.5 ps   (sspd_t_sample)
*   trk fall -> pls rise        143.8 / 200.9 / 107.3 ps   (sspd_td)
*   Tp (pls high)               426.7 / 614.2 / 307.9 ps   (sspd_tp; +44 % / -28 % about typ)
*   ref pin -> refo             146.0 / 196.9 / 112.8 ps   (helper deck)
* Against the timing bench's loads above: trk falls 9 to 14 ps later, pls rises 7 to 11 ps sooner
* after it and refo comes 3 to 5 ps later; Tp is the same within 1.2 ps.
* Tp sets the detector gain (Kpd is proportional to Tp / Tref); its corner spread is +44 % / -28 %.
* Sizes: kit cells picked for the delays above (measured, not from tables); the RC delay line
* was first sized by running benches/pulser/pulser_timing.sp (l = 21, 18, 17 um tried), then cut to
* 3 um with the chain of eight inv_1 (above).
* Not modelled: wire capacitance on the nets inside this cell.
.subckt pulser vdd vss ref en trk trkb pls plsb refo
* receiver
xr1 n1 ref vdd vss sg13g2_inv_2
xr2 n2 n1 vdd vss sg13g2_inv_4
* refo buffer
xo1 o1 n2 vdd vss sg13g2_inv_2
xo2 refo o1 vdd vss sg13g2_inv_4
* trk / trkb splitter: trkb = two inverters, trk = pass gate + inverter
xt1 t1 n2 vdd vss sg13g2_inv_2
xt2 trkb t1 vdd vss sg13g2_inv_8
xtgn n2 vdd t2 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.503p ad=0.503p ps=3.64u pd=3.64u
xtgp n2 vss t2 vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.762p ad=0.762p ps=5.16u pd=5.16u
xt3 trk t2 vdd vss sg13g2_inv_8
* settle delay: A = ref delayed
xa1 a1 n2 vdd vss sg13g2_inv_1
xa2 a a1 vdd vss sg13g2_inv_1
* pulse-width delay: X = not A, RC to Y, then Z = B, Bbar
xdl0 dl0 n2 vdd vss sg13g2_inv_1
xdl1 dl1 dl0 vdd vss sg13g2_inv_1
xdl2 dl2 dl1 vdd vss sg13g2_inv_1
xdl3 dl3 dl2 vdd vss sg13g2_inv_1
xdl4 dl4 dl3 vdd vss sg13g2_inv_1
xdl5 dl5 dl4 vdd vss sg13g2_inv_1
xdl6 dl6 dl5 vdd vss sg13g2_inv_1
xdl7 dl7 dl6 vdd vss sg13g2_inv_1
xb1 x dl7 vdd vss sg13g2_inv_1
xrd x y vss rppd w=0.5u l=3u b=0
xcd y vss cap_cmim w=5.8u l=5.8u
xb2 bb y vdd vss sg13g2_inv_1
* gate: g = Bbar and en; N = not(A and g); M = pls polarity
xe1 enb en vdd vss sg13g2_inv_1
xb3 g bb enb vdd vss sg13g2_nor2_1
xg1 nn a g vdd vss sg13g2_nand2_2
xg2 m nn vdd vss sg13g2_inv_2
* pls / plsb splitter: pls = two inverters, plsb = pass gate + inverter
xp1 p1 m vdd vss sg13g2_inv_2
xp2 pls p1 vdd vss sg13g2_inv_4
xpgn m vdd p2 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 as=0.503p ad=0.503p ps=3.64u pd=3.64u
xpgp m vss p2 vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 as=0.762p ad=0.762p ps=5.16u pd=5.16u
xp3 plsb p2 vdd vss sg13g2_inv_4
.ends pulser
