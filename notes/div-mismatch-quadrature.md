# div2 / cmlbuf: quadrature error under mismatch misses the 2 degree limit at slow

## 1. First sizing: six hand samples

What was run: the first benches/div.sp (cml2cmos loads) at typ with the kit's mismatch sections
for npn13G2, rppd and cap_cmim (hbt_typ_mismatch, res_typ_mismatch, cap_typ_mismatch; MOS devices
of the bias block and the cml2cmos nominal), six fixed seeds (ngspice rndseed 1-6), run folders
build/sim/div/mm-typ-s1 ... s6. A hand experiment, not the sign-off run.

| seed | quad_err_deg | duty_pct | same seed, every m copy a separate instance: quad / duty |
|---|---|---|---|
| 1 | 1.18 | 50.30 | 1.15 / 49.66 |
| 2 | 0.99 | 50.26 | 0.86 / 50.10 |
| 3 | 1.04 | 49.75 | 0.44 / 50.18 |
| 4 | 1.84 | 50.40 | 1.92 / 50.16 |
| 5 | 1.90 | 49.62 | 0.27 / 50.04 |
| 6 | 1.13 | 50.27 | 0.28 / 49.95 |

The kit's npn13G2 mismatch is one area draw per instance, agauss(1, 0.1), whatever Nx or m is:
only separate instances average.

## 2. What sets the spread: one-sigma sensitivity of every device

What was run: a design experiment outside the project's benches (a script and run decks under
build/h3-div: sens0, ev-*; not committed). The kit's mismatch library was copied with the area
factor of npn13G2 made an instance parameter (and, for one experiment, split into its saturation
current, capacitance and resistance parts) and the rppd sheet draw made one too. With nominal
devices otherwise, each npn13G2 instance of div2 and of each cmlbuf got +10 % area (one sigma)
and each rppd +1 sigma of its sheet draw, in turn, in the div bench at typ; the four spacings
(I rise -> Q rise -> I fall -> Q fall -> I rise) were read from the waveforms. By symmetry
(I and Q, p and n, master and slave) one instance of each group gives the whole group. The
spacing variance of the first sizing, with the rppd draw scaled to its whole sigma
(1.05 % at 2 x 1.2 um from 200 instances in one run), was 0.80 deg^2 (0.90 deg rms), of which:

| devices | deg per sigma (largest spacing) | share of the variance |
|---|---|---|
| cmlbuf input pairs (m=2, one draw a side) | 0.45, one edge only | 50 % |
| div2 hold pairs xqm3/4, xqs3/4 | 0.20, both edges of the phase | 17 % |
| div2 tails xqm7, xqs7 (Nx=2 m=8, one draw) | 0.21 | 11 % |
| cmlbuf tails (Nx=2 m=6, one draw) | 0.18 | 8 % |
| cmlbuf loads, div2 loads (rppd 2 x 1, 2 x 1.2 um) | 0.16 a sheet sigma | 6 % each |
| div2 track pairs, clock pairs, bias and vcm string | below 0.09 | 2 % |

The buffer pair's term is its saturation current (82 % of it with only `is` and the other
current parameters moved), not its capacitance; the hold pair's is its capacitance on the latch
output nodes (a 10 % capacitance change alone gives 0.25 deg). The hdiv4 input followers move
the phases by 0.02 deg per sigma (bootstrapped bases).

## 3. Sizing attempts

1. Split everything (build/h3-div/cand1): hold pairs two instances a side, cmlbuf input pair
   four instances a side, tails 4 x Nx=4 (div2) and 3 x Nx=4 (cmlbuf), loads four times the area.
   `signoff sim` with 20 samples at typ, cml2cmos loads (build/h3-div/mc-cand1-typ): worst
   2.04 deg, a miss. Cause: two hold instances a side add capacitance as fast as they average it
   (0.16 deg per instance: a larger variance than one), and four buffer instances a side load
   div2 and lower the current density, so one instance still moves an edge by 0.17 deg (0.26
   deg^2 for the group, against 0.21 for two instances).
2. Other buffer variants, sensitivity only (hdiv4 loads): emitter degeneration 2 x 50 ohm
   (rppd 4 x 0.5 um; 0.57 deg^2 for the group against 0.40 for the first sizing), m=3 with the
   tail and loads of the earlier 2.6 mA sizing (0.60), emitter followers ahead of the pair (pair
   0.47 and followers 0.22), about 1.4 mA (tail m=4) with one, two or three instances a side
   (0.25, 0.21, 0.28), tail two Nx=2 instances (0.18). None is below 0.18.
3. Lower div2 load (150 ohm) at the same current: hold pairs 0.12, buffer pairs 0.24 deg^2
   (the swing falls 9 %); with the tail resistors cut to 25 ohm for more current (build/h3-div/D1, F1),
   hold 0.12, buffer 0.20, 20 samples at typ worst 1.87 deg (build/h3-div/mc-F1-typ), but the tank
   load grows by 0.6 fF a side (nominal) and div2's current by 13 % (5.22 against 4.60 mA in
   sample 1): not taken, since the loop's presets are made on the present tank load and it is
   no better: 20 samples at slow (build/h3-div/mc-F1-slow) give 2.747 deg, 3 over 2, against
   2.647 for the sizing taken.
4. Taken (circuits/div2.spice, circuits/cmlbuf.spice): hold pairs and track pairs single as
   before; div2 tails 4 x Nx=4 a latch, cmlbuf input pair 2 x Nx=1 a side, cmlbuf tail 3 x Nx=4,
   all loads four times the area at the same resistance. Spacing variance from the sensitivities
   0.44 deg^2 (0.66 deg rms): buffer pairs 0.20, hold pairs 0.15, the rest 0.09. npn13G2 instances:
   div2 16 -> 22, each cmlbuf 4 -> 8; tank load 24.48 fF a side at typ (24.46 before).

## 4. The sign-off mismatch run

What was run: `signoff sim signoff/sspll.toml div --corner C -j 3 --out build/h3-div/signoff-div-C`
for C = typ, slow, fast: the rows' 20 samples, signoff's _mismatch sections of every kit library
(MOS included) with `.option seed=1 ... 20`, the final bench with hdiv4 loads.

| corner | worst quad_err_deg (sample) | rms of the four spacings | duty_pct range | nominal quad_err_deg |
|---|---|---|---|---|
| typ | 1.923 (14) | 0.72 | 49.74 - 50.31 | 0.030 |
| slow | 2.647 (14); 2.368 (16) and 2.134 (6) also over 2 | 0.91 | 49.63 - 50.46 | 0.341 |
| fast | 1.609 (2) | 0.63 | 49.80 - 50.24 | 0.164 |

What fails: quadrature at slow, 3 of 20 samples over 2 deg (worst 2.647, sample 14, which is also
the worst at typ). Duty is met at every corner with more than 2.5 points of margin.

Cause: the spread is about 25 % wider at slow than at typ (slower edges), and the nominal error
is largest there: 0.34 deg with Q early, against 0.03 at typ and 0.16 with Q late at fast. The
nominal error comes from the helper's loads (the first bench, with two running cml2cmos, read
0.007 deg at slow): the hdiv4 on the I pair runs and the one on the Q pair is held off, and their
inputs load the two pairs differently (hdiv4's header gives input capacitances up to 1.3 fF a
side apart); since the sign changes between slow and fast, no fixed trim in div2 cancels it.

Not fixed yet. What is left, the buffer input pairs' saturation-current draw and the hold pairs'
capacitance draw, is not reduced by more instances (notes/div-mismatch-split.md); it needs
another topology or a faster div2 edge at the same tank load, and the helper's held-off hdiv4
should load the Q pair as the running one loads I. Not tried: a quadrature trim (the
specification defers it to the lanes).
