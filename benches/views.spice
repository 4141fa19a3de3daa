* Views of the macro's blocks for the long decks of the tank. benches/loop.sh writes a copy of
* circuits/sspll.spice in its run folder in which nine instances take these views in place of
* their blocks (the loop deck and the side run's vctl load deck): pfd_off, fcount_off,
* cml2cmos_off, tspc4_off and retime_off for the helper's blocks, idle in that run, lockdet_reads
* for the lock detector, and hdiv4_off (both hdiv4, held off) and fllcp_off (the helper pump, off),
* which keep on transistors what of them the tank's div2 outputs and vctl see (the end of this
* file); the oscillator bench (benches/osc.sp) and the model's band tables
* (benches/params/bands.sp) take lockdet_reads on the tank. Every other block stays the
* transistor netlist of circuits/: every block that is analog, on the tank, on vctl, on the
* reference path or on the four phases (bias, pulser, sspd, lpf, vco, coil, div2, both cmlbuf,
* refdiv4, and the lock detector's front end and first flops).
*
* Why: device evaluation is most of the loop deck's time (rusage: the matrix load about 85 to
* 90 % of it, the same 3.6 iterations a time point with or without the views), and its cost goes
* with the number of devices. Over the first 3 ns of the typ deck (notes/loop-views.md): the whole
* macro (1729 devices, 1122 of them in lockdet, fcount and the powered-down pfd, cml2cmos and
* tspc4) 106.3 s of transient analysis; those four idle blocks by views 64.0 s; the lock
* detector's back end past its first flops too 37 to 38 s; no lock detector at all 25.2 s. With
* the circuits of 2026-12-21 the deck with pfd_off, fcount_off and lockdet_reads held 526 MOS and
* 114 npn13G2; cml2cmos_off, tspc4_off and retime_off take it to 398 MOS, and the first 3 ns to
* about three quarters of their CPU time, every printed crossing time of the tank, vctl and vddh's
* current the same (notes/loop-cost-cut.md).
*
* The helper's idle digital blocks. In the loop run fll_en = 0, fcp_en = 0, cnt_en = 0 and
* cnt_clr = 0 (benches/loop.sp): hdiv4 is off, so h4p/h4n are static, and so are fbhf (cml2cmos
* off), fb (tspc4 off), the pfd's outputs (off: up = dn = 0) and the counter (its clock fbhf
* static, its enable low). The one input of theirs that moves is the pfd's ref pin on refo, and
* with en low the pfd is not static behind it: circuits/pfd.spice puts on ref the clock pin of its
* first ref-side tspc2 stage (xdr1) and one input of the nand2 that gates ref with en (xrfi), and
* that stage's clocked gates go on switching with ref while its en (rel2, which the release flops
* hold low while en is low) is low. So pfd_off keeps those two cells of the block, as the block
* has them, and the rest (the fb side, the release flops, the detector's flops and reset gate, the
* second ref-side stage) is left out: all of it is static with en low. Each view holds its
* outputs at the level of its off state; the static draw of the rest of these views, with the lock
* detector's back end's, is left out of the bench's power_mw (notes/loop-views.md: 88 uA of vdd in
* all at typ, 0.105 mW, with the former pfd view, whose ref-side stage's 7.2 uA was among it; that
* stage now draws in the view, so about 81 uA, arithmetic, the whole deck not rerun).
*   pfd:      xdr1 (tspc2, clk = ref, its en from the view's en pin in place of rel2: both low
*             here) and xrfi (sg13g2_nand2_1, ref and en: with en low its output refb stays high),
*             their output nets' wire as in the block (1.7 fF each), up and dn low through 10 kohm
*             as the pfd's reset holds them with en = 0; fb unconnected (static at vdd). Why: the
*             former view kept only the nand2 on ref, which put a third of the block's load on refo
*             and none of its draw. Check at typ on the schematic (one ngspice run of the scratch
*             deck build/x/pfdview/deck.sp: the block, this view and the former view side by side,
*             each on its own vdd and its own ideal 500 MHz ref source with 40 ps edges, en = 0, fb
*             at vdd, up and dn into 5 fF; 9 ns at 0.5 ps at most, the mean current over 3 to 9 ns,
*             the charge over the rising edge at 7 ns): the block 7.93 fF on ref (charge over vdd) and
*             7.199 uA from vdd, this view 7.93 fF and 7.197 uA, the former view 2.38 fF and
*             0.010 uA; r2 (xdr1's q) stays at vdd in the block (1.197 V at its lowest), so the
*             second stage it clocks is static. 20 MOS (xdr1's 16 and the nand2's 4) against 4.
*   fcount:   c9..c0 low through 10 kohm (they drive the 5 fF of the logic's pins in the deck)
.subckt pfd_off vdd vss ref fb en up dn
xdr1 vdd vss ref en r2 r2b tspc2
xrfi refb ref en vdd vss sg13g2_nand2_1
cwr2 r2 vss 1.7f
cwrfb refb vss 1.7f
ru up vss 10k
rd dn vss 10k
.ends pfd_off
.subckt fcount_off vdd vss clk en clr c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
r9 c9 vss 10k
r8 c8 vss 10k
r7 c7 vss 10k
r6 c6 vss 10k
r5 c5 vss 10k
r4 c4 vss 10k
r3 c3 vss 10k
r2 c2 vss 10k
r1 c1 vss 10k
r0 c0 vss 10k
.ends fcount_off
*
* The lock detector's front end and first flops. lockdet_fe (circuits/lockdet.spice) is what loads
* the tank and the pulser's clocks and decides each reference edge's read: its replica
* track-and-hold, its two comparators and their latches, on transistors as in the block. Behind it
* the block's first history flops (xcki, xh1, xl1, as in circuits/lockdet.spice) take each edge's
* read on ck falling, so their D and clock pins load the front end as in the block, and their Q_N
* (rh, rl: 1 = the read fired, out of the window on that side) is the read of the latest edge. The
* rest of the block, three more history stages a side, the two or4, the clk125 retiming flops and
* the output nands (300 of its 462 devices), is digital and static between edges: benches/loop.sh
* forms ld_hi / ld_lo from rh / rl by that logic's own rule at each rising clk125 edge (the OR of
* the latest read and the three before it, the value the retiming flop takes), so the loop bench's
* rows read what the block's outputs would show. The whole block, back end included, runs on
* transistors at every corner in the bench model's lock detector deck (benches/params/lockdet.sh)
* and in its own bench (benches/lockdet/). ld_hi and ld_lo are not driven here: 10 kohm to vss.
* The two retiming flops' clock pins on clk125 are left out (two kit flop clock pins, about 2 fF
* beside the deck's 20 fF of clock tree).
.subckt lockdet_reads vdd vss inp inn trk trkb pls plsb en clk ld_hi ld_lo
xfe vdd vss inp inn trk trkb pls en qh qhb ql qlb ck lockdet_fe
xcki ckb ck vdd vss sg13g2_inv_1
xh1 xh1 rh ckb qhb en vdd vss sg13g2_dfrbp_1
xl1 xl1 rl ckb qlb en vdd vss sg13g2_dfrbp_1
rh ld_hi vss 10k
rl ld_lo vss 10k
.ends lockdet_reads
*
* The helper's idle level converter, divider and retiming flops (with fll_en = 0: see above).
* Their outputs reach only views or the deck's pin loads (fbhf: tspc4_off and fcount_off; fb:
* pfd_off's fb pin, which is unconnected in that view; dec_up, dec_dn: 5 fF each), so each view
* holds its output at its off-state level and keeps the load it puts on what drives it. Each block
* runs whole on transistors in the model bench: cml2cmos and tspc4 in its divider chain (up to
* fb_fmax) and retime in its helper and retime decks (benches/params/helper.sp,
* benches/params/retime.sp), besides their own benches (benches/cml2cmos/, benches/tspc2/,
* benches/retime/); the detector's decision decks (benches/model-decisions.sh) run retime too, but
* only under `make decisions`: no sign-off bench runs them.
*   cml2cmos_off  the input network of each chain on transistors as in the block up to its first
*             gate (the wire, the 5x5 um cap_cmim, the coupled gate node's wire, the en = 0 pull-up
*             that holds that node at vdd, and the first self-biased inverter's two MOS, whose
*             gates are on that node): the load hdiv4's outputs h4p / h4n see with en low. The
*             rest of each chain (its feedback resistor with its open series switch, the second
*             coupling and the three inverters after it) loads nothing of the input and is static;
*             out held low (its off state, en = 0) through 10 kohm. 6 of the block's 24 MOS.
*   tspc4_off   out held at vdd (en = 0 stops both stages with q = 1) through 10 kohm; the clk pin
*             (fbhf, held low by cml2cmos_off) loaded by the first stage's four clock gates, about
*             5 fF (W 3.6 um in all at L 0.13 um; an estimate from their area, a static node here).
*   retime_off  dec_up, dec_dn held low through 10 kohm (the logic ignores them with fll_en = 0;
*             the block has no reset, so their level from the operating point is arbitrary); the
*             clock pin loaded by the capacitance it presents, cclk (charge on a rising edge / vdd,
*             benches/retime/retime_cin.sp: 8.3 / 8.0 / 8.7 fF at typ / slow / fast), and up, dn
*             by cud each (10.1 / 9.9 / 10.3 fF). benches/loop.sh sets both by the corner. Its
*             clocked flops' own draw from vdd (clk125 on the four sync flops and the clock
*             inverter: 3.4 uA at typ over the first 3 ns of the loop deck, 0.004 mW) is left out
*             of power_mw; the clock pin's charge, which the capacitor takes from refdiv4, is not.
.subckt cml2cmos_off vdd vss inp inn en out
cwai inp vss 0.9f
xac1 inp ga1 cap_cmim w=5u l=5u
cwag1 ga1 vss 1.7f
xau1 ga1 en vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xap1 a1 ga1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xan1 a1 ga1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwbi inn vss 0.9f
xbc1 inn gb1 cap_cmim w=5u l=5u
cwbg1 gb1 vss 1.7f
xbu1 gb1 en vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbp1 b1 gb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn1 b1 gb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ro out vss 10k
.ends cml2cmos_off
.subckt tspc4_off vdd vss clk en out
cclk clk vss 5f
ro out vdd 10k
.ends tspc4_off
.subckt retime_off vdd vss up dn clk dec_up dec_dn cclk=8.3f cud=10.1f
cck clk vss {cclk}
cup up vss {cud}
cdn dn vss {cud}
ru dec_up vss 10k
rd dec_dn vss 10k
.ends retime_off
*
* The held-off hdiv4 and the idle helper pump (added for the loop's decks; nothing else takes
* them). In the loop run both hdiv4 are off (the helper's I one with en = fll_en = 0, the Q twin
* with en tied to vss: no reference current, nb at 0 V, every tail and follower sink off) and the
* helper pump is off (fcp_en = 0, hold = 0, up = dn = 0 from pfd_off), so nothing in them moves but
* what the tank's div2 outputs and vctl drive. Each block runs whole on transistors in the model
* bench's divider chain (hdiv4, fllcp: benches/model.sp, benches/params/chain.sp, helper.sp,
* fllcp.sp, deadzone.sp) and in its own benches (benches/hdiv4/, benches/fllcp/).
*   hdiv4_off  what the block puts on div2's outputs with en low: its two input followers
*             (hdiv4.spice's xqa1/xqa2, collector on vddh, base on the input pin) with their sinks
*             (xqa3/xqa4, Nx=2 m=3, base and emitter at vss), the input pins' 1.7 fF and the
*             follower outputs' 2.6 fF of wire, and the two output loads (rppd 1 x 2.8 um to vddh,
*             which hold outp/outn at vddh as the block does with no tail current), as
*             benches/params/bands.sp and benches/model.sp stand in for it. Load on each input at
*             8 GHz, driven differentially at div2's output level (2.30 / 2.175 / 2.425 V):
*             5.72 / 6.22 / 5.24 fF against the block's 5.80 / 6.32 / 5.31 fF at typ / slow / fast
*             (1.5 % less: the four clock-pair bases behind the followers, through their floating
*             emitter nodes), also with a 0.235 V sine; draw from vddh 0.02 nA against the block's
*             0.11 nA (scratch deck build/h-loop2/cin). 8 npn13G2 and 2 rppd a block in place of
*             37, 18 and 9 MOS.
*   fllcp_off  every device on vctl and every node that holds them on transistors as in the block:
*             the source and sink switches (xmps, xmns) with the mirror outputs under them (xmp1,
*             xmn1), the bias (xmn0 on ib, xmn2, xmn3, xmp0, xmp3, both cap_cmim) and the hold
*             divider (xmph, xr1, xr2, xmnh); the enable gate xen stays a kit cell (enp low). The
*             seven kit cells that drive the switch gates and the hold divider's pmos (xux, xdx,
*             xud, xdd, xug, xdg, xih: 36 MOS), static with up = dn = hold = 0, are replaced by
*             10 kohm to the level each holds there (upgb and holdb high, dng low) with the gate
*             wires' 1.7 fF. The nodes up, dn and hold are static in the run; their gate loads are
*             left out. 10 kohm, not a tie to the rail: with the gates tied straight to the rails
*             KLU's operating point failed at typ (notes/loop-cost-cut-2.md); no DC current flows
*             through them, so the value sets no figure.
.subckt hdiv4_off vddh vss inp inn en outp outn
xfa vddh inp ackp vss npn13G2 Nx=1
xfb vddh inn ackn vss npn13G2 Nx=1
xsa ackp vss vss vss npn13G2 Nx=2 m=3
xsb ackn vss vss vss npn13G2 Nx=2 m=3
cwinp inp vss 1.7f
cwinn inn vss 1.7f
cwackp ackp vss 2.6f
cwackn ackn vss 2.6f
xrp vddh outp vss rppd w=1u l=2.8u b=0
xrn vddh outn vss rppd w=1u l=2.8u b=0
.ends hdiv4_off
.subckt fllcp_off vdd vss up dn en hold ib vctl
xmn0 ib ib vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmn1 nsd ib vss vss sg13_lv_nmos w=3.5u l=0.5u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmn2 nx ib vss vss sg13_lv_nmos w=3.5u l=0.5u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmn3 pg enp nx vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp0 pg pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmp3 pg enp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 psd pg vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmps vctl upgb psd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmns vctl dng nsd vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcpg vdd pg cap_cmim w=26u l=26u
xcib ib vss cap_cmim w=26u l=26u
xmph hp holdb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xr1 hp vctl vss rppd w=1u l=6.3u b=0
xr2 vctl hn vss rppd w=1u l=6.3u b=0
xmnh hn hold vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
rug upgb vdd 10k
cwug upgb vss 1.7f
rdg dng vss 10k
cwdg dng vss 1.7f
rhb holdb vdd 10k
xen enp hold en vdd vss sg13g2_nor2b_1
.ends fllcp_off
