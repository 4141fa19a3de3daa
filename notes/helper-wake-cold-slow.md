# helper wake: at slow and 0 C fb's first rising edge comes 28 ns after fll_en

What was found (benches/hdiv4/hdiv4_wake.sh, the helper chain div2 -> hdiv4 -> cml2cmos -> tspc4
from a 16 GHz drive, fll_en rising through a kit buffer; run build/wake/slow-i2-t0-p0, slow
process and supply at 0 C, a 50 ns run): hdiv4's output swings from about 11 ns after fll_en
(0.26 V differential at 11 ns, 0.39 V by 17 ns), cml2cmos's output gives its first edges (fbhf 13.6 ns, fb falls at
14.0 ns) and then sits at vdd from about 14 to 24 ns after fll_en, and only then starts to swing;
fb's first rising edge comes 28.0 ns after fll_en, regular from there. At typ it is 9.1 ns, at slow
and 100 C 14.5 ns, at fast and 0 C 6.8 ns; 6.0 to 28.0 ns over the eleven runs (hdiv4.spice has
the whole table).

Cause (from the waveforms; cml2cmos's internal nodes were not saved in these runs): cml2cmos's two
AC-coupled self-biased inverter stages start with their gates pulled to vdd (its en = 0 state)
and must settle to their trip points through the rhigh feedback resistors; hdiv4's outputs also
step down in common mode as its tails turn on. Near the trip point each stage's gain multiplies
its gate-drain capacitance, and at slow and 0 C the feedback resistor is at its highest, so the
last stage's input stays off its trip point for about 10 ns.

What it means: the band search's assumed wait of 0 to 12 ns for fb's first edges after fll_en
is not met at slow and 0 C; the loop model's start delay (fb_start_delay, 4 ns today) needs a range of about
6 to 28 ns, and the band search's wait before cnt_clr needs at least 28 ns plus margin (or a check
of fbhf). cml2cmos is unchanged here; a fix there would bias its gates at
the trip point while en = 0 (a reset to the self-biased point instead of vdd).

A symmetric run (the deck before its stage-2 imbalance, run build/wake/slow-t0-p0) gave no second
fb rising edge in 30 ns at the same corner; with the symmetric stage 2 the typ figure was the same
(9.15 against 9.14 ns), and at slow and 100 C the first edge came earlier but off the steady grid
by 0.98 ns (11.8 against 14.5 ns): the latches' offsets change the first edges at slow.
