* retime: catches the helper PFD's decision on the PFD's own edges and retimes it into clk125
*
* Topology: own sg13_lv transistor flops, 78 MOS in all (L = 0.13 um everywhere)
*   capture  flop ca: clocked by dn's rising edge, D = up  -> ca = 1: ref's edge came before fb's
*            flop cb: clocked by up's rising edge, D = dn  -> cb = 1: fb's edge came before ref's
*            Each is a static transmission-gate master-slave flop with a clocked-inverter keeper in
*            both latches and its own clock inverter (dnb, upb): 18 MOS each. Static because up and
*            dn stop while fll_en = 0 (the PFD then holds both at 0, which leaves both masters
*            transparent and both slaves held by their keepers).
*            Each output's rising edge samples the other output, so the PFD's short common pulse
*            at near-zero phase difference is read as a level at a clean edge, never as a width.
*            Within one comparison the first edge clears the other capture before its own capture
*            can be set, so ca = cb = 1 does not follow from a complete comparison. When the two
*            edges are closer than the resolution below both captures read 0 ("no decision").
*   sync 1   flops sa, sb: ca, cb sampled on clk rising. Dynamic transmission-gate master-slave flops
*            (8 MOS each, one shared clock inverter ckb): clk125 runs whenever the reference runs
*            (the reference divide-by-4 is always on), so no node holds longer than 4 ns.
*   combine  ua = sa AND NOT sb = NOR(sas, sb), ub = sb AND NOT sa = NOR(sbs, sa), where sas and
*            sbs are the slave nodes (not Q) of sa and sb: at most one of ua, ub is 1
*   sync 2   flops oa -> dec_up, ob -> dec_dn, dynamic as sync 1, on clk rising; outputs come from
*            the slave's output inverter (N 1 / P 2 um), so they change only just after a clk
*            rising edge.
*
* Semantics (clk = clk125, rising edges; they follow reference rising edges by the divide-by-4 delay)
*   Let comparison n be the PFD's comparison of a rising edge of ref / 4 with its edge of fb / 4 (the
*   pfd divides both by 4 ahead of its flops, so it compares once per 8 ns, once per clk125 cycle);
*   it "completes" when the later of the two rising edges has reached the PFD output and the capture
*   flop has switched (136 ps capture clock-to-Q after the PFD output, typ; scratch run,
*   build/sim/fll/dbg, of the first sizing with the narrower master switch). Only the latest
*   completed comparison is held; with one comparison per clk125 cycle none is overwritten unread
*   (before the pfd's dividers there were four, and three were overwritten).
*   After clk rising edge k+1 (plus the output clock-to-Q below):
*     dec_up = 1  iff the latest comparison completed before clk edge k (by at least the flop's setup
*                 time) had the ref edge first, by more than the capture resolution;
*     dec_dn = 1  iff that comparison had the fb edge first;
*     both 0      if the two edges were closer than the resolution (both captures 0), or the two
*                 capture flops were caught one old, one new at edge k.
*     both 1      never (exclusive by the combine gates; both-counts 0 in benches/retime/retime_dec.sp at
*                 every corner).
*   Latency: exactly one clk125 cycle from the sampling edge k to the output; from the comparison
*   itself 1 to 2 clk125 cycles (8-16 ns). Which of the four refo edges of a clk125 cycle the pfd
*   compares is set by the states of refdiv4 (no reset) and of the pfd's own dividers (they leave
*   reset when fll_en rises), so a comparison completes at a fixed but unknown point of the clk125
*   cycle; where it falls within a setup time of edge k, edge k reads it or the one before (8 ns
*   older). The result is still one of the two latest comparisons (the capture outputs change once
*   per comparison, and the combine keeps the output exclusive), and a metastable sync 1 has the
*   8 ns clk125 cycle to settle before sync 2. The real pulser and refdiv4 in front of this block
*   are run in benches/model-decisions.sh (see its figures below).
*   en / power-up: there is no reset. With fll_en = 0 the PFD holds up = dn = 0, so the capture
*   flops keep the last decision and dec_up/dec_dn keep reporting it; the logic must ignore the
*   outputs while fll_en = 0 and for the first 2 clk125 cycles after fll_en rises (and after power-up).
*   If the reference (hence clk125) stopped, the dynamic sync nodes would drift and the outputs
*   would be undefined; the logic has no clock then either.
*
* Ports (vdd 1.2 V +-5 %, CMOS)
*   up, dn   in   from pfd; each drives one capture flop's clock (its clock inverter, switch and keeper
*                 gates) and the other flop's D switch: 10.1 fF each (charge on a rising edge / vdd,
*                 benches/retime/retime_cin.sp, typ; 9.9 slow, 10.3 fast)
*   clk      in   clk125 from the reference divide-by-4; the clock inverter and the switches of four
*                 flops: 8.3 fF (typ; 8.0 slow, 8.7 fast)
*   dec_up, dec_dn  out  inverter outputs (N 1 / P 2 um); load assumed: one logic flop D pin and 200 um
*                 of route (34 fF)
*
* Sizes (inverter P/N = 2/1 at L = 0.13 um has equal rise and fall delays, the own-inverter rows of
* the inverter delay table in doc/tables): logic devices N 0.3 / P 0.6 um (the smallest loads on the
* PFD outputs and on clk); capture master switches N 0.6 / P 1.2 um (moved the first decided phase
* difference from 125 to 100 ps at typ, scratch runs build/sim/fll/varB); sync clock inverter
* N 0.6 / P 1.2 um (eight switch gates); output inverters N 1 / P 2 um, the table's own inverter,
* for the 34 fF load (roughly its FO 8 to FO 10; FO 8 takes 75 ps typ in the table).
*
* Measured (schematic; typ / slow / fast)
*   benches/model-decisions.sh with the pfd's dividers (pulser, refdiv4, pfd, fllcp with hold, this
*   block; one whole walk of the compared 8 ns; run folders build/h2-pfd/dec-typ, -slow, -fast):
*   smallest share of right decisions over the four cases (fb 1 % and 5 % slow and fast)
*   90.7 / 86.5 / 93.0 %, no sample with both outputs high; the counts are in the pfd block's header.
*   The runs below were made with the earlier pfd, which compared ref and fb at 500 MHz without
*   dividers (pfd + fllcp + retime with 50 ohm, 40 ps sources, clk125 from a source 250 ps after
*   the ref edge); they were not run again with the dividers.
*   benches/retime/retime_dec.sp (run folders build/sim/fll/retime_dec-typ, -slow, -fast), counts of
*   dec_up / dec_dn over the samples, both-counts 0 in every case:
*     fb 300 ps late (ref leads), 4 samples: 4/0, 4/0, 4/0
*     fb 300 ps early, 4 samples: 0/4, 0/4, 0/4
*     fb period 2 % long, 14 samples: 8/5, 6/5, 10/3 (wrong-sign samples from the PFD's
*       blind zone, see pfd.spice)
*     fb period 2 % short, 14 samples: 4/8, 4/6, 4/10
*     phase step (fb 300 ps late, then 300 ps early from 21 ns): dec_dn rises 1.55 / 1.56 / 1.55
*       clk125 cycles after the step, that is about 167 / 232 / 127 ps after the clk edge that
*       ends the second cycle (the output clock-to-Q into 34 fF and a logic flop)
*   resolution (benches/retime/retime_res.sp, build/sim/fll/retime_res-typ, -slow, -fast; capture state
*     after three comparisons, swept at 25-50 ps): decided at +-100 ps and not at +-75 ps typ;
*     slow decided at +-150 ps and not at +-125 ps; fast decided at +-75 ps and not at +-50 ps;
*     benches/pfd/pfd_sweep.sp agrees at the dec outputs (typ and fast decided at +-100 ps, slow not at
*     +-100 ps and decided at +-150 ps)
*   supply current at 500 MHz (benches/pfd/pfd_sweep.sp): at zero phase difference (no decision)
*     11.0 / 10.3 / 12.0 uA, with ref leading by 1 ns 13.5 / 12.6 / 14.7 uA; with fll_en = 0
*     (up = dn = 0, clk125 running; benches/pfd/pfd_off.sp, run folders build/sim/fll/pfd_off-typ, -slow,
*     -fast) 5.2 / 4.9 / 5.5 uA: the clock load of the four clk125 flops, not leakage (the block has
*     no enable pin, and clk125 keeps running for the logic)
.subckt retime vdd vss up dn clk dec_up dec_dn
* capture clocks: dnb = not dn, upb = not up
xpidn dnb dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnidn dnb dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpiup upb up vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xniup upb up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ca: static master-slave flop, clock dn (rising edge), D = up, Q = ca
xncatm up dnb ca_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpcatm up dn ca_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpcaim ca_mb ca_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xncaim ca_mb ca_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcafma cafm_pm ca_mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpcafmb ca_m dnb cafm_pm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xncafmb ca_m dn cafm_nm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xncafma cafm_nm ca_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xncats ca_mb dn ca_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcats ca_mb dnb ca_s vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpcais ca ca_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xncais ca ca_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcafsa cafs_pm ca vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpcafsb ca_s dn cafs_pm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xncafsb ca_s dnb cafs_nm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xncafsa cafs_nm ca vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* cb: static master-slave flop, clock up (rising edge), D = dn, Q = cb
xncbtm dn upb cb_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpcbtm dn up cb_m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpcbim cb_mb cb_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xncbim cb_mb cb_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcbfma cbfm_pm cb_mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpcbfmb cb_m upb cbfm_pm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xncbfmb cb_m up cbfm_nm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xncbfma cbfm_nm cb_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xncbts cb_mb up cb_s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcbts cb_mb upb cb_s vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpcbis cb cb_s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xncbis cb cb_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcbfsa cbfs_pm cb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpcbfsb cb_s up cbfs_pm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xncbfsb cb_s upb cbfs_nm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xncbfsa cbfs_nm cb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sync clock: ckb = not clk (clk itself is the other phase)
xpick ckb clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnick ckb clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* sa: dynamic master-slave flop on clk (rising edge), D = ca, Q = sa; sas = not Q (slave node)
xnsatm ca ckb sa_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsatm ca clk sa_m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpsaim sa_mb sa_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnsaim sa_mb sa_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsats sa_mb clk sas vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsats sa_mb ckb sas vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpsais sa sas vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnsais sa sas vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sb: dynamic master-slave flop on clk (rising edge), D = cb, Q = sb; sbs = not Q (slave node)
xnsbtm cb ckb sb_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsbtm cb clk sb_m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpsbim sb_mb sb_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnsbim sb_mb sb_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsbts sb_mb clk sbs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsbts sb_mb ckb sbs vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpsbis sb sbs vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnsbis sb sbs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* combine: ua = sa AND NOT sb = NOR(sas, sb); ub = sb AND NOT sa = NOR(sbs, sa)
xpgaa ga_pm sas vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpgab ua sb ga_pm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xngaa ua sas vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xngab ua sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpgba gb_pm sbs vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpgbb ub sa gb_pm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xngba ub sbs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xngbb ub sa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* oa: dynamic master-slave flop on clk (rising edge), D = ua, Q = dec_up; oas = not Q (slave node)
xnoatm ua ckb oa_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpoatm ua clk oa_m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpoaim oa_mb oa_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnoaim oa_mb oa_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnoats oa_mb clk oas vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpoats oa_mb ckb oas vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpoais dec_up oas vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnoais dec_up oas vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ob: dynamic master-slave flop on clk (rising edge), D = ub, Q = dec_dn; obs = not Q (slave node)
xnobtm ub ckb ob_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpobtm ub clk ob_m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpobim ob_mb ob_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnobim ob_mb ob_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnobts ob_mb clk obs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpobts ob_mb ckb obs vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpobis dec_dn obs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnobis dec_dn obs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* wire: capture-to-sync nets ca and cb, about 10 um of Metal2 each at 0.17 fF/um (guessed length)
cwca ca vss 1.7f
* wire: see above
cwcb cb vss 1.7f
.ends retime
