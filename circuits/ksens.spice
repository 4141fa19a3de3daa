* ksens: the loop-gain sensor, a gated ring oscillator of kit standard cells whose frequency
*   fcount counts at start-up, so that the logic can pick the loop filter's trim code (rail vdd,
*   all 1.2 V CMOS). Its frequency follows the sub-sampling detector's gain over the corners
*   (figures below); the logic maps the count to the code by a table.
*
* Topology
*   ring: one sg13g2_nand2_1 (r0 = NAND(r10, en)) and ten sg13g2_inv_1 in a chain (r1 .. r10),
*     r10 back to the nand: eleven inverting stages. The ring's feedback takes the nand's A input
*     (its NMOS nearest the output), en the B input (static while the ring runs).
*   stop: en = 0 holds r0 high, so the chain settles to r1 = 0, r2 = 1, ..., r9 = 0, r10 = 1:
*     static CMOS, every node driven, leakage only (figures below). en rising starts the ring at
*     once (its first edge leaves the nand one stage delay after en).
*   output: ck = OR(r9, fbhf), one sg13g2_or2_1 (A = r9, B = fbhf). r9 is the ring's tap that is
*     low while stopped, so with en = 0, ck = fbhf (the helper's clock to fcount, as before this
*     block), and with fbhf held low (the helper off, cml2cmos's out static low) ck is the ring.
*     The tap loads r9 with one or2 input beyond its inverter: the ring's one uneven node.
*   In the macro (circuits/sspll.spice): xks vdd vss sens_en fbhf fck ksens, and fcount's clk pin
*     takes fck in place of fbhf. The logic never runs both: sens_en is high only in its BIAS
*     state, while fll_en = 0.
*
* Ports (vdd 1.2 V +-5 %)
*   vdd, vss  supply
*   en   in   sens_en, from the logic's flop (a kit flop's output through the route); 1 runs the
*             ring. One nand2_1 input (B).
*   fbhf in   the helper's 2 GHz CMOS clock (cml2cmos's out, also tspc4's clk). Load: one
*             or2_1 input, 2.67 / 2.38 / 2.88 fF at typ / slow / fast (charge into the pin over a
*             rising edge at 2 GHz, a quarter period either side, over vdd, the ring stopped;
*             benches/ksens/ksens.sp); against fcount's clk pin, 4.0 / 4.4 / 5.0 fF, that the
*             helper's clock drove before this block.
*   ck   out  to fcount's clk pin (one tspc2 clock pin and 1.7 fF of wire, 4.0 to 5.0 fF,
*             fcount.spice) through 1.7 fF of wire in this block. fbhf's rise to ck's rise with the
*             ring stopped: 81 / 113 / 59 ps.
*
* Sizes and cells, with their reasons
*   Stage count: the ring's frequency at ck must stay in about 1.0 to 2.0 GHz over the corners
*     (fcount halves ck; its stage 0 holds a ck1 of 1.15 GHz at slow, i.e. ck up to 2.3 GHz, and a
*     ring under 1 GHz only costs resolution). Its spread over the corners is fixed by the cells
*     (slow / fast = 0.713 / 1.36 of typ, below), so typ must sit in 1.40 to 1.46 GHz for both
*     ends. Bare rings (no wire, hand runs build/x/hb2/explore): nand2 + 10 inv_1 1.135 / 1.591 /
*     2.168 GHz, nand2 + 12 inv_1 0.971 / 1.361 / 1.856 GHz (slow / typ / fast): the first too fast
*     at fast, the second too slow at slow. nand2 + 10 inv_1 with this block's wire estimate (0.5
*     fF a link) gives 1.036 / 1.452 / 1.976 GHz, inside at each corner. No longer device (the
*     kit's cells have one length) and no added load: the wire estimate alone puts typ inside.
*   sg13g2_inv_1, sg13g2_nand2_1: the kit's smallest, for the least current (the ring only
*     serves a count of 256 ns at start-up) and the most stage delay a stage.
*   sg13g2_or2_1: the smallest kit OR; it drives ck's 1.7 fF of wire and fcount's clk pin with
*     sharp edges (fcount counts every ring edge: count = ideal within 0.5, below).
*   Wire (guessed lengths): 3 um of Metal1 a ring link (0.5 fF; the ring folded in two rows, so
*     r10's way back to the nand is as short as the others), 1 fF on r9 (the tap's branch to the
*     or2), 10 um of Metal2 on ck (1.7 fF). An extracted ring runs slower than its schematic
*     (known-here: 0.45 to 0.8 for the project's own rings; the kit's cells carry no internal
*     parasitics here): a drawn ksens must be measured again, and its count table set from that.
*
* Figures (schematic; benches/ksens/ksens.sp at each corner, signoff sim of a scratch
* configuration with the three cells, run folders build/x/hb2/so-ksens-typ and so-ksens-sf;
* trap at a fixed 10 ps step, the bench's header says what it drives and loads):
*   corner  f at ck GHz  count  ideal   delay a stage ps  nand2 ps  inv_1 ps  I run uA  I off nA
*   typ         1.4522     186  185.89              31.3      38.5      29.0      165.3      0.69
*   slow        1.0359     133  132.59              43.9      53.8      40.6      109.5      1.20
*   fast        1.9756     253  252.87              23.0      28.9      21.2      242.9      2.21
*   f: 200 periods of ck from its first rise 10 ns into the count; count: fcount's c9..c0 after
*   cnt_en was high for 32 cycles of 8 ns (256 ns); ideal: f x 128 ns (fcount counts ck / 2);
*   delay a stage: 1 / (2 x 11 x f); nand2 (r10 -> r0) and inv_1 (r4 -> r5): the mean of the
*   rising and the falling output's delay (vdd / 2 crossings) 100 ns into the count; I run: the
*   block's supply while it runs; I off: its supply at the operating point with en = 0, fbhf low.
*   Trap's own error: the same ring (ck into a tspc2) at typ read 1.4603 / 1.4584 / 1.4520 /
*   1.4282 / 1.2925 GHz at fixed steps of 2 / 5 / 10 / 20 / 40 ps: the 10 ps figures read 0.56 %
*   low (about one count); gear at 10 ps read 2.1 % low.
*   Against the detector's gain (5.03 / 3.97 / 6.85 uA/ps typ / slow / fast: 0.79 and 1.36 of typ)
*   the ring gives 0.713 and 1.360 of typ: it follows process and supply, and falls about 10 %
*   further at slow (100 C slows the cells more than the detector). The table maps counts to codes,
*   so it needs only counts that stay apart: 133 / 186 / 253.
*   Mismatch at typ (benches/ksens/ksens-mc.sp, signoff sim --samples 20, the kit's
*   mos_tt_mismatch with .option seed=1 .. 20; build/x/hb2/so-mc20-typ): f 1.4335 to 1.4789 GHz,
*   mean 1.4540, sigma 0.0112 GHz (0.77 %); nominal 1.4523 (the same deck, no mismatch). The worst
*   samples: seed 19 +1.83 %, seed 9 -1.29 % (about +3 / -2 counts).
* Not run: the drawn block, supply ripple, en pulses that end inside a ring period (a short last
*   ck pulse when en falls: in the macro it falls after the count was read, with fcount's
*   prescaler already stopped), mismatch at slow and fast.
.subckt ksens vdd vss en fbhf ck
* the gate: r0 = NAND(r10, en); the ring's feedback r10 on A (the input nearest the output), en
* on B
xg  r0  r10 en vdd vss sg13g2_nand2_1
xi1  r1  r0 vdd vss sg13g2_inv_1
xi2  r2  r1 vdd vss sg13g2_inv_1
xi3  r3  r2 vdd vss sg13g2_inv_1
xi4  r4  r3 vdd vss sg13g2_inv_1
xi5  r5  r4 vdd vss sg13g2_inv_1
xi6  r6  r5 vdd vss sg13g2_inv_1
xi7  r7  r6 vdd vss sg13g2_inv_1
xi8  r8  r7 vdd vss sg13g2_inv_1
xi9  r9  r8 vdd vss sg13g2_inv_1
xi10 r10 r9 vdd vss sg13g2_inv_1
* the output: ck = OR(r9, fbhf); r9 is low while en = 0
xo  ck  r9 fbhf vdd vss sg13g2_or2_1
* wire: each ring link, 3 um of Metal1 at 0.17 fF/um (guessed length, the ring folded in two rows)
cw0  r0  vss 0.5f
cw1  r1  vss 0.5f
cw2  r2  vss 0.5f
cw3  r3  vss 0.5f
cw4  r4  vss 0.5f
cw5  r5  vss 0.5f
cw6  r6  vss 0.5f
cw7  r7  vss 0.5f
cw8  r8  vss 0.5f
cw9  r9  vss 1.0f
cw10 r10 vss 0.5f
* wire: ck to fcount's clk pin, 10 um of Metal2 at 0.17 fF/um (guessed length)
cwck ck vss 1.7f
.ends ksens
