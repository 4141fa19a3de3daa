# The oscillator bench's points made short: 0.8 ns from a current pulse, the sampler's hold counted

**What was wanted.** The sign-off must fit 200 CPU-minutes, and the oscillator bench (35 to 38
points of 3 ns at 1 ps on the tank's real loads) cost about 15 CPU-minutes a corner when its
header was written (877 / 791 / 948 s at typ / slow / fast), and the model bench runs the same
deck again. The aim: at most 4 CPU-minutes a corner, with the same corners, transistors, loads,
points' vctl rule and figures.

**What the 3 ns deck spends its time on.** A point of the former deck (a kick of 0.1 V on one
base of the core, window 1-3 ns) grows its swing from 0.1 to 1.0 V in the first 0.6 ns and
reads one whole reference period (both sampler edges). A 3 ns point at typ band 8, 0.7049 V
(benches/vco/osc_dev.sh, build/dev/wave-typ) cost 47 s of CPU on the loaded machine, 1.6 s of it
the operating point; the transient's cost is in proportion to its steps (3.4 Newton iterations a
1 ps step, 75 % of the time in the device models). So a point of about 0.7 to 0.8 ns is what
4 minutes allow.

**Starts that were tried** (development runs in build/dev, band 8 at typ unless named; each
"f" is the count of rising zero crossings in the window, as the bench counts them):

| start | what it leaves | 10 cycles from 0.15 ns vs the 3 ns deck's 15.9481 GHz |
|---|---|---|
| .ic of tp/tn at vddh +/- 45 mV (26 mA in each coil half, a zero crossing of a full swing) | every capacitor that couples the tank to a node of its own charged by 45 mV: the varactor gates 65 mV apart, decaying over 2.9 ns | -7.3 MHz (hA); local Kvco of band 8 2.6 % low (pI-b8) |
| the same, 12 mV or 6 mV (a smaller swing that grows) | the gates still 30 to 45 mV apart | -16 / -21 MHz (hJ, hK) |
| the same plus .ic of the gates and bases (typ values) | better, but values that hold at one corner only | -4.6 MHz (hB) |
| current pulse 24 mA x 10 ps into the tank, operating point as it is | gates balanced within 1 mV after 0.25 ns | -8.0 MHz (hP1); Kvco -0.9 % (pP-b8) |

The rest of the gap is what settles for ns after any start: with all nodes saved
(build/dev/allA-typ, allP-typ against allR-typ, the 3 ns deck at 2.7-2.95 ns) the largest
drifts are in the divider (div2's outputs rose 50 mV in common mode and its bias node ib_div
fell 22 mV between 0.15 and 0.55 ns), the sampler's sp/sn, the bank cells' off nodes and the
transistors' self-heating (thermal time constant of the core's npn13G2, Nx = 2: 5 ns). The former
deck's kick also left the core's two transistors at 28 K and 9 K of self-heating at 2.8 ns (its
operating point put the whole tail in one of them); the pulse start leaves both near 20 K.

**The sampler's state.** In the 3 ns deck the cycles of the hold (after a rising reference edge)
read 15.9488 GHz, those of the track 15.9456 GHz and the period 15.9481 GHz (build/dev/wave-typ,
per-cycle periods): each edge advances the phase by about 0.08 to 0.11 ps, together about
+1.5 MHz on the period's mean. About 10 cycles (0.55 to 0.71 ns) can hold one of the two edges,
which lie 1 ns apart, and would weigh it 1.4 to 1.8 times too much, so a point holds no edge:

| sampler in the window | errors at typ band 8 (0.25 / 0.7622 / 0.8622 / 0.95 V), MHz | local Kvco | errors at fast band 12 (0.25 / 0.6578 / 0.7578 / 0.95 V) | local Kvco |
|---|---|---|---|---|
| hold from the operating point (reference high; window 0.1-0.7 ns) | -7.7 / -10.0 / -10.4 / -10.3 | -0.9 % | -14.0 / -9.6 / -10.0 / -11.7 | -0.7 % |
| track from the operating point (reference low; 0.1-0.7 ns) | -9.7 / -12.2 / -12.6 / -12.5 | -0.9 % | -15.7 / -11.4 / -11.9 / -13.6 | -0.9 % |
| hold after the sampler's own edge (reference rising at t = 0; 0.3-0.8 ns) | +0.1 / -3.4 / -3.1 / -2.3 | +0.7 % | -3.8 / -2.2 / -3.6 / -5.2 | -2.4 % |

(runs pP-b8-typ, hT-b8-typ, gT-b8-typ, fP-b12-fast, hF-b12-fast, gF-b12-fast against
full-b8-typ and full-b12-fast, the former deck restricted to the band by the model bench's sed,
benches/vco/osc_bands.sh; the Kvco is the secant over the two points 0.1 V apart near 16 GHz.)
The hold from the operating point also failed to find an operating point at typ code 7,
0.4656 V (NaN in the core's self-heating, in the signoff run build/v2/osc-typ; with the reference
low the same point converged, build/dev/op7k-typ). The bench takes the hold after the sampler's
own edge: its frequencies lie within 0.033 % of the 3 ns deck's, and its Kvco agrees at typ;
at fast band 12 the hold's own slope is 2.4 % below the period's (the track half and the edges'
kicks, which the window leaves out, add that much there).

**Operating point.** With the reference low the operating point still failed once, at slow
code 2, 0.25 V (a signoff run of commit c7cc69c, stopped then; the point alone failed too,
build/dev/op2a-slow): a nodeset of div2's four outputs at vddh - 0.2 V (their symmetric state,
which the converged operating point has: 2.2997 V at typ, build/dev/names) let it converge
(op2b-slow), and with it the operating point of every code at 0.25, 0.4656, 0.5, 0.6,
0.7, 0.8 and 0.95 V converged at typ and slow (build/dev/opsweep-typ, opsweep-slow: 112 each).

**The check.** Band 8 at typ (one of the two bands that reach 16 GHz there; band 7, the one
nearest 0.6 V, is compared with the baseline's own points below), band 4 at slow and band 12 at fast, the
short deck's points at the full deck's own vctl values (build/dev/gT-b8-typ, gS-b4-slow,
gF-b12-fast against full-b8-typ, full-b4-slow, full-b12-fast):

| corner, band | vctl V | 3 ns deck GHz | short deck GHz | difference |
|---|---|---|---|---|
| typ, 8 | 0.25 | 15.6850 | 15.6851 | +0.1 MHz |
| | 0.7622 | 15.9839 | 15.9805 | -3.4 MHz (-0.021 %) |
| | 0.8622 | 16.0295 | 16.0264 | -3.1 MHz |
| | 0.95 | 16.0452 | 16.0429 | -2.3 MHz |
| | Kvco 0.7622-0.8622 | 456 MHz/V | 459 MHz/V | +0.7 % |
| slow, 4 | 0.25 | 15.7345 | 15.7344 | -0.1 MHz |
| | 0.6709 | 15.9974 | 15.9929 | -4.5 MHz |
| | 0.6906 | 16.0091 | 16.0045 | -4.6 MHz (-0.029 %) |
| | 0.7906 | 16.0552 | 16.0509 | -4.3 MHz |
| | 0.95 | 16.0783 | 16.0752 | -3.1 MHz |
| | Kvco 0.6906-0.7906 | 461 MHz/V | 464 MHz/V | +0.7 % |
| fast, 12 | 0.25 | 15.8002 | 15.7964 | -3.8 MHz |
| | 0.6578 | 15.9783 | 15.9761 | -2.2 MHz |
| | 0.7578 | 16.0370 | 16.0334 | -3.6 MHz |
| | 0.95 | 16.1432 | 16.1380 | -5.2 MHz (-0.032 %) |
| | Kvco 0.6578-0.7578 | 587 MHz/V | 573 MHz/V | -2.4 % |

So the frequencies agree within 0.033 % (the aim: 0.1 %) and Kvco within 0.7 % at typ and slow
(the aim: 2 %); at fast band 12 Kvco reads 2.4 % low, a little over the aim. There the hold's
own slope is lower than the period's (the per-cycle periods of 1.2 ns runs at 0.6578 and
0.7578 V, build/dev/wg1-fast, wg2-fast: 570 MHz/V in every 4-cycle bin from 0.24 to 1.0 ns,
so a longer hold would not mend it), while the hold from the operating point (-0.7 %) and the
track (-0.9 %) came closer but read 10 to 16 MHz low and, the first, failed an operating point.
The amplitudes read 0.6 to 1.3 % higher than the 3 ns deck's (its window came later in the
swing's slow settling).


**The corners.** `signoff sim signoff/sspll.toml osc --corner C -j 1 --out build/osc-C` of the
final deck against the baseline runs of the former deck (the baseline's runs/osc-C, the same
commit's circuits, which stopped at the bench's 60-minute time-out after 17 to 19 of their
points on a machine loaded to 17 to 19 on 8 cores):

| figure | typ 3 ns / short | slow 3 ns / short | fast 3 ns / short |
|---|---|---|---|
| f_high_ghz (band 0, 0.95 V) | 17.5381 / 17.5359 | 16.8805 / 16.8759 | 18.1999 / 18.1954 |
| band edges of codes 0-8 (17, 14, 17 points) | -2.2 to +3.3 MHz | -4.6 to +0.7 MHz | -4.5 to +1.9 MHz |
| f_low_ghz (band 15, 0.25 V) | 14.7059 / 14.7043 | 14.0791 / 14.0783 | 15.4085 / 15.4046 |
| overlap_mhz (bands 14, 15) | 165.4 / 163.9 | 114.6 / 113.0 | 189.4 / 188.4 |
| codes 14 and 15, edges | -2.4 to -0.9 MHz | -2.9 to -0.8 MHz | -5.1 to -3.9 MHz |
| band 7 typ, 3 slow: segment Kvco | 655 / 646 MHz/V (0.4501-0.5501 / 0.4506-0.5506 V) | band 3: 625 / 620 (0.3202-0.4202 / 0.3208-0.4208) | - |
| vctl16 of that band | 0.5412 / 0.5410 V | 0.3984 / 0.3987 V | - |

The former deck's codes 14 and 15 come from its band-restricted runs build/dev/full-b1415-typ,
-slow and -fast (the baseline stopped before them). The
former deck's vctl16 and Kvco of the bands it reached are computed from its points as
sspll-measure does (the crossing on the straddling segment and its slope). vctl16 of band 4 at
slow moved from 0.6753 to 0.6829 V (its 3 ns points 0.6709/0.6906 V, 20 mV apart, 594 MHz/V;
the short deck's 0.6793/0.6955 V, 580 MHz/V), of band 12 at fast from 0.6948 (full-b12-fast)
to 0.6995 V, of band 8 at typ from 0.7975 (full-b8-typ) to 0.8046 V: the error over the local
Kvco, 3 to 5 MHz over 450 to 590 MHz/V.


**CPU.** CPU seconds (user + sys of the whole run, `/usr/bin/time`), on a machine shared by
several sessions (load 8 to 19 on 8 cores, which moved a run's CPU time by up to a half):

| run | points | CPU s | s a point |
|---|---|---|---|
| former deck, band 8 typ (build/dev/full-b8-typ) | 4 | 184.8 | 46.2 |
| former deck, band 4 slow (full-b4-slow) | 5 | 239.0 | 47.8 |
| former deck, band 12 fast (full-b12-fast) | 4 | 205.0 | 51.3 |
| former deck, bands 14-15 typ (full-b1415-typ) | 4 | 166.5 | 41.6 |
| former deck, signoff baseline typ / slow / fast (the baseline's runs/, nice 15, stopped at 60 min) | 17-19 each | 927.5 / 917.6 / 937.6 | about 48 |
| short deck, band 8 typ (gT-b8-typ) | 4 | 46.9 | 11.7 |
| short deck, band 4 slow (gS-b4-slow) | 5 | 84.8 | 17.0 |
| short deck, band 12 fast (gF-b12-fast) | 4 | 55.9 | 14.0 |
| short deck, band 4 slow, without / with noopiter (nA-slow, nB-slow) | 3 | 53.6 / 48.5 | 17.9 / 16.2 |
| signoff typ / slow / fast, commit 60792b5 (build/v3/osc-typ, -slow, build/v4/osc-fast) | 36 / 37 / 36 | 496.4 / 585.2 / 705.2 | 13.8 / 15.8 / 19.6 |
| signoff typ / slow / fast, commit a500608 (build/osc-typ, -slow, -fast) | 36 / 37 / 36 | 548.0 / 642.5 / 808.0 | 15.2 / 17.4 / 22.4 |

So a point costs a quarter (typ, fast) to a third (slow) of a 3 ns point in the development
runs (each band with both decks, within the same hour or two): the transient is 0.27 of its length, and the operating point, which every point reaches
only by gmin stepping (2.3 s at typ, 4.4 s at slow on this machine: build/dev/opsweep-typ,
-slow, 112 operating points each), is the rest; noopiter, which starts there, saved 10 % at
slow. The signoff runs of the final deck read 32 to 47 % of the former deck's 48 s a point
(its baseline runs of the same hour), since the machine's other work took more of each CPU
second while they ran (the fast run shared the machine with two more of these runs): the same
deck's figures were identical in every run, its CPU time was not. On the former runs' machine
(877 / 791 / 948 s a corner, header of the former deck) the development ratios come to about
220 s at typ, 250 to 285 s at slow and 260 s at fast: the aim of 4 minutes is met at typ and
missed by a tenth at fast and up to a fifth at slow, where the operating points weigh most. The operating point is
the next cost to cut: every point's gmin stepping, and a deck that reached the direct Newton
solution (nodesets of more nodes) would leave about 0.27 of the former cost.

**Later: the model keeps the full-period points.** With its 16 band tables from these short points
the bench `model` read lock_us 4.291 and bw_mhz 52.27 at fast, past their limits; the model's tables
now come from the former 3 ns deck, kept as benches/params/bands.sp, and only the oscillator bench
runs the short points (notes/model-band-tables.md).
