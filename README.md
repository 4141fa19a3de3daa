# sspll: a 16 GHz sub-sampling PLL on IHP SG13G2

`sspll` is the shared receive clock of a four-lane serial receiver on IHP SG13G2: from a 500 MHz
reference it locks an npn13G2 LC oscillator at 32 times the reference, 16.0 GHz, and a CML
divide-by-2 delivers four 8 GHz phases (I and Q pairs, each into 30 fF) to the lanes. The loop is
divider-less: a track-and-hold of sg13_lv switches and cap_cmim samples the oscillator itself on
each reference edge, and a pulsed transconductance pump turns the held voltage into charge on a
passive rppd/cap_cmim filter, so the phase detector sees the oscillator's phase without a
feedback divider and its noise is not multiplied by 32 squared. A frequency-locked helper
(a CML divide-by-4 of npn13G2 latches, cml2cmos, a TSPC divide-by-4, a phase-frequency detector
of kit flip-flops on its inputs divided by 4, and a dead-zone pump) brings the oscillator into the
sub-sampling loop's capture range and then powers down; control logic in SystemVerilog, clocked
at 125 MHz from a transistor divide-by-4 of the reference, runs the band search, the hand-over
and the lock checks; an event-driven C++ loop model closed around the Verilated logic, on
parameters measured from the blocks at each corner, gives the cold start, the bandwidth, the phase
margin and the jitter estimate. The sampler is the one drawn block: `layout/sspd.py` draws it from
the kit's PCells with gdstk, DRC and LVS clean, and every bench simulates its extracted layout.
The design follows the
sub-sampling architecture of "A 56 GHz 19 fs RMS-Jitter Sub-Sampling Phase-Locked Loop for
112 Gbit/s Transceivers" (Kurth et al., Sections II.A
to II.D), moved to a 16 GHz HBT core and divider on a 2.5 V rail.

The datasheet, `doc/datasheet.md`, is what a receiver team reads before it places the macro: pins,
modes, the register map, the start-up sequence, the specification's table with each figure's run,
device stress, supply sensitivity, the plots and what changed from the published design.

## Block diagram

```
                 +-------- pulser --------+ trk/trkb, pls/plsb
 ref (500 MHz) --+  (receiver, track      +------------------+
   through 50 ohm|   clock, pump pulse)   |                  v
                 |                        |        +------ sspd ------+        +-- lpf --+
                 |                        |  tp/tn | T&H + dummy,     |  vctl  | R1-C1   |
                 |  refo                  |  +---->| pulsed gm pump,  |------->|  || C2  |
                 +------+-----------------+  |     | dummy pair       |   |    +---------+
                        |                    |     +------------------+   |
                        v                    |                            v
                   refdiv4 (/4) -> clk125    |   +---- vco (npn13G2 core, varactor,
                        |                    +---+     4-bit cap_cmim bank) ----+ coil (pi, Q 11)
                        v                    |   +------------------------------+
                  sspll_ctrl (logic)         | tp/tn (16 GHz)
                  b3..b0, hold, fll_en,      v
                  ss_en, pd                div2 (CML /2) --I--> cmlbuf --> ck0 / ck180 (30 fF each)
                        ^                    |  \---------Q--> cmlbuf --> ck90 / ck270 (30 fF each)
                        |                    | I pair (Q pair: equal dummy load)
                  dec_up/dec_dn              v
                     retime <-- up/dn -- pfd <-- tspc4 (/4) <-- cml2cmos <-- hdiv4 (CML /4)
                                          |  ^ refo         (Q pair: a second hdiv4, held off)
                                          v
                                        fllcp (dead zone; hold ties vctl to mid-rail) --> vctl
          bias (rppd constant-gm reference) --> ib of sspd, vco, div2, cmlbuf x2, fllcp
```

## Results

"transistors, extracted sampler" figures come from the transistor schematics of every block but
the sampler, whose drawn layout's extraction (capacitance only) stands in for its schematic; the
other blocks carry their estimated wire loads. "model" figures come from the loop model on
parameters that the bench `model` measured on those same netlists at the same corner. "extracted
layout" is the sampler alone on its own bench. A mismatch row shows the worst of its 20 samples at
each corner (the range, for duty). Rows not met or not built stand in `signoff/pending` with their
reasons.

Recorded run: the clean-clone CI run of commit 321187a (`bash .ci/run` in a fresh clone with
../shared beside it and an empty HOME, on this machine's 8 cores with nothing else running,
2026-12-20): `make test` passed (its closing line counts the logic's listed misses), `signoff run
signoff/sspll.toml` ended SIGNOFF OPEN and `signoff run signoff/sspd.toml` SIGNOFF OPEN, each with
every failed item in `signoff/pending`, and the four planted faults were caught (faults 3 of 3
and 1 of 1); exit 0. The table is made by `scripts/results-table` from that run's spec folder,
with "transistors, extracted sampler" written for the rows whose benches hold the sampler; the
detector_gain row comes from the same run's sampler configuration. The clean-clone CI run of
commit 5ba78fa gave the same table to the digit, and so did that of commit 7dd083b (before the
faults). Commits after 321187a change only the README and the datasheet.

| Row | Limit | typ | slow | fast | Unit | Status | From | Run |
|---|---|---|---|---|---|---|---|---|
| osc_low: oscillator: lowest frequency of the lowest band over the usable control range (transistors) | at most 15.6 | 14.7043 | 14.0783 | 15.4046 | GHz | met on the schematic | transistors, extracted sampler | CI run of commit 321187a |
| osc_high: oscillator: highest frequency of the highest band over the usable control range (transistors) | at least 16.4 | 17.5359 | 16.8759 | 18.1954 | GHz | met on the schematic | transistors, extracted sampler | CI run of commit 321187a |
| osc_overlap: oscillator: least overlap of two adjacent bands, positive where they overlap (transistors) | at least 0 | 163.9 | 113.0 | 188.4 | MHz | met on the schematic | transistors, extracted sampler | CI run of commit 321187a |
| lock_time: cold-start lock from reset release, band search included (model) | at most 4.0 | 3.1097 | 3.1097 | 3.5036 | us | met on the schematic | model | CI run of commit 321187a |
| bandwidth: loop bandwidth: unity-gain frequency of the open-loop gain (model) | at least 30 and at most 50 | 45.108 | 31.424 | 40.097 | MHz | met on the schematic | model | CI run of commit 321187a |
| phase_margin: phase margin at the unity-gain frequency (model) | at least 50 | 60.04 | 62.11 | 61.67 | deg | met on the schematic | model | CI run of commit 321187a |
| jitter: integrated rms jitter of an 8 GHz phase, 10 kHz to 100 MHz; an estimate from simulated sensitivities and device noise (model) | at most 1.5 | 0.1099 | 0.1088 | 0.1098 | ps | met on the schematic | model | CI run of commit 321187a |
| jitter_stretch: stretch: integrated rms jitter, 10 kHz to 100 MHz, estimate (model) | at most 1.0 | 0.1099 | 0.1088 | 0.1098 | ps | met on the schematic (stretch) | model | CI run of commit 321187a |
| helper_range: highest 8 GHz phase that the helper's divider chain (hdiv4, cml2cmos, tspc4) still divides by 16 correctly, measured on their transistors by the model bench | at least 8.2 | 12.0 | 12.0 | 12.0 | GHz | met on the schematic | transistors, schematic | CI run of commit 321187a |
| lock_typ: lock on transistors at typical: \|f_osc / (32 f_ref) - 1\| over the final 20 reference cycles | at most 20 | 14.2132 | not run | not run | ppm | met on the schematic | transistors, extracted sampler | CI run of commit 321187a |
| lock_all: lock on transistors at every corner: \|f_osc / (32 f_ref) - 1\| over the final 20 reference cycles | at most 20 | 14.2132 | 9.8703 | 1.282 | ppm | met on the schematic | transistors, extracted sampler | CI run of commit 321187a |
| spur: reference spur at the oscillator, helper off, from the final 20 reference cycles of the closed-loop run (transistors) | at most -40 | -47.234 | -45.156 | -44.705 | dBc | met on the schematic | transistors, extracted sampler | CI run of commit 321187a |
| spur_stretch: stretch: reference spur, helper off (transistors) | at most -45 | -47.234 | -45.156 | -44.705 | dBc | missed on the schematic (stretch) | transistors, extracted sampler | CI run of commit 321187a |
| power: power over both supplies at typical, helper off, all four phases loaded with 30 fF (transistors) | at most 60 | 33.9036 | not run | not run | mW | met on the schematic | transistors, extracted sampler | CI run of commit 321187a |
| agreement: model against transistors on the closed loop's response to a phase step, at the same corner | at most 20 | 43.51 | 29.18 | 22.82 | % | missed on the schematic; pending | transistors, extracted sampler | CI run of commit 321187a |
| quadrature: quadrature error of the four 8 GHz phases into 30 fF, worst over the mismatch run, untrimmed (transistors) | at most 2 | 1.9505 (20 samples) | 2.6319 (20 samples) | 1.5808 (20 samples) | deg | missed on the schematic; pending | transistors, schematic | CI run of commit 321187a |
| duty: duty cycle of each 8 GHz phase into 30 fF, worst over the mismatch run, untrimmed (transistors) | at least 47 and at most 53 | 49.7387 to 50.309 (20 samples) | 49.6298 to 50.4587 (20 samples) | 49.8126 to 50.2511 (20 samples) | % | met on the schematic | transistors, schematic | CI run of commit 321187a |
| logic_bench: failed checks of the logic's self-checking bench, loops closed around the model, a calibration that can't succeed among its cases | at most 0 | 23.0 | not run | not run |  | missed; pending | logic | CI run of commit 321187a |
| logic_reset: outputs unknown after reset in the Icarus reset test | at most 0 | 0.0 | not run | not run |  | met | logic | CI run of commit 321187a |
| logic_cal_fail: cases of the logic's bench where calibration can't succeed, each of which must end in cal_fail | at least 1 | 9.0 | not run | not run |  | met | logic | CI run of commit 321187a |
| flow_setup_slow: setup slack at the slow corner, 5% derate, 125 MHz (stock OpenROAD flow) | at least 0 | 1.7706 | not run | not run | ns | met | logic, OpenROAD flow | CI run of commit 321187a |
| flow_hold_slow: hold slack at the slow corner, 5% derate (stock OpenROAD flow) | at least 0 | 0.2948 | not run | not run | ns | met | logic, OpenROAD flow | CI run of commit 321187a |
| flow_setup_fast: setup slack at the fast corner, 5% derate, 125 MHz (stock OpenROAD flow) | at least 0 | 3.6136 | not run | not run | ns | met | logic, OpenROAD flow | CI run of commit 321187a |
| flow_hold_fast: hold slack at the fast corner, 5% derate (stock OpenROAD flow) | at least 0 | 0.1233 | not run | not run | ns | met | logic, OpenROAD flow | CI run of commit 321187a |
| flow_routed: routing violations after the stock OpenROAD flow | at most 0 | 0.0 | not run | not run |  | met | logic, OpenROAD flow | CI run of commit 321187a |
| detector_gain (signoff/sspd.toml): mean pump current per ps of tank timing at the lock point, the sampler alone | at least 2.4 | 3.404 | 2.34675 | 4.61058 | uA/ps | missed at slow; pending | extracted layout | CI run of commit 321187a (signoff run signoff/sspd.toml) |

What the table says, in short:
- **The oscillator** covers 14.08 to 18.20 GHz over the corners on the tank's real loads, its bands
  overlapping by at least 113.0 MHz (0.8 ns points; notes/osc-short-points.md).
- **The loop on transistors**, started 14.1 to 15.9 ps off lock from its preset band and control
  voltage, settles (30 / 30 / 20 ns to within 1 ps), takes a 12 ps reference step the other way at
  edge 16 (settled 40 / 32 / 16 ns after it) and locks at every corner to 14.2 / 9.9 / 1.3 ppm over
  the final 20 of 60 reference cycles, with a reference spur of -44.7 dBc or better (the stretch
  goal of -45 dBc is missed at fast) and 33.9 mW at typ. lock_typ's margin is 29 % at typ: the
  window starts 24 cycles after the step, and the step's slow tail is most of the figure
  (notes/loop-agreement-step.md).
- **The loop model** (on each corner's measured parameters): the loop crosses over at
  45.1 / 31.4 / 40.1 MHz with 60.0 / 62.1 / 61.7 degrees of phase margin at typ / slow / fast,
  inside the window at the band each cold start ends in (notes/lpf-bandwidth-slow.md). The jitter
  estimate is 0.110 / 0.109 / 0.110 ps rms (10 kHz to 100 MHz), most of its variance from the
  reference's stated profile. Cold starts lock in 3.11 / 3.11 / 3.50 us at the worst of 487.5,
  500 and 512.5 MHz; at fast that margin is thin: band tables 2 to 5 MHz lower took it to 4.29 us
  (notes/model-band-tables.md).
- **Model against transistors** on the reference step from the settled loop: 43.5 / 29.2 / 22.8 %
  at typ / slow / fast, over the 20 %: the transistors answer the step more slowly than the model
  (notes/loop-agreement-step.md).
- **The divider** holds its duty cycle at 49.6 to 50.5 % over the 60 mismatch samples, but the
  quadrature error reaches 2.632 degrees at slow against 2 (notes/div-mismatch-quadrature.md).
- **The logic** has no unknown output after reset. Its bench around the model ends every
  calibration that can't succeed in cal_fail (9 cases) and misses 23 checks, listed in the bench's
  output (the control logic's section below). Its stock OpenROAD flow meets every flow row: setup
  slack 1.771 / 3.614 ns and hold slack 0.295 / 0.123 ns at the slow / fast Liberty corners with
  a 5 % derate, no routing or antenna violation.
- **The drawn sampler**: DRC and LVS clean. Its gain meets detector_gain at typ and fast and
  misses it at slow by 2.2 % (notes/sspd-detector-gain-slow.md).
- **The four planted faults** were each caught in the CI runs of commits 5ba78fa and 321187a: the filter's R1 at
  twice its width by bandwidth (18.3 to 25.7 MHz), the bank cell with its neighbour's units by
  osc_overlap (-826.6 to -707.9 MHz), the state register without its reset by logic_reset
  (10 unknown outputs), the via left out of the sampler by LVS.
- **Device stress** (notes/device-stress.md, the datasheet's section 6), at fast: npn13G2's
  collector-emitter passes the kit's 1.6 V in the oscillator core (2.01 V at its crests), the
  powered-down hdiv4 tails (2.21 V) and the cmlbuf tails (1.72 V); no sg13_lv pair reaches 1.6 V.
  It stands in `signoff/pending` as device_stress, with what the design could do.
- **Supply** (notes/supply-sensitivity.md): at typ the oscillator pushes -149 MHz/V on vddh and
  -95 MHz/V on vdd at its 16 GHz point; the locked output's phase moves -1.70 ps per 10 mV of vdd
  (the pulser's delays) and at most 0.025 ps per 10 mV of vddh.

Unmet, each with its reason in `signoff/pending`: agreement at every corner, quadrature at slow,
the logic bench's 23 listed misses, detector_gain at slow, and the device stress above; the
stretch row spur_stretch misses at fast.

The detector's decision margins that the band search counts on (share of right-sign retimed
decisions with fb 1 % and 5 % off the reference) are no longer a part of the bench `model`:
`make decisions` runs them (at least 90.7 / 86.5 / 93.0 % at typ / slow / fast, in the CI run of
commit ed48797; notes/pfd-blind-share-decisions.md).

A check of the loop bench at 200 steps a cycle (`make loop-fine`, the same deck at 0.3125 ps) is
recorded in notes/loop-fine-check.md, on the filter as it was before R1 was raised.

## Blocks and ports

Each leaf is one file, `circuits/NAME.spice`, holding `.subckt NAME` with these ports in this order
(supplies `vdd` 1.2 V and `vddh` 2.5 V, both 5% either way; ground `vss`). No leaf has gained a port.
The levels above the leaves, `tspc4` (two tspc2, 2 GHz to 500 MHz: `vdd vss clk en out`), `refdiv4`
(two tspc2) and the macro `sspll`, are files of their own.

| block | rail | ports, in order | what it is |
|---|---|---|---|
| bias | both | vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll | resistor-set (rppd) constant-gm current reference and pmos mirrors |
| pulser | vdd | vdd vss ref en trk trkb pls plsb refo | reference receiver, track clock of the T&H, pump pulse inside the hold, buffered refo |
| sspd | vdd | vdd vss inp inn trk trkb pls plsb en ib vctl | AC-coupled T&H with a dummy sampler, pulsed transconductance pump with a dummy pair |
| lpf | - | vctl vss | passive second-order filter: R1 in series with C1, C2 across (rppd, cap_cmim) |
| vco | vddh | vddh vss vctl tp tn b3 b2 b1 b0 ib | npn13G2 cross-coupled core, sg13_lv_nmos varactor, 4-bit binary cap_cmim bank |
| coil | - | tp tn ct | pi model of the tank coil, Q = 11 at 16 GHz, ct to vddh |
| div2 | vddh | vddh vss inp inn ip in qp qn ib | CML divide-by-2 of two npn13G2 latches |
| cmlbuf | vddh | vddh vss inp inn outp outn ib | CML buffer, I and Q, each output into 30 fF |
| hdiv4 | vddh | vddh vss inp inn en outp outn | the helper's CML divide-by-4 of the I phase (8 to 2 GHz), two divide-by-2 stages of npn13G2 latches, own rppd-set tails switched from en, whose reference current (about 24 uA at typ) is drawn from en itself; a second instance with en low loads the Q pair alike |
| cml2cmos | vdd | vdd vss inp inn en out | hdiv4's 2 GHz pair to 1.2 V CMOS for the helper |
| tspc2 | vdd | vdd vss clk en q qb | one sg13_lv TSPC divide-by-2 stage |
| pfd | vdd | vdd vss ref fb en up dn | phase-frequency detector of two kit flip-flops with a delay in the reset, on ref and fb each divided by 4 by two tspc2 stages inside the block: one comparison per clk125 cycle, so the share of wrong-sign decisions falls from b / 2 ns to b / 8 ns (b the detector's blind time; notes/pfd-blind-share-decisions.md) |
| fllcp | vdd | vdd vss up dn en hold ib vctl | dead-zone helper pump; hold ties vctl to mid-rail |
| retime | vdd | vdd vss up dn clk dec_up dec_dn | transistor flops retiming the detector's decisions into clk125 |

Macro: `sspll vdd vddh vss ref ck0 ck90 ck180 ck270 clk125 b3 b2 b1 b0 pd hold fll_en ss_en dec_up dec_dn`.

## The drawn sampler

![sspd layout](doc/sspd-layout.png)

`layout/sspd.py` places the kit's own devices (the SG13_dev PCells: nmos, pmos, rhigh, cmim,
ptap1, ntap1, made once per size through the klayout module) and draws every wire with gdstk:
92.7 x 58.1 um (5385 um2 of bounding box, sparse: the 18 x 18 um vcm decoupling capacitor and
the 29 um divider resistor stand at the lower left, beside rows of 6 um; not compacted yet). One Metal3 channel runs across the block; the sampler (switches, pairs and
its pmos in an NWell island) is mirrored about the island at the right with its capacitors right
over their pins (the floor plan and its reasons are in the script's header). `signoff run
signoff/sspd.toml`: DRC 0 errors in the kit's KLayout deck, LVS match (Magic and netgen), 161 fF
of extracted wire. The extraction cost the detector about a fifth of its gain; the coupling and
hold capacitors were resized for the drawn wire (notes/sspd-extraction.md,
notes/sspd-layout-wiring.md). The picture is generated by `layout/plot.py` (`make plots`).

## The control logic

`rtl/sspll_ctrl.sv` (SystemVerilog, the ports of the blocks page; clk125, asynchronous reset with a
synchronous release): start-up sequencer, binary band search MSB first with vctl held at mid-rail
(the helper restarted before each trial, a window of 48 retimed decisions of which the second 24
decide), hand-over straight after the search (hold released with the sub-sampling pump and the
helper together, then a verify window that must read a static phase), lock with a watch of 768
decisions with the helper still on, helper power-down, a
periodic lock check with the helper woken (a window of 192 decisions that must not show a walking
phase: two kinds of up, dn and none), pull-in by the helper alone until its decisions turn after a
loss of lock, at a forced band or when the verify fails, cal_fail at either end of the bank or when
pull-in runs out (safe state: pd, hold, helper and pump off), and a register block on the 8-bit
bus; its header gives the states, every count with its default, the register map and the blind
spots. `make test` runs Verilator's lint (`-Wall`, clean), the Icarus reset test, a directed
Icarus bench around a rough oscillator and detector model written into the testbench
(`directed_failures`, `directed_cal_fail_cases`; a failed check there is listed, not a CI failure)
and the logic's bench with the loops closed around the C++ loop model (`build/bin/logic_bench`,
`tests/logic/closed_bench.cpp`: `failures`, `cal_fail_cases`; an optional argument names a
parameter file, or several: every case runs on each). The reset test starts with rst_n high, so
every flop is unknown, asserts it 1 ns in, releases it after 5 cycles and counts the output bits
that are unknown at any edge after the release (`reset_unknowns`, with a negative control that
forces an output to x and must be seen); it also checks that the sequencer leaves its first state,
PD, at the 11th rising edge after the release (2 of the reset synchroniser, 8 of PD's hold, 1 of
the output flop). A scratch copy with the state register's reset taken out reads 10 unknowns, and
one with the timer's reset load taken out never leaves PD: both fail the test (the test's header).
The sign-off bench `logic` (`benches/logic.sh`) runs the reset test for row logic_reset and the
closed-loop bench on the model's parameter files of the three corners (`tests/cases/model/params-*.txt`,
made by `benches/model-params.sh` inside the bench `model` of a CI run, their first lines naming
it) for rows logic_bench and logic_cal_fail. What the bench shows on those files (its misses are
listed in its output and in `signoff/pending`; `build/bin/logic_bench` on the three files at commit
359d759, the RTL header's run C2): 23 failed checks and 9
cal_fail cases. Cold starts lock in 3.032 / 3.110 / 2.958 us at 500 / 487.5 / 512.5 MHz at typ and
slow, and 3.032 / 3.307 / 2.958 us at fast; the 490 to 510 MHz sweep locks in 2.97 to 3.09 us at
every corner. 21 of the 23 misses are wake_* cases, where the helper's fb edges start 4 ns late at
each wake, as hdiv4's are estimated to (not measured): the search ends one band too high and the
verify reads a single kind of decision, so lock rises at 2.96 to 3.40 us on a loop that is not
locked in 10 of the 12 cases; the watch after lock catches 8 of them, which lock again at 12.6 to
17.0 us, typ's two band-6 cases stay locked at +116 / +128 ppm, and slow's wake_cold_487.5 locks in
7.311 us (notes/logic-search-late-fb-start.md). The other 2 misses are slow's sweep_502.5: the
search ends one band off, lock rises at 3.017 us at +1225 ppm and lol follows at 9.15 us
(notes/logic-slow-corner-false-lock.md). Every calibration that can't succeed (a reference above
or below the bank, a forced band that can't reach) ends in cal_fail at every corner.

## The loop model

`src/model/` holds the event-driven loop model in C++, each step named by the equation it
implements: the filter's R1, C1, C2 state solved exactly between events (hold's divider by its
matrix exponential), the oscillator's phase integrated along its band's frequency table, the
sampler's mean current from its table against the timing error at each reference edge, delivered
over the pump pulse after its delay, the pumps' compliance at the rails, the helper's fb edges, the
pfd's states with its reset delay, fllcp's currents and dead zone, and retime's latency; the
open-loop gain, continuous and sampled, with its unity-gain frequency and phase margin
(`openloop.hpp`); and the jitter estimate (`noise.hpp`): each noise source shaped by the closed loop
and integrated from 10 kHz to 100 MHz. A wrapper closes the model around the Verilated sspll_ctrl
(`src/model/closed.*`, `src/model/vl/`, built by `scripts/build-vl.sh`). The command line
`sspll-model` (`src/tools/model/`) has four subcommands: `cold` (cold starts around the logic from
reset release, vctl at mid-rail: `lock_us`), `openloop` (`bw_mhz`, `pm_deg`), `jitter` (`jitter_ps`
and each source's share) and `step` (the response to the loop bench's reference phase step from
the settled loop, at the transistors' settled vctl with its band table shifted to lock there and
the measured load on vctl added to the filter's C2, for `step_err_pct`). For the datasheet's
plots, `cold ... --trace FILE` writes one reference's cold start per clk125 edge (vctl, band,
frequency error, phase, state, lock) and `jitter ... --spectra FILE` each source's output phase
noise on the grid that the jitter is integrated on.

Its parameters come from block runs at each corner, made by the bench `model` itself
(`benches/model-params.sh`): the oscillator's 16 band tables on its real loads
(`benches/params/bands.sp`, the oscillator bench's former deck of 3 ns points, each a whole
reference period), the sampler's mean current against timing with the real pulser at the loop's own
tank swing (`benches/sspd-char.sh`), the filter's elements from an .ac of lpf, fllcp's currents,
dead zone and hold divider, the pfd's delays, refdiv4's and retime's timing and the divider
chain's delay (`benches/params/`). The noise figures (`benches/model-noise.sh`, `benches/noise/`):
the oscillator's impulse sensitivity from 32 small charge kicks in one transient and .noise of its
devices at 32 held bias points over the cycle, the sampler's kT/C and the pump's noise from .noise
at the held bias, R1's noise, and the reference at a stated profile, assumed, of a low-noise
100 MHz crystal oscillator multiplied by 5 to 500 MHz: -120 / -138 / -148 / -152 / -153 / -153
dBc/Hz at 1 kHz / 10 kHz / 100 kHz / 1 MHz / 10 MHz / 100 MHz (47 fs rms from 12 kHz to 20 MHz).
These are estimates: ngspice has no periodic noise analysis and its devices are silent in
transient, and no noiseless transient's jitter is given as random jitter.

Tests with known answers in `make test`: `tests/model/test_model.cpp` (a filter step against its
inverse Laplace form, the open-loop gain at the lpf header's design values and the hold divider's
relaxation against forms worked by hand, a phase step against a second-order closed form and an
exact sampled recursion, a frequency ramp through the pfd and retime, the pumps'
compliance, a step of the band tables, garbled parameter files that must fail) and
`tests/model/test_noise.cpp` (the 1/f^2 and 1/f^3 integrals, kT/C, a flat source through a
first-order loop, the reference's share through the typical filter against a closed-form integral,
R1's transfer against a direct network solve, garbled noise files), with
`benches/noise/test_isf.sh` for the kick reader.

## Sign-off

The project is signed off by `signoff`, a tool that this project needs and does not contain (it is
installed on the build machine; `signoff help` describes it). `signoff run signoff/sspll.toml` runs
the project's benches at the specification's corners (typ, slow, fast) and holds each figure to the
specification's limits, copied unchanged into `signoff/sspll.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the one list of what is not met or not built yet, each with its reason.
`signoff run signoff/sspd.toml` signs off the one drawn block, the sampler sspd, alone: zero DRC
errors in the kit's KLayout deck, an LVS match of its layout against `circuits/sspd.spice`, and
the row detector_gain of `signoff/sspd.limits.toml` (the locked copy) on its extracted layout at
every corner, from the bench `sspd`.

The sign-off benches, each run at every corner:

| bench | what it runs | figures |
|---|---|---|
| `osc` (`benches/osc.sp`) | vco and coil on the tank's real loads: div2, both cmlbufs into 30 fF, both hdiv4 held off, cml2cmos, and the sspd clocked by the real pulser from a 500 MHz reference through 50 ohm (pump off); every band at both ends of the control range (0.25 and 0.95 V) and 1 to 3 points around 16 GHz; each point 0.8 ns at 1 ps from a current pulse into the tank, counting 0.3 to 0.8 ns, the sampler's hold after its own edge (within 0.033 % in frequency of the former 3 ns points: notes/osc-short-points.md) | f_low_ghz, f_high_ghz, overlap_mhz, bands16 (how many bands reach 16 GHz), and vctl16 and kvco16 of every band that reaches 16 GHz |
| `loop` (`benches/loop.sh`) | the whole macro on transistors, helper off, 60 reference cycles at 1.25 ps (50 steps a 16 GHz cycle): from a preset band and control voltage (`benches/corners.sh`) with the oscillator about 12.5 ps early of lock at the first edge; at edge 16 every later reference edge comes 12 ps earlier (a phase step the other way); 24 cycles for its response to settle, then the final 20 measured. Beside it, the model's parameters at the preset band and the load on vctl besides the filter (`benches/params/vctl-load.sp`); then the loop model on the step alone, from the transistors' settled state | lock_ppm, spur_dbc, power_mw, phase_err0_ps, step_ps, phase_step_ps, pre_step_dev_ps, settle_ns, step_settle_ns, phase_dev_ps, step_err_pct |
| `model` (`benches/model.sh`) | the helper's divider chain (div2, hdiv4, cml2cmos, tspc4 into the pfd's fb divider) from a 16 GHz-range source through the tank's impedance, at 8.0 and 12.0 GHz; the loop model's parameters measured at the corner (`benches/model-params.sh`: the 16 band tables from the osc deck, the sampler's characteristic, the block decks) and its noise figures (`benches/model-noise.sh`, 24 kicks); the model's cold starts around the Verilated logic at 487.5, 500 and 512.5 MHz, its open-loop gain and its jitter estimate; each cut against the deck it replaced is in notes/model-bench-cost.md. Its ngspice runs go as parallel streams, each one thread, at most MODEL_JOBS at once (default 4: the band tables in three runs beside the other decks, every dependency kept; MODEL_JOBS=1 is the serial bench, with the same entries and figures), for the wall time of the fault that reruns it at three corners (notes/model-bench-wall-time.md) | fb_fmax_ghz, lock_us, bw_mhz, pm_deg, jitter_ps and each source's jitter_*_ps |
| `logic` (`benches/logic.sh`), no corners | the Icarus reset test of sspll_ctrl, and the logic's bench with the loops closed around the loop model on the parameter files of the three corners (`tests/cases/model/params-*.txt`) | reset_unknowns, reset_value_errors, reset_leave_pd_off, failures, cal_fail_cases |
| `flow` (`flow/run.sh`), no corners | sspll_ctrl through the kit's stock OpenROAD flow on ihp-sg13g2 at 125 MHz (slang synthesis, CORNERS = slow fast, a 5 % derate in the SDC, the asynchronous reset's own constraint, placed, clock tree, fillers before detailed routing, routed, finished), then each Liberty corner's own setup and hold slack from 6_final.odb with that corner's Liberty alone, and the router's DRC and antenna counts from the flow's final reports | setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns, violations |
| `sspd` (`benches/sspd.sp`, in `signoff/sspd.toml`) | the drawn sampler alone on its extracted layout: eight copies on a 16 GHz tank through its own impedance (the coil's model tuned to 16 GHz, driven by antiphase currents to 1.2 V peak differential at the pins), clocks with the typical pulser's measured edges, vctl held at 0.6 V; a coarse pass over one tank period and a fine pass 0.98 ps apart around the lock point, each 10.6 ns, read over the fifth reference cycle (notes/sspd-bench-cost.md) | kpd_ua_ps, lock_dt_ps, held_mv, kick_mv, pins_mv |
| `div` (`benches/div.sp`) | div2 and both cmlbufs into 30 fF, hdiv4 on I running and the held-off one on Q (the helper-on state, the worse of the two for quadrature), from a 16 GHz source of the tank's amplitude and impedance; 20 fixed-seed mismatch samples at each corner, 3.2 ns at 1 ps, 8 output cycles measured after 16 to settle (within 0.03 degree and 0.003 % of the 0.3125 ps deck: notes/div-step-check.md) | quad_err_deg, duty_pct |

### Planted faults

Four `[[fault]]` entries, each a slip that a designer could make, each a patch in
`tests/cases/faults/` whose first lines say that it is a deliberate test bug. `signoff run`
applies each to a copy of the project (and its build), reruns the one check that must catch it
there, and passes the fault only if an item that passes in the clean tree fails in the copy; a
crash is no catch. Each is aimed at the shortest bench that sees it, since a fault reruns its row
at every corner:

| fault | configuration | the slip | caught by | rerun |
|---|---|---|---|---|
| `lpf_r1_width` | sspll.toml | the loop filter's R1 (rppd) drawn 4 um wide instead of 2 um: half its resistance | row bandwidth of the bench `model`: the crossover moves with Kpd Kvco R1, and the bench on a patched copy at typ read bw_mhz 25.707 (45.108 without it; `signoff sim signoff/sspll.toml model --corner typ`) | the bench `model` at three corners |
| `logic_state_reset` | sspll.toml | the sequencer's state register without its reset (the reset branch writes out to_pd and leaves out `state <= ST_PD`) | row logic_reset of the bench `logic`: 10 unknown outputs after release (0 without it), and the exit from PD one edge late (`signoff sim signoff/sspll.toml logic` on a patched copy) | the bench `logic`, once |
| `vco_bank_units` | sspll.toml | the oscillator bank's cell 2 given the unit count of its neighbour, cell 3 (its capacitors 8 units instead of 4, its switch parts left at 4) | row osc_overlap of the bench `osc`: -772.9 MHz between codes 3 and 4 at typ (163.9 without it; `signoff sim signoff/sspll.toml osc --corner typ` on a patched copy) | the bench `osc` at three corners |
| `layout_open_via` | sspd.toml | one Via2 left out of `layout/sspd.py`: one of the dummy MD2's two drain fingers open from its net csd | LVS (netgen: an extra net and an unmatched device) | the sampler's GDS and LVS |

No fault weakens the design: each patch lives only in the copy. A slip in the drawn sampler
(its coupling capacitors at a quarter of their area, which read detector_gain 1.855 uA/ps at
typ) is not among them: signoff judges a row over all its corners as one item, and
detector_gain already misses at slow, so no fault can turn it from passing into failing
(notes/fault-sampler-row-already-failing.md). Aiming the oscillator's fault at its bench showed
that `sspll-measure osc` failed outright on a table with no band at 16 GHz; it now measures such
a table and the row shows the gap (notes/osc-measure-no-crossing.md). The bench `logic` prints the
reset test's three checks as figures (reset_unknowns for row logic_reset, reset_value_errors and
reset_leave_pd_off for the project's own rows logic_reset_values and logic_reset_leave_pd in
`signoff/sspll.toml`), so that a logic slip reads as a failed row rather than as a bench that
could not run; `make test` still fails on any of them.

## How to run

On a fresh machine with ngspice, Magic, netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`,
`signoff` on the PATH and `$PYTHON_EXE`, a Python with the klayout module:

    bash .ci/run            # installs what it uses, builds, runs the tests, signs off, prints signoff/pending
    make all && make test   # builds the C++ programs and the sampler's GDS, and runs the tests only
    make layout             # build/layout/sspd.gds only; make plot-layout redraws doc/sspd-layout.png
    make flow               # the logic's stock OpenROAD flow by hand (flow/run.sh, under build/flow)
    make plots              # the datasheet's PNGs from a sign-off run's folders (matplotlib from the
                            # registry into build/pyenv; PLOT_RUN=build/signoff/sspll by default, the
                            # folder `signoff run signoff/sspll.toml` fills; each caption names its run
                            # from its folder)

The layout script needs gdstk, which is not on the machine: `make` (and `.ci/run`) makes
`build/pyenv`, a Python environment on `$PYTHON_EXE`, and installs gdstk there from the package
registry with pip. The GDS is built, never committed.

### What the sign-off costs

The budget is CPU time, the sum of every run's user and system time, since CI has 120 minutes on
the machine that submits, which may have 2 cores: the whole sign-off (both configurations, every
bench at every corner and sample, the four planted faults' reruns) should take at most 200
CPU-minutes, at most 140 for the benches and 60 for the faults. **It does not fit** (below).

The clean-clone CI run of commit 321187a (`bash .ci/run`, the two configurations side by side, 7
cores for the macro's and 1 for the sampler's, on this machine's 8 cores with nothing else
running) took **70.0 minutes of wall time and 362 CPU-minutes** in all (21,734 s of user and
system time of the whole run by `/usr/bin/time`, its build and `make test` included).
`signoff run signoff/sspll.toml` spent 3068 s on its benches and 1046 s on its three faults
after them (signoff runs the faults last, each fault's checks on 7 / 3 = 2 cores); `signoff run
signoff/sspd.toml` ended 30 minutes after CI began. The run of commit 5ba78fa the same morning
took 69.8 minutes and 328 CPU-minutes (two development runs of the loop deck beside it for its
first 40 minutes): CPU time moves by a tenth from run to run with how the runs share the cores.
This session's machine is faster than that of the CI run of commit 7dd083b: the same benches
that took 439 CPU-minutes there without faults took about 270 here (the faults' 90 or so on
top), so CPU figures of the two machines do not compare.

| bench | runs | in the CI run of 321187a, each run (typ / slow / fast) | one run of this session, on a machine shared with 4 to 10 others | what sets it |
|---|---|---|---|---|
| osc | 3 corners | 867 / 941 / 1043 s wall (8 cores oversubscribed by the model's streams: wall is not CPU here) | 199 s CPU at typ (`/usr/bin/time`, the patched copy of the fault check) | 36 or 37 points of 0.8 ns, each an operating point and its transient |
| model | 3 corners | 1646 / 1707 / 1803 s CPU of its ngspice runs (its cpu.txt), 987 / 1023 / 1058 s wall with MODEL_JOBS=4 | 1303 s CPU, 424 s wall at typ (notes/model-bench-wall-time.md) | the 16 band tables of 3 ns points (about 900 s of CPU), then the divider search and the noise decks |
| loop | 3 corners | 2547 / 1953 / 2121 s of ngspice's analysis (its log's elapsed time, one core each) for the transistor run; the side run beside it | 2220 s CPU at typ, transistor and side run (`/usr/bin/time`) | the whole macro at 1.25 ps for 60 reference cycles (97 206 time points), device evaluation most of it |
| div | 20 samples a corner | 434 s wall for the 60 samples side by side | 359 s CPU for the 20 at slow (18 s a sample) | 3.2 ns at 1 ps; 16 output cycles to settle (8 moved quadrature by 0.16 degree: notes/div-step-check.md) |
| sspd | 3 corners, one after the other (`signoff/sspd.toml`) | 1388 / 914 / 787 s wall; DRC 927 s | - | eight sampler copies on the extracted layout, two passes of 10.6 ns |
| logic | 1 | 31 s wall | - | the closed-loop bench on three parameter files |
| flow | 1 | 330 s wall | - | the detailed router |
| fault lpf_r1_width | model at 3 corners | 1364 / 1402 / 1450 s CPU of its ngspice runs, 540 / 553 / 501 s wall | 1382 s CPU at typ | as the bench model |
| fault vco_bank_units | osc at 3 corners | 393 / 452 / 445 s wall | 199 s CPU at typ | as the bench osc |
| fault logic_state_reset | logic once | 128 s wall (the Verilated bench rebuilt in the copy) | - | the reset test and the closed-loop bench |
| fault layout_open_via | LVS once | 3 s | - | the sampler's GDS and netgen |

What costs it: the loop bench (three transistor runs of 33 to 43 minutes, about 120 CPU-minutes
with their side runs), the model bench (65 to 86 CPU-minutes in the two CI runs) and the fault
that reruns it (about 70). Tried and not kept this session: the loop bench at 1.5625 ps (a fifth cheaper) moved lock_ppm
to 66 ppm, since the presets sit at 1.25 ps's numerical frequency (notes/loop-step-1p5625.md);
the divider bench with 8 settling cycles moved quadrature by 0.16 degree (notes/div-step-check.md).
Made this session: the model bench runs its ngspice decks as parallel streams, which leaves its
CPU time as it was and cuts its wall time to a third, so that the fault's three corners take
about 17 minutes instead of an hour (notes/model-bench-wall-time.md). On a machine of 2 cores the
same sign-off needs at least 181 minutes (362 CPU-minutes over 2 cores), past CI's 120: it cannot
land there. What would: a loop bench cheaper per reference cycle (its transistors are what it
measures) and band tables cheaper than 36 points of 3 ns (the short points' slope at fast moved
two model rows past their limits: notes/model-band-tables.md).

`make decisions` runs the detector's decision margins (about 25 minutes a corner) outside CI.

While designing, `signoff sim signoff/sspll.toml BENCH --corner typ` runs one bench at one corner;
`scripts/sim DECK CORNER RUNDIR` runs a development deck by hand and `scripts/loop-by-hand CORNER`
runs the closed-loop bench outside signoff; `scripts/loop-presets` and `scripts/loop-timing` make
its presets (notes/loop-step-presets.md), and `make loop-fine` runs it at 200 steps a cycle;
`scripts/params-by-hand CORNER RUNDIR` makes the model's parameter file of a corner outside
signoff, and `build/bin/logic_bench [--wake] PARAMS...` runs the logic's bench on any of them.

## Layout of the repository

- `circuits/`: one block a file, hand-written SPICE; each header gives the topology, the reason for
  each size (gm/ID and delay tables in `doc/tables/`, made by `scripts/tables.sh` from the device
  decks in `benches/devices/`) and the measured figures with the runs that made them.
- `benches/`: plain ngspice decks and the bench scripts. The sign-off benches stand at the top
  (`osc.sp`, `loop.sh` with `loop.sp`, `model.sh` with `model.sp`, `div.sp`, `logic.sh`), with the
  scripts that the model and loop benches call: `model-params.sh` (the model's parameters, its decks
  in `benches/params/`), `sspd-char.sh` (the sampler's characteristic, `benches/sspdchar/`) and
  `model-noise.sh` (the noise figures, `benches/noise/`); `benches/lib/ngspice.sh` (the one
  function that writes a run's .spiceinit, runs ngspice and checks its log, for the model's
  scripts) and `benches/corners.sh` (the one corner table of the loop's benches and scripts);
  `model-decisions.sh` runs under
  `make decisions`; each block's characterisation decks are in `benches/BLOCK/`;
  `benches/devices/` holds the device decks of the tables and `benches/dev/` the behavioural
  development loop, never used by sign-off.
- `src/measure/`, `src/tools/sspll_measure.cpp`: the measurement program `sspll-measure` (C++),
  with its tests in `tests/measure/`; `src/model/`: the loop model, with its tests in
  `tests/model/`; `src/tools/sspll_model.cpp` and `src/tools/model/`: its command line
  `sspll-model`; test inputs that the project writes go to `tests/cases/` (the model's parameter
  files of the three corners, generated by a CI run, in `tests/cases/model/`).
- `rtl/`: the control logic; `tests/logic/`: its reset test and directed bench (Icarus) and its
  bench with the loops closed around the model (`closed_bench.cpp`); `scripts/build-vl.sh` builds
  the Verilated logic.
- `flow/`: `run.sh`, the bench `flow` (the logic through the kit's stock OpenROAD flow, with its
  `config.mk`, `constraint.sdc` and the small Tcl hooks it names).
- `layout/`: `sspd.py`, the gdstk script that draws the sampler from the kit's PCells (its floor
  plan and the reasons for it in its header), and `plot.py`, which draws a GDS as a PNG
  (`doc/sspd-layout.png` is generated by it, with `make plots`).
- `signoff/`: the configurations (`sspll.toml` for the macro, `sspd.toml` for the drawn sampler),
  the locked limits and `pending`.
- `doc/`: the datasheet (`datasheet.md`) and its plots (PNGs generated by `make plots` from the
  runs their captions name: `scripts/plots/` for the tuning curves, the lock transients and the
  phase noise, `layout/plot.py` for the layout), and the device tables (`doc/tables/`).
- `benches/datasheet/`: the datasheet's development benches (device stress at fast, supply
  pushing and the locked phase against each supply, the macro's supply draw in each mode at typ),
  never run by sign-off; their figures and runs are in notes/device-stress.md,
  notes/supply-sensitivity.md and notes/mode-power.md. Their stress measurement,
  `stress.py`, has a known-answer self-test that `make test` runs (`test_stress.sh`).
- `tests/cases/faults/`: the four planted faults' patches (each a deliberate test bug, applied by
  signoff to a copy).
- `notes/`: each design failure met on the way, with its cause and fix.
