# ksens: the loop-gain sensor's design, what was tried and what failed

The sensor (circuits/ksens.spice) is a gated ring of kit cells whose frequency fcount counts at
start-up over 32 cycles of 8 ns; the logic maps the count to the filter's trim code. Its frequency
at ck (the gate's output, fcount's clk pin) had to stay in about 1.0 to 2.0 GHz over typ / slow /
fast. All figures below are schematic, trap, the corner's kit sections; run folders under
build/x/hb2/.

## Stage count: neither bare ring fitted

The ring's spread over the corners is set by the cells, not by the stage count: slow / fast ran at
0.713 / 1.36 of typ for every ring tried. For 1.0 GHz at slow and 2.0 GHz at fast both, typ must
then sit between 1.40 and 1.46 GHz: a window of 4 %.

- nand2_1 + 12 inv_1, no wire (explore/r12-*): 0.971 / 1.361 / 1.856 GHz (slow / typ / fast).
  Failed: under 1.0 GHz at slow.
- nand2_1 + 10 inv_1, no wire (explore/r10-*): 1.135 / 1.591 / 2.168 GHz. Failed: over 2.0 GHz at
  fast (fcount would still count it, its stage 0's limit at fast is far above, but it is outside
  the range asked for).
- Fix: nand2_1 + 10 inv_1 with the block's wire estimate (3 um of Metal1 a link, 0.5 fF; 1 fF on the
  tap r9): 1.036 / 1.452 / 1.976 GHz (params deck, benches/params/ksens.sp). The wire estimate alone
  trims typ into the window, so no longer device (the kit's cells have one length) and no added
  capacitor. The window's margin is about 2 % at each end, and it rests on a guessed wire: a drawn
  ring runs slower (known-here: 0.45 to 0.8 of the schematic for the project's own rings), so slow
  may fall under 1.0 GHz once drawn. That costs resolution only (about 0.8 % a count at 1 GHz); the
  count table must then be set from the drawn block's counts.

## Tracking the detector's gain

The detector's gain reads 0.79 / 1.36 of typ at slow / fast; the ring gives 0.713 / 1.360. The fast
corner matches; at slow the ring falls about 10 % further (100 C slows the cells more than the
detector). Nothing in a ring of kit cells moves that ratio much (both rings tried gave the same
ratios), and the logic uses a table, not a proportion, so the counts only need to stay apart:
133 / 186 / 253 at slow / typ / fast, against a mismatch sigma of 0.77 % (about 1.4 counts at typ).

## The bench's first draft: ck stuck high

The first run of benches/ksens/ksens.sp counted 0. Cause: fbhf's pulse source rested at vdd
(pulse(vdd 0 ...)), so after the two inverters of the helper's output stage fbhf stood high, and ck =
fbhf OR ring stood high; the first ck rise after 20 ns came from the helper's burst at the end.
Fix: the source rests at 0 (fbhf low while the sensor runs, as cml2cmos's out is with fll_en = 0).

## ngspice control block

- `tran 10p {tstop}` in .control: parameters are not evaluated there. Fix: literal times.
- `(q0 > vh)` in a `let`: `>` is an output redirect in the control language ("ambiguous output
  redirect"). Fix: `gt`.

## Step: larger steps read the ring low

The ring (ck into a tspc2) at typ, fixed steps (explore/s*): 2 ps 1.4603 GHz, 5 ps 1.4584
(-0.13 %), 10 ps 1.4520 (-0.56 %), 20 ps 1.4282 (-2.2 %), 40 ps and 100 ps 1.2925 (-11 %: at a
large step limit ngspice's own step control takes steps too long for the edges). Gear at 10 ps
1.4303 (-2.1 %), gear at 20 ps 1.3812; trap with trtol = 1 and a 50 ps limit 1.4395 (-1.4 %), with
trtol = 2 1.3337. Chosen: trap at a fixed 10 ps (50 steps a cycle at 2 GHz, the project's rule for
frequency), in the bench, the mismatch deck and the params deck alike, so that the model's count
(from ksens_f) and the bench's agree; the figures read about 0.56 % (one count) under a 2 ps step.

## Cost: the count bench is not a few tens of CPU-s

The bench with the real fcount over the 256 ns gate costs 250 to 300 CPU-s a corner (27,420
steps of 10 ps). Cause: fcount's ~400 MOS (twelve flops) cost about 10 ms a step; the sensor with a
tspc2 as its load costs about 1 ms a step. The gate's length is the logic's (KW = 32), and a 20 ps
step halves the cost but reads the ring 2.2 % low. Not fixed: the mismatch samples go to the short
deck (benches/ksens/ksens-mc.sp: 25 ns, the tspc2 that fcount's clk pin holds, 3 to 6 CPU-s a
sample; its nominal frequency equals the bench's to 0.0001 GHz at each corner), and the count bench
runs once a corner.
