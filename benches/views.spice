* Views of the macro's blocks for the long decks of the tank. benches/loop.sh writes a copy of
* circuits/sspll.spice in its run folder in which three instances take these views in place of
* their blocks (the loop deck and the side run's vctl load deck); the oscillator bench
* (benches/osc.sp) and the model's band tables (benches/params/bands.sp) take lockdet_reads on the
* tank. Every other block, every analog block among them, stays the transistor netlist of
* circuits/.
*
* Why: device evaluation is most of the loop deck's time (rusage: the matrix load about 90 % of
* it, the same 3.5 iterations a time point with or without the views), and its cost goes with the
* number of MOS devices. Over the first 3 ns of the typ deck (notes/loop-views.md): the whole
* macro (1729 devices, 1122 of them in lockdet, fcount and the powered-down pfd, cml2cmos and
* tspc4) 106.3 s of transient analysis; those four idle blocks by views 64.0 s; the lock
* detector's back end past its first flops too 37 to 38 s; no lock detector at all 25.2 s.
* cml2cmos and tspc4, analog and small (64 devices), stay on transistors.
*
* The helper's idle digital blocks. In the loop run fll_en = 0, fcp_en = 0, cnt_en = 0 and
* cnt_clr = 0 (benches/loop.sp): hdiv4 is off, so h4p/h4n are static, and so are fbhf (cml2cmos
* off), fb (tspc4 off), the pfd (off: up = dn = 0) and the counter (its clock fbhf static, its
* enable low). Nothing of the pfd and the counter moves, and the one input of theirs that does,
* the pfd's ref pin on refo, keeps its own gate. Each view holds its outputs at the level of its
* off state; their static draw, with the lock detector's back end's (88 uA of vdd in all at typ,
* 0.105 mW), is left out of the bench's power_mw (notes/loop-views.md).
*   pfd:      the ref pin's own gate (the nand2 that gates ref with en, off: its output high), up
*             and dn low through 10 kohm as the pfd's reset holds them with en = 0
*   fcount:   c9..c0 low through 10 kohm (they drive the 5 fF of the logic's pins in the deck)
.subckt pfd_off vdd vss ref fb en up dn
xrfi refb ref en vdd vss sg13g2_nand2_1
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
