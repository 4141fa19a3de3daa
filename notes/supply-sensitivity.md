# Supply sensitivity at typ: the oscillator's pushing and the locked phase's shift

Development benches for the datasheet (benches/datasheet/; not sign-off benches, not in
signoff/*.toml). Every figure here is from ngspice on the schematic blocks with the macro's
estimated wire loads and the sampler as its **extracted layout** (build/extracted/sspd.spice,
capacitance only, taken by default by benches/vco/osc_dev.sh and benches/datasheet/lib.sh as by
scripts/loop-by-hand). Corner typ: tt / typ, vdd 1.2 V, vddh 2.5 V, 27 C. Runs of 2026-12-20
from the worktree at commit f108a61 with benches/datasheet/ as committed beside this note.

## (a) Frequency pushing at the 16 GHz point
`benches/datasheet/osc_pushing.sh typ`, run folder build/datasheet/osc-pushing-typ, 108 CPU s:
the oscillator bench's netlist on its loads (vco, coil, bias, pulser, sspd, div2, both cmlbuf
into 30 fF, both hdiv4, cml2cmos; helper off, the sampler's pump off) at the loop's typ preset,
band 8 and vctl 0.821 V (benches/corners.sh: where band 8 runs at 16.0 GHz in the loop deck at its
1.25 ps step; this deck's 1 ps step reads it 14 MHz higher), five points: nominal, then vddh and
vdd each stepped by -50 and +50 mV, one at a time. The band bits are CMOS levels of vdd and follow
its step (the logic drives them from vdd); the reference source keeps its 1.2 V. Each point from
its own operating point and the bench's kick, 3 ns at a 1 ps step; frequency as the oscillator
bench counts it (interpolated rising zero crossings of v(tp) - v(tn), (n - 1) whole periods
between the first and last), over 1 to 3 ns, one whole reference period with both of the
sampler's edges in it.

| point | vdd V | vddh V | f GHz | amplitude V |
|---|---|---|---|---|
| nominal | 1.20 | 2.50 | 16.014175 | 1.087 |
| vddh -50 mV | 1.20 | 2.45 | 16.021032 | 1.085 |
| vddh +50 mV | 1.20 | 2.55 | 16.006103 | 1.088 |
| vdd -50 mV | 1.15 | 2.50 | 16.019118 | 1.064 |
| vdd +50 mV | 1.25 | 2.50 | 16.009622 | 1.106 |

- **vddh: -149.3 MHz/V** (from -50 to +50 mV; -137.1 MHz/V below nominal, -161.5 above).
- **vdd: -95.0 MHz/V** (-98.9 below, -91.1 above). vdd reaches the oscillator through the bank's
  switch gates (band 8: b3 at vdd) and through the bias block's mirrors (the core's tail; the
  amplitude rises 2 % with +50 mV of vdd).

Checks: over the bench's own hold window (0.3 to 0.8 ns) the same run gives -146.4 and
-102.4 MHz/V; a run of 5 ns counted over 3 to 5 ns (`TSTOP=5n T0=3.0n T1=5.0n`, build/datasheet/
osc-pushing-typ-5ns, 194 CPU s) gives -149.4 and -94.3 MHz/V. The frequencies are echoed as
offsets from 16 GHz in MHz (a first run that echoed f itself, build/datasheet/
osc-pushing-typ-6digits, kept six digits, 0.1 MHz, and read -149 and -95 MHz/V).
In control voltage, with band 8's Kvco of 573 MHz/V at the loop's step (benches/corners.sh), the
loop has to move vctl by +0.26 V per V of vddh and +0.17 V per V of vdd to hold 16 GHz.

## (b) The locked phase's shift per 10 mV of each supply
`benches/datasheet/supply_phase.sh` (typ), the loop bench's closed-loop deck (benches/loop.sp
with the header, cells and levels that benches/loop.sh gives it; pump on, helper off, 1.25 ps
trap step, no reference phase step), band 8 and vctl 0.821 V from the preset. One change from the
bench: the first reference edge at 452 ps instead of 466 ps (the bench's 466 ps less the 14.1 ps
starting error it measures at typ), so that the run starts near lock (its first error here
1.27 to 1.40 ps) and leaves less of a start-up tail. Each supply steps with a 100 ps ramp midway
between two reference edges. e at each edge is the loop bench's error: the time from the
reference edge (its mid-level at the ref node) to the next rising crossing of v(tp) - v(tn),
less the lock timing of the run's last 8 cycles, wrapped (build/bin/sspll-measure loop --phase
--edges); a part's settled lock phase is the mean of e over its last 8 edges. Positive: the
output's crossing comes later after the reference edge.

Step sizes: vdd by 10 mV, since its shift (about 2 ps) stands far above the settled phase's
wander (0.05 ps over part A's last 8 edges); vddh by 50 mV, scaled to 10 mV, since its settled
shift is below that wander (its transient is not: 0.57 ps per 10 mV at its peak).

| run folder | steps | cycles (A / B / C) | CPU s |
|---|---|---|---|
| build/datasheet/supply-phase-typ | vddh +50 mV, then vdd +10 mV | 24 / 18 / 18 | 1742 |
| build/datasheet/supply-phase-typ-b | vddh +10 mV, then vdd +50 mV | 24 / 18 / 18 | 1785 |
| build/datasheet/supply-phase-typ-long | vddh +50 mV, then vdd +10 mV | 24 / 30 / 30 | 2432 |
| build/datasheet/supply-phase-typ-ref-h | vddh +50 mV alone (vdd +0) | 24 / 30 / 30 | 2461 |
| build/datasheet/supply-phase-typ-ref-0 | neither (+0, +0) | 24 / 30 / 30 | 2521 |

The means of the parts (ps, relative to each run's own last 8 cycles; wander: the largest
|e - mean| over the 8 edges; drift: the mean of their last 4 less that of their first 4):

| run | A | B | C | per 10 mV of vddh (B - A) | per 10 mV of vdd (C - B) |
|---|---|---|---|---|---|
| supply-phase-typ | 2.124 (wander 0.049, drift +0.019) | 2.919 (0.597, -0.587) | 0 (0.129, +0.147) | +0.159 | -2.919 |
| supply-phase-typ-b | 9.643 (0.049, +0.019) | 9.624 (0.148, -0.151) | 0 (0.712, +0.858) | -0.019 | -1.925 |
| supply-phase-typ-long | 1.994 (0.049, +0.019) | 1.962 (0.104, -0.107) | 0 (0.011, +0.009) | -0.007 | -1.962 |

What the first two runs showed: 18 cycles after a step are not enough. The vddh step pushes the
oscillator by about -7.5 MHz (part (a)); the filter's integrator takes it up, and the phase's
response (peak 0.57 ps per 10 mV five edges after the step) decays slowly, by about 0.85 to 0.89
a cycle, so in the first run part B was still falling 0.59 ps across its last 8 edges and its
C - B read -2.92 ps. Part A's own mean is not a fully settled phase either: the start from the
preset leaves a slow tail that peaks at edge 20 and then falls about 0.01 ps a cycle.

Taking out what runs share: two runs of the same deck that differ in one step share the start's
tail and the responses to their common steps, edge by edge and on the same time grid (the runs
agree to 0.0000 ps over the edges before their first difference), so the difference of their
per-edge timing is the response to that one step alone (benches/datasheet/phase_diff.sh).
The reference runs (ref-h: the long run without its vdd step; ref-0: no step at all):

- **vddh, 50 mV alone** = ref-h - ref-0, per 10 mV (x 0.2): +0.157 ps at the first edge after
  the step, a peak of **+0.566 ps per 10 mV** at the fifth (edge 28), then a slow decay (0.125 at
  edge 41, 0.049 at edge 53, 0.025 at edge 83). Settled figure, the mean over edges 76 to 83 (52
  to 60 cycles after the step): **+0.025 ps per 10 mV** (wander 0.0005 ps, drift -0.0005 ps
  between the halves: still creeping down, so a bound rather than a value: 0 to +0.025 ps).
- **vdd, 10 mV alone** = long - ref-h: 0.03 ps at the first edge after the step, a peak of
  -2.18 ps at the ninth (edge 62), then settling back; mean over edges 76 to 83 (22 to 30
  cycles after the step): **-1.705 ps per 10 mV** (wander 0.016 ps, drift +0.014 ps between the
  halves: settling towards about -1.69 ps).
- The start's tail alone (ref-0 against its own last 8 cycles): +0.43 ps at edge 20, 0.41 at
  edge 23 (part A's end), 0.05 at edge 53, 0.00 from edge 79 on. That tail is what the settled
  phase of part A wanders by against the final lock, and it is why the single runs' part means
  read the vddh figure between -0.02 and +0.16 ps: it is of the same size as the vddh shift's
  transient and larger than its settled value.
- The control voltage moved with the supply pushing that the loop took up: ref-h - ref-0,
  16.16 mV for the 50 mV of vddh (323 mV/V), and long - ref-h, 1.99 mV for the 10 mV of vdd
  (199 mV/V), means over the 8 cycles before each part's end. With part (a)'s pushing,
  -149.3 and -95.0 MHz/V, they stand for a Kvco of 462 and 477 MHz/V, against band 8's 449 MHz/V
  at its 16 GHz segment in the oscillator bench's table (benches/osc.sp header, 1 ps step).

**Figures (typ, extracted sampler, transistors):**
- **vdd: -1.70 ps per 10 mV** of vdd (a 10 mV step; the difference of the long run and ref-h,
  22 to 30 cycles after the step; the locked output's crossing comes earlier against the reference
  edge as vdd rises). The long run's own part means give -1.96 ps (part B still falling 0.11 ps
  across its last 8 edges). vdd sets the pulser's inverter delays, which place the sampling
  instant against the reference edge; 1.7 ps per 10 mV is about 170 ps/V of that delay.
- **vddh: +0.025 ps per 10 mV** of vddh at most (a 50 mV step scaled to 10 mV; ref-h - ref-0,
  52 to 60 cycles after the step, still creeping towards zero), below the settled phase's
  wander in a single run; its transient peaks at +0.57 ps per 10 mV five reference cycles after
  the step. The long run's own part means give -0.007 ps per 10 mV.
- Settling after a supply step: at 18 cycles neither figure is settled to 0.1 ps; after a vdd
  step the error is within 0.05 ps of its last value after 20 cycles (edge 74), after a
  vddh step of 50 mV within 0.1 ps per 10 mV after 17 cycles.

CPU: 1742 + 1785 + 2432 + 2461 + 2521 s for the five closed-loop runs (the first two 60
cycles, the others 84), at most three ngspice at once; the pushing run 108 s (and 194 s for
the 5 ns check).
