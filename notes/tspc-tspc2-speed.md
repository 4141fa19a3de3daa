# tspc2: the TSPC divide-by-2 stage does not reach 8.2 GHz at the slow corner

What did not work: a Yuan-Svensson TSPC divide-by-2 (positive-edge TSPC flip-flop, inverting output
fed back to D) of sg13_lv devices at L = 0.13 um. The specification's row needs an 8 GHz phase
divided by 16 up to at least 8.2 GHz at ss, 100 C, 1.14 V.

Runs (build/sim/tspc/explore/, hand runs through scripts/sim, drive: PULSE with 25 ps edges behind
50 ohm into an N 1.5 / P 3 um inverter, load: a second stage):
- s1, s2: first sizing (clocked PMOS 1 um, stacks 0.8 um): divides up to 6 GHz at typ, fails at 7 GHz;
  divides up to 4 GHz at slow, fails at 5 GHz. Three wider variants did no better.
- rs1slow: 30 random sizings (each width drawn over a decade): none divides at 5 GHz at slow.
- g1: one-at-a-time x0.6 / x1.6 changes of 11 widths at slow: the best (P4 1.0 -> 1.6 um) divides at
  5.0 GHz and fails at 5.5 GHz; that sizing is the one in circuits/tspc2.spice.
- inv.sp: a fan-out-of-4 inverter (N 0.5 / P 1 um, L 0.13 um) takes 57 ps at typ and 80 ps at slow.

Cause: the stage's critical path in the clock-high half period is clk rising -> y falling (two stacked
NMOS) -> q3 rising (one PMOS); at slow it takes about 90 ps (waveform run w5), while 8.6 GHz leaves
58 ps. The kit's 1.2 V devices at 1.14 V and 100 C are about two times too slow for this; sizing moves
the limit by about 10%, not by a factor of two.

Fix: not found inside the TSPC topology. What the numbers point to is a first divide-by-2 (or two)
in CML (npn13G2 at vddh like div2, or an sg13_lv CML latch pair), so that the CMOS conversion and the
TSPC stages run at 4 GHz or below, where they work at every corner. That changes the block list
(cml2cmos would take a 4 GHz pair, tspc16 would become a divide-by-8), which is outside this block's
files; the row stays unmet until it is decided.

Later runs (benches/tspc2/tspc_stage.sp and benches/tspc2/tspc_range.sp, run folders build/sim/fll/tspc_stage-*,
tspc_range-*): one stage divides correctly up to 7.0 GHz typ, 5.0 GHz slow and 8.6 GHz fast (the
highest point run); cml2cmos with tspc16 divides by 16 up to 5 / 3 / 7 GHz. The helper still does
not reach 8.2 GHz at typ or slow; the row stays unmet.
