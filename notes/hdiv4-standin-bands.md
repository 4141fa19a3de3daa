# The held-off hdiv4 by a stand-in on the model's band deck (benches/params/bands.sp), not on the oscillator bench

**What was wanted.** Both oscillator decks carried two whole hdiv4 on div2's outputs (the I one,
the helper's, with en = fll_en = 0, and the Q one with en tied low), about 450 nodes of npn13G2
internals between them, for a block whose every tail is off in these decks. The bench model's
divider deck (benches/model.sp) already stands in for its held-off Q instance by its input
followers (notes/model-bench-cost.md).

**Change.** In each deck each hdiv4 was replaced by what of it the tank side sees with en low: its
two input followers (hdiv4.spice's xqa1/xqa2, collector on vddh, base on div2's output) with their
sinks (xqa3/xqa4, Nx=2 m=3, base and emitter at vss as in model.sp), the input pins' 1.7 fF and the
follower outputs' 2.6 fF of wire (hdiv4.spice's cwinp/cwinn, cwackp/cwackn), and its two output
load resistors (rppd 1 x 2.8 um to vddh), which hold outp/outn at vddh as the block does with no
tail current (the I one's outputs go on into the cml2cmos, off). At the same time each deck saves
only v(tp) and v(tn), the two nodes its control block reads (every node at every step before), and
bands.sp starts each operating point at gmin stepping (noopiter, as osc.sp already did); neither
moves the solution.

**Check** (every printed point; schematic blocks, sspd extracted; decks run by hand with the
corner's header and every leaf block, as scripts/params-by-hand writes them, by a scratch runner
in build/h-b2; the points print six digits, a step of
0.1 MHz at 16 GHz, so a slope over 0.1 V reads to about 1 MHz/V, 0.2 %, and over 5 mV to 3 %):
- bands.sp at slow, all 16 codes (build/h-b2/fin-bands-slow) against the whole blocks in the CI
  run of commit 7b3088d (tests/cases/model/params-slow.txt): 36 points, the largest difference
  0.10 MHz (one print step); the v1/v2/v3 points of codes 2 and 3 land 0.1 mV from the CI run's
  (their edges 0.1 MHz apart), and moved by the local slope they agree within 0.07 MHz. Slopes of
  segments 0.35 V or longer within 0.06 %, code 3's 0.1 V and 0.24 V ones within 0.16 %, the 0.09 V
  one of code 2 within 0.27 % (0.14 MHz over 0.09 V), the 5 mV one of code 3 (the lock segment at
  slow) 680 against 660 MHz/V, one print step: each within the print step over its length.
- bands.sp at typ, codes 6 and 7 (build/h-b2/fin-bands-typ), and at fast, codes 11 and 12
  (build/h-b2/fin-bands-fast), the codes that reach 16 GHz there, 8 points each: every point and
  every slope the same to the digit as the CI run's.
- osc.sp, the whole blocks (build/h-b2/osc-before-CORNER, the deck as committed before) against the
  stand-in (osc-after-CORNER), the same harness: at fast codes 0 to 4 (the ten points the run
  printed before it was stopped for time) within 0.1 MHz and slopes within 0.03 %; at typ codes 6,
  7 and 15 (osc-before-typ-sub, 10 points) within 0.1 MHz at the same vctl and 0.13 MHz at the
  straddle points (0.2 mV apart, moved by the local slope), slopes within 0.15 %; at slow all 35 points
  0.2 to 0.5 MHz lower with the stand-in (0.3 or 0.4 MHz on 29 of them; -13 to -30 ppm, about the
  same on every code, so the band-edge slopes, 0.7 V, agree within 0.05 %, the 0.1 V segments
  within 0.17 % and the 0.24 V one above code 3's crossing within 0.5 %), f_low 13.9805 against
  13.9808 GHz, f_high 16.7097 against 16.7102 GHz, overlap 113.5 against 113.4 MHz: past the aim
  of 0.1 MHz a point. The likely cause (not run apart): the stand-in leaves out what the block's
  follower outputs carry besides their wire (the four clock-pair bases behind each), which the
  0.8 ns points see while the nodes settle from the start; the 3 ns points read after 1 ns. So osc.sp keeps
  the whole blocks (and its points, which phase 1 of the model's tables takes too), with the
  .save line alone; bands.sp takes the stand-in.

**Cost.** On this machine (loaded with 10 to 15 runs on 8 cores, which moves a run's CPU time by a
quarter), osc.sp took about 29 s a point at slow with the whole blocks (osc-before-slow, around
07:30-07:50) and 22.6 s with the stand-in (osc-after-slow, around 06:35-06:55), at fast about 42 and 34 s
(the operating point fails both gmin steppings at fast either way, before source stepping
converges). bands.sp with the stand-in took 57 s a point at slow (2059 s for 36 points,
fin-bands-slow) against 46 s in the CI run (1620 s for 35) on another machine and load, so its own
saving was not separated from the load; the osc.sp pair suggests about a fifth.
