# The loop-gain calibration: a sensor, a trim and a table, and the bandwidth over corners and references

- What: the loop's bandwidth is Kpd x R1 x Kvco to first order, and all three move with process,
  supply and temperature. In the clean-clone CI run of commit 72cbd79 (no calibration, R1 1288 ohm
  at typ) the bench model read 40.86 / 32.81 / 43.59 MHz at typ / slow / fast at the band of the
  500 MHz cold start, PM 61 degrees: inside the specification's 30 to 50 MHz, but slow 2.8 MHz
  from its edge and outside the design's own target of 35 to 45 MHz.
- The design (circuits/ksens.spice, circuits/ktrim.spice, rtl/sspll_ctrl.sv's "The gain
  calibration"): while the bias settles (BIAS, 40 clk125 cycles, nothing else to do) the logic
  runs a gated ring of kit cells (ksens) on fcount's clock pin and counts it for 32 cycles; the
  count's interval in a table of seven thresholds gives a 3-bit code, which switches the segments
  of a binary rppd ladder (ktrim) in series with the filter's C1 at its cold plate. The ladder sits
  at C1's cold end, where the switches see 0 V DC: full gate drive, no DC across them, no leakage
  into vctl. R1 + ktrim = 1000 + 90 x code ohm at typ; the sensor's count is 133 / 186 / 253 at
  slow / typ / fast at 500 MHz. The calibration costs no lock time: BIAS was already 40 cycles.
- Why R1 and not the pump's current: R1 scales the loop gain without touching the sampler's
  charge per reference edge, so the 500 MHz ripple stays where C2 puts it (the filter's |Z| at
  500 MHz is 52.1 dB ohm at code 0 and 52.6 at code 7: arithmetic on its R, C1 and C2 at typ); a
  larger R1 costs phase margin through the pole R1 C2 (slow at
  R1 1811 ohm read 56.3 degrees in the model against 61.1 at 1431).

## Attempts, each run recorded (bench model, `signoff sim signoff/sspll.toml model --corner C`, scratch runs of 2026-12-22; the open loop at each reference by `sspll-model openloop --fref F --band B --code C` on that run's parameter file)

| attempt | table (codes at slow / typ / fast) | band tables | 500 MHz bw (typ / slow / fast) | over the reference range |
|---|---|---|---|---|
| none (CI run of commit 72cbd79) | R1 fixed | edges only, 3 ns points at the lock bands | 40.86 / 32.81 / 43.59 MHz | not measured |
| 1 | monotone, 6 / 3 / 2 | edges and 0.6 V | 40.29 / 40.06 / 31.51 MHz | typ 27.9 to 40.8, fast 28.8 to 39.2 MHz |
| 2 | the same | five points a band (0.25, 0.45, 0.6, 0.75, 0.95 V) | 40.29 / 40.06 / 31.51 MHz | typ 38.4 to 41.5, slow 37.0 to 42.9, fast 31.5 to 40.8 MHz |
| 3 | a look-up table, 6 / 3 / 4 | five points a band | 40.29 / 40.06 / 35.67 MHz | typ 38.4 to 41.5, slow 37.0 to 42.9, fast 35.7 to 46.3 MHz |

Attempt 3's figures are those of the bench model at fast run again with the table (`signoff sim`,
scratch) and, to the printed digit, of the clean-clone CI run of commit aafe562 (rows bandwidth,
bandwidth_target, bandwidth_range_low and _high, phase_margin_target and phase_margin_range, all
met; PM 60.90 / 56.66 / 62.53 degrees at 500 MHz, at least 60.66 / 55.28 / 60.75 over the range).
The loop on transistors with the codes 3 / 6 / 4 in the same run: lock 6.58 / 4.73 / 1.74 ppm
(6.75 / 1.93 / 1.79 before), spur -47.37 / -44.22 / -47.60 dBc (-47.27 / -44.18 / -47.59), jitter
0.110 / 0.110 / 0.109 ps (0.110 / 0.107 / 0.108): slow's lock figure rose with its larger R1 and
stays a quarter of the 20 ppm.

- Attempt 1: with the mid-rail point the band search reads each band where it holds vctl; at fast
  it now ends in band 10 (it ended in band 11 on the edges alone), whose lock point lies at
  0.43 V, where fast's varactor is flattest (467 MHz/V from its 3 ns points). The reference range
  read 27.9 MHz at typ (band 9 at 0.65 V): a band with three points has the chord from 0.6 to
  0.95 V as its slope above mid-rail, which is not the varactor's slope at the lock point.
- Attempt 2: with five points a band (0.8 ns points at 0.45 and 0.75 V, each within about 5 MHz of
  the 3 ns deck) the chords span 0.15 V about the lock points, and the spread within a corner
  fell to 1.08 / 1.16 / 1.30 times. fast at 500 MHz stayed at 31.5 MHz: band 10's slope there
  comes from its 3 ns points and is the varactor's.
- Attempt 3: fast needs a larger R1 than typ, not a smaller one: from typ to fast the sampler's gain
  rises 1.29 times, but the varactor's slope where fast's bands lock is lower (467 to 630 MHz/V
  against typ's 627 to 714) and the rppd sheet is 0.90 of typ's. The table became a look-up
  table (KC0..KC7 by interval) whose codes turn between typ and fast. Code 4 at fast puts the
  500 MHz cold start's bandwidth at 35.67 MHz (code 5: 37.77, but 49.06 MHz at 512.5 MHz, 0.9 MHz
  inside 50) and the range at 35.7 to 46.3 MHz with 60.8 degrees or more.
- Phase margin: 60.9 / 56.7 / 62.5 degrees at typ / slow / fast at 500 MHz; slow's code 6 (R1
  1694 ohm) keeps 55.3 degrees at its worst reference (502.5 MHz), against the target of 55.

## What is not covered
- The code comes from the sensor's count alone. A second input, the search's result (the kept
  band's count error at the hold voltage, which says on which side of mid-rail the loop will lock),
  was not built: with five points a band the spread over the reference range within a corner is
  1.08 / 1.16 / 1.30 times at typ / slow / fast, inside the 30 to 50 MHz at every reference, and
  the varactor's slope against vctl differs in shape between the corners (fast's is lowest below
  mid-rail: 467 to 575 MHz/V below 0.52 V against 521 to 630 above 0.54 V; typ's and slow's vary less), so a side
  correction would need a table of its own per corner class.
- The table comes from the three sign-off corners alone: a part at typ process and 100 C, or at
  fast process and 100 C, was not run; the ring follows process and supply more closely than
  temperature (the sampler's gain fell 16 % at typ and 100 C while an inverter ring ran 2 %
  slower), so such a part may take a code one step off.
- One calibration a start-up: a drift of temperature or supply after lock is not followed (a
  restart recalibrates; a loss of lock does not).
- The noise file's R1 (benches/noise/lpf_r1.sp) is at code 3, not at the calibrated code.
- The sensor and the trim are schematics with estimated wire; neither is drawn.
