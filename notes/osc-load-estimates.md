# The oscillator bench's load estimates put 16 GHz in the wrong band

**What failed.** The oscillator bench loaded the tank with capacitors written before div2 and
sspd existed (15 fF for the divide-by-2 input, 10 fF for the sampler and 15 fF of wire a side).
On it, band 7 reached 16.0 GHz at 0.623 V at typ and band 4 at 0.717 V at slow (CI run of
commit 2802817), and the first closed-loop preset taken from it ran 112 MHz high
(notes/loop-preset-band.md). The bench's band, control voltage and Kvco were not the loop's.

**Cause.** The real loads are lighter than the estimates: the sampler reaches the tank through
17.9 fF coupling capacitors, div2 through 38 fF ones into a few bases, and the macro's tank wire
is 5.4 fF a side, not 15 fF. The tank then runs about 0.7 % higher at the same code and vctl.

**Fix.** benches/osc.sp now carries the loop's own loads: the real div2 with both cmlbufs into
30 fF and the two hdiv4 (both off, fll_en = 0 as in the closed-loop run), the real sspd clocked
by the real pulser from a 500 MHz reference through 50 ohm, the bias block feeding them, and the
macro's wire estimates. The pump is off (ss_en = 0) while the pulser still clocks the T&H: a
9 ns run of the same deck at typ, band 8, vctl 0.7167 V (benches/vco/osc_settle.sp, before the
hdiv4 existed, build/h4-osc/settle0-typ and settle1-typ) gave 16.0067 GHz with the pump off, and
with the pump on the pump moved vctl by 11 to 19 mV through the bench's 1 kohm and the
frequency by the Kvco times that (16.0143 to 16.0189 GHz): with ss_en = 1 a point would no
longer sit at the vctl it names, and what is left after that shift is under 1 MHz.
On the real loads, hdiv4 included (`signoff sim signoff/sspll.toml osc --corner C`, run folders
build/h4-osc/signoff-osc-typ, -slow, -fast), band 8 reaches 16 GHz at 0.705 V at typ
(655 MHz/V), band 4 at 0.589 V at slow (658 MHz/V) and band 12 at 0.597 V at fast (540 MHz/V),
where the loop's own preset runs had found 0.708, 0.588 and 0.613 V in the same bands
(benches/loop.sh). The rows hold: 14.750 / 14.118 / 15.461 GHz lowest, 17.612 / 16.950 /
18.278 GHz highest, 165.4 / 114.7 / 187.5 MHz least overlap at typ / slow / fast; the fast
corner's lowest frequency now sits 140 MHz under the specification's 15.6 GHz (it was 265 MHz
on the estimates).
