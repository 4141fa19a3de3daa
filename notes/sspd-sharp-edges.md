# sspd: sharp sampling edges (the sampler's gain over the corners)

- What: on the corner's real pulser at the loop's tank amplitude (the loop model's sampler
  characteristic, benches/sspd-char.sh: Kpd at lock, bracketing pair), the drawn sampler read
  2.338 / 1.503 / 4.056 uA/ps at typ / slow / fast (the clean-clone CI run of commit de78cad),
  fast / slow 2.7, slow 37 % under the row detector_gain's 2.4 uA/ps. The sign-off bench had read
  2.347 at slow because it clocked every corner with the typical pulser's edges at 1.2 V.
- Cause: the track-and-hold's factor. trkb's edge on the real pulser is 73 / 54 / 41 ps (slow /
  typ / fast): the pulser's inv_8 drives both samplers' gates and the clock wire. An edge that
  slow averages the 16 GHz tank over more than a cycle, and the slow corner's pmos switches, at a
  source-gate voltage of 0.8 V and 100 C, track slowest. An .ac of the tracking sampler (pins to
  hold node at 16 GHz) understates it: it sees only Ron C.
- How it was searched: scratch runs of benches/sspd-char.sh (the bench model's own deck, with a
  lead-in guess and a wider search window for the scratch copy only) on a parameterised copy of
  the schematic with estimated wire (5.7 fF on each hold node, 9 fF on each sampled node, as the
  drawn block's extraction), slow and fast side by side, about 150 s of CPU a run; every figure
  below is Kpd at lock, bracketing pair, with the lead-in within 2 ps of the lock point (runs
  whose lead-in lay further off read up to 10 % high and were run again).

| version | slow | fast | fast / slow |
|---|---|---|---|
| the drawn block's schematic (estimated wire) | 1.682 | 4.011 | 2.38 |
| attempt 1: the .ac's best (pmos 10 um, vcm 0.99 V, dummy pair off the hold nodes), no drivers | 1.583 | 3.578 | 2.26 |
| vcm 0.99 V alone (RD1 6 um) | 1.878 | | |
| pmos 10 um alone | 1.749 | | |
| dummy pair's gates at vcm alone | 1.665 | | |
| no hold MIM | 1.476 | | |
| tail 8 x ib alone | 1.930 | | |
| dummy hold cap 2 fF | 1.272 | | |
| attempt 2: local drivers (pmos 12 / nmos 4 um) and vcm 0.99 V | 2.380 | 4.273 | 1.80 |
| the same with drivers twice as large | 2.145 | 4.292 | 2.00 |
| drivers, pmos 10 um, drivers 24 / 8 um | 2.265 | 4.314 | 1.90 |
| drivers, vcm 0.99 V, tail 8 x ib | 2.538 | 5.513 | 2.17 |
| drivers, vcm 0.99 V, dummy pair at vcm | 2.876 | 4.913 | 1.71 |
| the same with Tp 528 / 374 ps (the pulser's rppd 19.6 um) | 3.006 | 5.231 | 1.74 |
| attempt 3, kept: drivers, vcm 0.99 V, dummy pair at vcm, tail 6 x ib | 3.352 | 5.950 | 1.78 |

  At typ the kept version reads 4.216 uA/ps (lock timing 24.64 ps), and the schematic with no
  wire at all 3.986 at slow.
- What the runs say: the edge is the lever (the local drivers alone add 40 % at slow and 6 % at
  fast), Ron C is not (wider switches load sp and hp as much as they help; the .ac's best version
  read less in the time domain, since a higher vcm lets the pmos conduct over more of a slow
  edge). Moving the dummy pair's gates off the hold nodes helps only with sharp edges. The tail
  current helps while the tail keeps its headroom: at vcm 0.85 V the slow corner's tail node sat
  at 0.15 V at 4 x ib, so vcm was raised first. A longer Tp scales every corner alike (5 %), so
  the pulser keeps its Tp.
- Why the spread stays near 1.8: the loop's own tank swings 1.013 V at slow against 1.263 V at
  fast (the oscillator's amplitude, 1.25 of the spread) and the slow corner's switches still track
  worse; Tp, longer at slow (502 against 349 ps), takes back part of it. A spread of 1.5 needs a
  detector whose gain does not follow the tank's amplitude (a limiting buffer between the tank and
  the sampler, as the published design has) or the loop gain's own calibration.
- On the drawn block (layout/sspd.py redrawn with the drivers between the halves, extracted,
  capacitance only; the same scratch runs of benches/sspd-char.sh at the corners' loop settings,
  lead-in within 0.1 ps of the lock point): 4.380 / 3.254 / 6.548 uA/ps at typ / slow / fast
  (fast / slow 2.01), lock timing 24.66 / 29.04 / 41.35 ps; the sign-off bench sspd on its own
  pulser read 4.784 / 3.382 / 7.346 (2.17).
- Attempt 4, on the spread, kept: Tp from gate delays. The pulser's pulse width came mostly from an
  rppd x cap_cmim delay (Tp 500 / 349 ps at slow / fast). Eight inv_1 in the pulse's delay path
  and 3 um of rppd make it 613 / 307 ps, longest where the track-and-hold gives least (scratch runs
  on the drawn block, the walk's 1.25 ps steps near lock):

  | pulse delay line | Tp slow / fast | slow | fast | fast / slow |
  |---|---|---|---|---|
  | rppd 17 um (before) | 502 / 349 ps | 3.212 | 6.733 | 2.10 |
  | 4 x inv_1, rppd 10 um | 561 / 339 ps | 3.476 | 6.559 | 1.89 |
  | 6 x inv_1, rppd 6 um | 576 / 315 ps | 3.555 | 6.182 | 1.74 |
  | 8 x inv_1, rppd 3 um (kept) | 614 / 308 ps | 3.742 | 6.071 | 1.62 |
  | 10 x inv_1, rppd 1 um | 671 / 323 ps | 4.012 | 6.317 | 1.57 |

  Ten inverters left only 97 ps between the pulse's end and the hold's at slow; eight leave 156 ps
  (benches/pulser/pulser_timing.sp). The row's own figures on this version are the sign-off
  bench's and the bench model's (README's results table).
- Then the sink mirror 1:1 (N2 4 um): at 6 x ib its former trim left the pump's null 1.7 / 1.9 /
  0.5 ps before the held difference's zero, on which the lock detector's window is centred (its
  parameter deck, scratch). On the version kept (drawn, the pulser's chain, N2 4 um, the lock
  detector's drivers among the clock loads; scratch runs of 2026-12-22): the characteristic
  4.890 / 3.954 / 6.314 uA/ps (fast / slow 1.60), the sign-off bench sspd on its own pulser 5.032 /
  3.974 / 6.846 (1.72), the two within 2.9 / 0.5 / 8.4 %.
- Fix kept: circuits/sspd.spice (its header gives the sizes' reasons); the lock detector's replica
  follows (circuits/lockdet.spice); the drawn block and the figures on its extraction:
  notes/sspd-layout-sharp-edges.md and README's results table.
