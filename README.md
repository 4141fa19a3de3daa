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
at 125 MHz from a transistor divide-by-4 of the reference, runs the band search on the counts of
a frequency counter of the helper's clock (fcount), the hand-over, and lock and loss of lock from
a lock detector (lockdet) that reads the sub-sampling loop's own sampled timing against a window
of a few ps, and the loop-gain calibration: while the bias settles it counts a gated ring (ksens)
on the same counter and sets a 3-bit trim (ktrim) of the filter's R1, so that the loop's bandwidth
holds near 40 MHz over process, supply and temperature; an event-driven C++ loop model closed around the Verilated logic, on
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
 ref (500 MHz) --+  (receiver, track      +-----------------+-------------------------+
   through 50 ohm|   clock, pump pulse)   |                 v                         v
                 |                        |       +------ sspd ------+    +------ lockdet ------+
                 |                        | tp/tn | edge drivers,    |    | replica T&H, two    |
                 |  refo                  |  +--->| T&H + dummy, gm  |    | comparators at +-Vw,|
                 +------+-----------------+  |    | pump, dummy pair |    | retimed into clk125 |
                        |                    |    +--------+---------+    +---^---------+-------+
                        v                    |             | vctl             | tp/tn   | ld_hi/ld_lo
                   refdiv4 (/4) -> clk125    +-------------|------------------+         |
                        |  (logic, retime,   |             v                            |
                        |   lockdet)         |      lpf (R1-C1-ktrim || C2)             |
                        v                    |             |                            |
                  sspll_ctrl (logic) <-------|-------------|----------------------------+
                  b3..b0, pd, hold, fll_en,  |             | vctl
                  fcp_en, ss_en, cnt_en,     |   +---- vco (npn13G2 core, varactor,
                  cnt_clr, k2..k0 (ktrim),   +---+     4-bit cap_cmim bank) ----+ coil (pi, Q 11)
                  sens_en (ksens)            |
                     ^          ^            |   +------------------------------+
                     |          |            | tp/tn (16 GHz)
                     |          |            v
               dec_up/dec_dn  c9..c0       div2 (CML /2) --I--> cmlbuf --> ck0 / ck180 (30 fF each)
                     |          |            |  \---------Q--> cmlbuf --> ck90 / ck270 (30 fF each)
                     |          |            | I pair (Q pair: equal dummy load)
                     |          |            v
                     |          |          hdiv4 (CML /4; on the Q pair a second hdiv4, held off)
                     |          |            |
                     |          |            v
                     |          |          cml2cmos -- fbhf (2 GHz) --+--> ksens (OR ring) --> fcount (/2, 10-bit
                     |          +-------- c9..c0 ---------------------|--- count while cnt_en, cnt_clr)
                     |                                                v
                  retime <-- up/dn -- pfd <-- fb ---------------- tspc4 (/4)
                                       |  ^ refo (its ref side released after fb's first edge)
                                       v
                                     fllcp (en = fcp_en; dead zone; hold ties vctl to mid-rail) --> vctl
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

Recorded run: the clean-clone CI run of commit e464ae5 (`bash .ci/run` in a fresh clone with
../shared beside it and an empty HOME, on this machine's 8 cores with nothing else of this project
running, 2026-12-23 02:20 to 03:25 UTC, 65.1 minutes of wall time and 414.1 CPU-minutes, its
largest process 0.92 GiB; the costs' section below compares them). Its verdicts:
- `make test` passed.
- `signoff run signoff/sspll.toml` ended SIGNOFF OPEN: its spec check passed 41 of 44 items, and
  the three failed ones (agreement, quadrature and logic_bench) are listed. Faults 3 of 3 in
  222 s.
- `signoff run signoff/sspd.toml` ended SIGNOFF PASS: DRC 0 errors, LVS match, detector_gain met
  at every corner, fault 1 of 1.
- Every failed item is in `signoff/pending`.
- The four planted faults were caught: lpf_r1_width by bandwidth_blocks at 26.958 MHz,
  vco_bank_units by osc_overlap_typ at -745.3 MHz, logic_state_reset by the reset test (which
  exited 1 and printed `reset-test: FAILED`), and layout_open_via by LVS in the sampler's
  configuration.

The table is made by `scripts/results-table` from that run's spec folder, with "transistors,
extracted sampler" written for the rows whose benches hold the sampler. The detector_gain row comes
from the same run's sampler configuration. Its logic rows ran on the parameter files in
`tests/cases/model/`, scratch runs of the bench model on the circuits of commit b6b23a3 (their
first lines name them). The bench logic reads committed files, not this run's, but this run's own
files hold the same entries to the last digit.

Against the recorded run before it (commit 0431199), besides comments, notes and documents only
two development scripts changed (benches/vco/osc_dev.sh and benches/datasheet/osc_stress.ctl, the
device-stress bench's, which no step of CI runs). Every figure of the table and of the sampler's
configuration is the same to the last digit as in that run, and so are the oscillator bench's log,
the loop bench's figure files and the bench model's cold starts at each corner; only the CPU
times differ (the costs' section). The run of commit 0431199 differed from that of commit accbfaf
in `.ci/run` alone: the drawn sampler's configuration runs with the bench scripts' run slots
unset (notes/ci-sspd-slot-timeout.md). Against the run of commit aafe562, the
lock detector's comparators have larger latch nmos and its drivers re-centre its window on the
pump's null over the control range (the lock detector's row below and notes/lockdet-mismatch.md);
its windows at the loop's amplitude are 8.0 / 9.9 / 8.0 ps wide at typ / slow / fast.

The locked row detector_gain's own words ("a 1.2 V peak differential 16 GHz tank ... vctl at 0.6
V") describe the former bench. The bench drives the sampler from its own pulser, with the tank at
the loop's amplitude and vctl at the corner's preset (benches/sspd.sh). The bench model's
characteristic on the same block reads Kpd at lock 4.857 / 3.936 / 6.357 uA/ps at typ / slow /
fast, 3.2 / 0.6 / 7.2 % under the bench's figure. The commits after this run change comments,
notes, plots and documents only.

| Row | Limit | typ | slow | fast | Unit | Status | From | Run |
|---|---|---|---|---|---|---|---|---|
| osc_low: oscillator: lowest frequency of the lowest band over the usable control range (transistors) | at most 15.6 | 14.582 | 13.9671 | 15.2753 | GHz | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| osc_high: oscillator: highest frequency of the highest band over the usable control range (transistors) | at least 16.4 | 17.3377 | 16.6899 | 17.9926 | GHz | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| osc_overlap: oscillator: least overlap of two adjacent bands, positive where they overlap (transistors) | at least 0 | 165.1 | 114.1 | 191.0 | MHz | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| lock_time: cold-start lock from reset release, band search included (model) | at most 4.0 | 2.9128 | 3.5044 | 3.0441 | us | met on the schematic | model | CI run of commit e464ae5 |
| bandwidth: loop bandwidth: unity-gain frequency of the open-loop gain (model) | at least 30 and at most 50 | 40.028 | 39.899 | 35.907 | MHz | met on the schematic | model | CI run of commit e464ae5 |
| phase_margin: phase margin at the unity-gain frequency (model) | at least 50 | 60.97 | 56.75 | 62.5 | deg | met on the schematic | model | CI run of commit e464ae5 |
| jitter: integrated rms jitter of an 8 GHz phase, 10 kHz to 100 MHz; an estimate from simulated sensitivities and device noise (model) | at most 1.5 | 0.1096 | 0.1101 | 0.1088 | ps | met on the schematic | model | CI run of commit e464ae5 |
| jitter_stretch: stretch: integrated rms jitter, 10 kHz to 100 MHz, estimate (model) | at most 1.0 | 0.1096 | 0.1101 | 0.1088 | ps | met on the schematic (stretch) | model | CI run of commit e464ae5 |
| helper_range: highest 8 GHz phase that the helper's divider chain (hdiv4, cml2cmos, tspc4) still divides by 16 correctly, measured on their transistors by the model bench | at least 8.2 | 12.0 | 10.5 | 12.0 | GHz | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| lock_typ: lock on transistors at typical: \|f_osc / (32 f_ref) - 1\| over the final 20 reference cycles | at most 20 | 6.6088 | not run | not run | ppm | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| lock_all: lock on transistors at every corner: \|f_osc / (32 f_ref) - 1\| over the final 20 reference cycles | at most 20 | 6.6088 | 5.0833 | 1.7287 | ppm | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| spur: reference spur at the oscillator, helper off, from the final 20 reference cycles of the closed-loop run (transistors) | at most -40 | -47.321 | -44.176 | -47.611 | dBc | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| spur_stretch: stretch: reference spur, helper off (transistors) | at most -45 | -47.321 | -44.176 | -47.611 | dBc | missed on the schematic (stretch) | transistors, schematic | CI run of commit e464ae5 |
| power: power over both supplies at typical, helper off, all four phases loaded with 30 fF (transistors) | at most 60 | 33.7472 | not run | not run | mW | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| agreement: model against transistors on the closed loop's response to a phase step, at the same corner | at most 20 | 21.64 | 52.39 | 9.84 | % | missed on the schematic; pending | transistors, schematic | CI run of commit e464ae5 |
| quadrature: quadrature error of the four 8 GHz phases into 30 fF, worst over the mismatch run, untrimmed (transistors) | at most 2 | 1.9505 (20 samples) | 2.6319 (20 samples) | 1.5808 (20 samples) | deg | missed on the schematic; pending | transistors, schematic | CI run of commit e464ae5 |
| duty: duty cycle of each 8 GHz phase into 30 fF, worst over the mismatch run, untrimmed (transistors) | at least 47 and at most 53 | 49.7387 to 50.309 (20 samples) | 49.6298 to 50.4587 (20 samples) | 49.8126 to 50.2511 (20 samples) | % | met on the schematic | transistors, schematic | CI run of commit e464ae5 |
| logic_bench: failed checks of the logic's self-checking bench, loops closed around the model, a calibration that can't succeed among its cases | at most 0 | 4.0 | not run | not run |  | missed; pending | logic | CI run of commit e464ae5 |
| logic_reset: outputs unknown after reset in the Icarus reset test | at most 0 | 0.0 | not run | not run |  | met | logic | CI run of commit e464ae5 |
| logic_cal_fail: cases of the logic's bench where calibration can't succeed, each of which must end in cal_fail | at least 1 | 15.0 | not run | not run |  | met | logic | CI run of commit e464ae5 |
| flow_setup_slow: setup slack at the slow corner, 5% derate, 125 MHz (stock OpenROAD flow) | at least 0 | 1.038 | not run | not run | ns | met | logic, OpenROAD flow | CI run of commit e464ae5 |
| flow_hold_slow: hold slack at the slow corner, 5% derate (stock OpenROAD flow) | at least 0 | 0.2863 | not run | not run | ns | met | logic, OpenROAD flow | CI run of commit e464ae5 |
| flow_setup_fast: setup slack at the fast corner, 5% derate, 125 MHz (stock OpenROAD flow) | at least 0 | 3.9566 | not run | not run | ns | met | logic, OpenROAD flow | CI run of commit e464ae5 |
| flow_hold_fast: hold slack at the fast corner, 5% derate (stock OpenROAD flow) | at least 0 | 0.1172 | not run | not run | ns | met | logic, OpenROAD flow | CI run of commit e464ae5 |
| flow_routed: routing violations after the stock OpenROAD flow | at most 0 | 0.0 | not run | not run |  | met | logic, OpenROAD flow | CI run of commit e464ae5 |
| detector_gain (signoff/sspd.toml): mean pump current per ps of tank timing at the lock point, the sampler alone | at least 2.4 | 5.01612 | 3.95786 | 6.84687 | uA/ps | met on the extracted layout | extracted layout | CI run of commit e464ae5 (signoff run signoff/sspd.toml) |

The project's own rows in the same run (`signoff/sspll.toml`), at typ / slow / fast where they run
at every corner:
- The loop's gain as the calibration sets it (bench model): bandwidth_target 40.03 / 39.90 /
  35.91 MHz (35 to 45) and phase_margin_target 60.97 / 56.75 / 62.50 degrees (55).
- Over the eleven references 487.5 to 512.5 MHz: bandwidth_range_low 38.19 / 36.86 / 35.91 MHz
  (30), bandwidth_range_high 41.24 / 42.71 / 46.65 MHz (50) and phase_margin_range 60.75 / 55.37
  / 60.68 degrees (50).
- The gain sensor: ksens_f 1.452 / 1.036 / 1.976 GHz (1.0 to 2.3), ksens_count 0.114 / 0.409 /
  0.127 counts off an ideal counter (within 1), ksens_off 0.69 / 1.20 / 2.21 nA (20). Over 20
  mismatch samples at typ: ksens_mismatch 0.77 % (sigma over mean, 2 %) and ksens_code_typ 1.434
  to 1.479 GHz (1.383 to 1.718, the interval of typ's code).
- The trim: ktrim_monotonic 90.1 / 96.4 / 82.9 ohm (smallest step, above 0), ktrim_linearity
  0.21 / 0.45 / 0.35 % (2), ktrim_codes_typ 0.10 % (2) and ktrim_leakage 146 / 383 / 251 pA
  (1000).
- The lock detector's reads in the closed loop: lockdet_locked (reads out of the window over the
  final 20 cycles) 0 / 0 / 0 of lockdet_reads 5 / 5 / 5, and lockdet_step (out of the window over
  the 24 cycles after the step) 2 / 2 / 1 (fast at its limit).
- The planted faults' rows: bandwidth_blocks 40.476 MHz (the bench loopgain at typ) and
  osc_overlap_typ 165.1 MHz.
- logic_reset_values 0 and logic_reset_leave_pd 0.
- Each bench's CPU in the cost_* rows (the costs' section below).

The lock detector's mismatch run is not a part of this run (its cost: `make lockdet-mm`, How to
run). Its record, doc/tables/lockdet-mm.txt on commit b6b23a3, reads 0 reads out of the window at
every part's own pump null over the nominal devices and 10 samples a corner. Its least margin to
an edge is 0.853 ps at slow and its widest window 13.0 ps, against the design's 1.0 and 12.0 ps
(`signoff/pending`: lockdet_mismatch_margin, lockdet_mismatch_width).

What the table says, in short (the rows named hold the recorded run's figures; a figure given
here names its own run):
- **The oscillator** covers the specification's 15.6 to 16.4 GHz at every corner on the tank's
  real loads (rows osc_low and osc_high), its adjacent bands overlapping at every corner (row
  osc_overlap; 0.8 ns points, notes/osc-short-points.md).
- **The loop on transistors**, started near lock from its preset band and control voltage (bands 6 /
  3 / 11 at 0.523 / 0.625 / 0.707 V, benches/corners.sh) at its preset loop delay (476 / 469 / 518
  ps at typ / slow / fast, moved with the sampler's lock point: benches/corners.sh's header; the
  bench prints its own starting error, phase_err0_ps, 0.383 / 0.528 / 0.040 ps in this run, and
  fails above 4 ps), with the loop-gain code that the logic picks at the corner (3 / 6 / 4: the
  gain sensor's frequency measured in the bench's side run, the Verilated logic's table by
  `sspll-model calcode`), takes a 12 ps reference step at edge 6 (settled to within 1 ps 12 / 12 /
  20 ns after it in this run, benches/loop.sh's header) and locks at every corner within the 20 ppm of
  rows lock_typ and lock_all over the final 20 of 50 reference cycles, with a reference spur under
  the spur row's -40 dBc and under the design's -43 dBc target at every corner (the stretch goal of
  -45 dBc, row spur_stretch, is met at typ and fast and missed at slow) and the power row's figure
  at typ (without the idle blocks' views' draw, about 0.1 mW, notes/loop-views.md). The lock
  detector reads every locked cycle in its window and the step out of it at every corner (the
  project's rows above).
- **The loop model** (on each corner's measured parameters): the loop calibrates its own gain at
  start-up (the control logic's section): the gain sensor's count, 186 / 133 / 253 at typ / slow /
  fast, picks the trim code 3 / 6 / 4, and the loop's crossover (row bandwidth) lies at 40.03 /
  39.90 / 35.91 MHz at the band and code of the 500 MHz cold start, inside the specification's 30
  to 50 MHz and the design's 35 to 45, with its phase margin at 56.7 degrees or more (rows
  phase_margin and phase_margin_target); over the eleven references 487.5 to 512.5 MHz, each at the
  band and code where its cold start locks, it stays within 35.9 to 46.7 MHz and 55.4 degrees or
  more. Before the calibration (the CI run of commit 72cbd79) it read 40.86 / 32.81 / 43.59 MHz.
  fast's table entry is 4, above typ's 3: fast's varactor is flatter where its bands lock (467 to
  630 MHz/V against typ's 627 to 714), which outweighs its sampler's 1.29 times the gain
  (notes/loop-gain-calibration.md, three recorded attempts). The jitter estimate (rows jitter and
  jitter_stretch, 10 kHz to 100 MHz) takes most of its variance from the reference's stated
  profile. Cold starts lock within row lock_time's 4 us at the worst of 487.5, 500 and 512.5 MHz,
  and within the design's 3.6 us target at every corner in this run (at slow 3.50 us at 512.5 MHz,
  where the search takes a fifth trial and ends in band 0).
- **Model against transistors** on the reference step: within the 20 % at fast and over it at typ
  (by 1.64 %) and at slow (row agreement): the model starts from its own lock, not from the
  transistors' state at the step, its band table has few points around the loop's vctl and no
  varactor gate lag, and the pump's charge arrives later than the model's pulse
  (notes/loop-agreement-step.md); at slow the transistors' response to the step is slower than the
  model's (52.39 % at slow, with the slow code's larger R1; 57.51 % before it); not traced further here.
- **The helper's divider chain** (row helper_range) divides at its fixed point of 12.0 GHz at typ
  and fast; at slow 12.0 GHz fails, as before, and 10.5 GHz passes (the former search's 11.7 GHz
  lies between them): over the 8.2 GHz limit at every corner.
- **The divider** holds its duty cycle within row duty's 47 to 53 % over the 60 mismatch samples,
  but the quadrature error passes the 2 degrees at slow (row quadrature;
  notes/div-mismatch-quadrature.md).
- **The logic rows** of this run: no unknown output after reset (logic_reset), every calibration
  that can't succeed ending in cal_fail (logic_cal_fail), the failed checks of the logic's bench
  on the files in `tests/cases/model/` (logic_bench, 4 of 3996 cases, all late starts beside the
  bank's ends; the control logic's section), and the stock
  OpenROAD flow meeting every flow row (setup and hold slack at the slow / fast Liberty corners
  with a 5 % derate, no routing violation).
- **The drawn sampler**: DRC and LVS clean; its gain meets detector_gain at every corner on the
  bench that clocks each copy by its own pulser at the loop's tank amplitude (benches/sspd.sh), 65 %
  over the 2.4 uA/ps at slow, and the bench model's characteristic on the same block agrees with
  it within 10 % at every corner (the recorded run's paragraph above). Its spread from slow to fast,
  1.73 on the bench, misses the design's target of 1.5 (`signoff/pending`: sspd_gain_spread;
  notes/sspd-sharp-edges.md, four attempts).
- **The four planted faults** were caught in this run: the filter's R1 at twice its width by
  bandwidth_blocks (26.958 MHz), the bank cell with its neighbour's units by osc_overlap_typ, the state
  register without its reset by the reset test (the fault's command), the via left out of the
  sampler by LVS.
- **Device stress** (notes/device-stress.md, the datasheet's section 6): npn13G2's collector-emitter
  passes the kit's 1.6 V in the oscillator core (2.01 V at its crests) and the powered-down hdiv4
  tails (2.21 V) at every corner (figures at fast), and in the cmlbuf tails (1.72 V) at fast; no
  sg13_lv pair reaches 1.6 V (the loop runs at fast, before the lock detector's dummy and the
  sampler's own drivers, not rerun; the oscillator runs at every corner on the present circuits). It
  stands in `signoff/pending` as device_stress, with what the design could do.
- **Supply** (notes/supply-sensitivity.md, runs before the lock detector, the sampler's own
  sampling-edge drivers and the pulser's chain of inverters, not rerun): at typ the oscillator
  pushes -149 MHz/V on vddh and -95 MHz/V on vdd at its 16 GHz point; the locked output's phase
  moves -1.70 ps per 10 mV of vdd (the pulser's delays) and at most 0.025 ps per 10 mV of vddh.

Unmet, each with its reason in `signoff/pending`: agreement at typ and slow, quadrature at slow,
logic_bench (four late cold starts beside the bank's ends: the control logic's section), the
sampler's gain spread over the corners against its target of 1.5 (sspd_gain_spread), the lock
detector's margin and width under mismatch against the design's 1.0 and 12.0 ps
(lockdet_mismatch_margin, lockdet_mismatch_width), the device stress above and the sign-off's CPU
budget (signoff_cpu_budget); the stretch row spur_stretch misses at slow.

The detector's decision margins that the former band search counted on (share of right-sign retimed
decisions with fb 1 % and 5 % off the reference) are no longer a part of the bench `model`:
`make decisions` runs them (at least 90.7 / 86.5 / 93.0 % at typ / slow / fast, in the CI run of
commit ed48797; notes/pfd-blind-share-decisions.md).

A check of the loop bench at 200 steps a cycle (`make loop-fine`, the same deck at 0.3125 ps) is
recorded in notes/loop-fine-check.md, on the former sampler and on the filter as it was before R1
was first raised (2206 ohm).

## Blocks and ports

Each leaf is one file, `circuits/NAME.spice`, holding `.subckt NAME` with these ports in this order
(supplies `vdd` 1.2 V and `vddh` 2.5 V, both 5% either way; ground `vss`). One leaf has gained a
port: lpf's c1b, the cold plate of its C1, where the loop-gain trim sits. Four leaves are new: lockdet,
fcount, and the loop-gain calibration's sensor ksens and trim ktrim; fllcp's en is now driven by the
macro's own fcp_en instead of fll_en.
The levels above the leaves, `tspc4` (two tspc2, 2 GHz to 500 MHz: `vdd vss clk en out`), `refdiv4`
(two tspc2) and the macro `sspll`, are files of their own.

| block | rail | ports, in order | what it is |
|---|---|---|---|
| bias | vdd (vddh a port only, unused inside: its header) | vdd vddh vss pd ib_ss ib_vco ib_div ib_buf ib_fll | resistor-set (rppd) constant-gm current reference and pmos mirrors |
| pulser | vdd | vdd vss ref en trk trkb pls plsb refo | reference receiver, track clock of the T&H, pump pulse inside the hold, buffered refo; the pulse width Tp from a chain of eight inv_1 and 3 um of rppd into about 50 fF (before, 17 um of rppd alone), so that it is longest where the track-and-hold gives least: Tp 426 / 613 / 307 ps at typ / slow / fast, against 416 / 500 / 348 ps with the RC line, the pulse ending 407 / 156 / 570 ps before the hold does (its header: benches/pulser/pulser_timing.sp, schematic, scratch runs of 2026-12-22, each output into 20 fF) |
| sspd | vdd | vdd vss inp inn trk trkb pls plsb en ib vctl | AC-coupled T&H with a dummy sampler and sampling-edge drivers of its own beside the switches (two inverters, pmos 12 / nmos 4 um: gtp = not trk, gtn = not trkb; the main and dummy switches' gates on gtp and gtn, so that the turn-off edge is the driver's and not the pulser's trkb, 73 / 54 / 41 ps at slow / typ / fast, which averaged the 16 GHz tank over more than a cycle), vcm 0.99 V at typ (RD1 6 um); pulsed transconductance pump with a dummy pair whose gates sit at vcm, off the hold nodes, its tail 6 x ib (was 4), the sink mirror 1:1 (N2 4 um = N1; it was trimmed to 3.55 um at 4 x ib). Why: on the real pulser at the loop's amplitude the former sampler's gain spread 2.7 from slow to fast and missed detector_gain's 2.4 uA/ps at slow by 37 % (the bench model's characteristic in the recorded run); with the drivers and the pulser's chain the spread from slow to fast is 1.60 on that characteristic and 1.72 on the bench `sspd` (extracted layout, scratch runs of 2026-12-22: its header), over the design's target of 1.5; the search and every size's reason are in its header and notes/sspd-sharp-edges.md |
| lpf | - | vctl vss c1b | passive second-order filter: R1 in series with C1, C2 across (rppd, cap_cmim); C1's cold plate is the port c1b, on the trim ktrim (C1 blocks DC, so the trim's switches sit at 0 V). R1 rppd 2 x 7.3 um (978 ohm at typ), so that R1 + ktrim = 1000 + 90 x code ohm at typ; C1 four cap_cmim of 56.7 um (about 19.3 pF) and an estimated 0.12 pF from its bottom plates to the substrate, C2 21.5 um (about 0.71 pF) (its header; benches/ktrim/ktrim.sp, scratch runs of 2026-12-22) |
| ktrim | vdd | vdd vss c1b k2 k1 k0 | the loop-gain trim: three rppd segments (4, 2 and 1 units of 93 ohm) in series from C1's cold plate to vss, each shorted by an sg13_lv_nmos (48 / 96 / 192 um, inverse to its segment, so that the on-switches' residue falls linearly with the code) when its bit is 0, gates from kit inverters; the C1 branch 1000.0 to 1631.6 ohm in steps of 90.1 to 90.3 ohm at typ (1113 to 1791 at slow, 901 to 1484 at fast, the rppd sheet's corner), leakage at most 383 pA (slow) with the cold plate at 5 mV (its header; benches/ktrim/ktrim.sp, schematic, scratch runs of 2026-12-22) |
| ksens | vdd | vdd vss en fbhf ck | the loop-gain sensor: a gated ring of kit cells (a nand2 and ten inv_1, en = sens_en) whose frequency follows the sampler's gain over process and supply; ck = fbhf OR ring (or2_1), so that fcount counts the ring while the sensor runs (the helper off) and the helper's clock otherwise (the ring stopped, its output low). 1.452 / 1.036 / 1.976 GHz at ck at typ / slow / fast, 186 / 133 / 253 counts over the logic's 32-cycle gate; 0.77 % sigma over 20 mismatch samples at typ; 165 uA running at typ, under 3 nA stopped; fbhf's load 2.7 fF at typ (its header; benches/ksens/, schematic, scratch runs of 2026-12-22) |
| vco | vddh | vddh vss vctl tp tn b3 b2 b1 b0 ib | npn13G2 cross-coupled core, sg13_lv_nmos varactor, 4-bit binary cap_cmim bank |
| coil | - | tp tn ct | pi model of the tank coil, Q = 11 at 16 GHz, ct to vddh |
| div2 | vddh | vddh vss inp inn ip in qp qn ib | CML divide-by-2 of two npn13G2 latches |
| cmlbuf | vddh | vddh vss inp inn outp outn ib | CML buffer, I and Q, each output into 30 fF |
| hdiv4 | vddh | vddh vss inp inn en outp outn | the helper's CML divide-by-4 of the I phase (8 to 2 GHz), two divide-by-2 stages of npn13G2 latches, own rppd-set tails switched from en, whose reference current (about 24 uA at typ) is drawn from en itself; a second instance with en low loads the Q pair alike |
| cml2cmos | vdd | vdd vss inp inn en out | hdiv4's 2 GHz pair to 1.2 V CMOS for the helper |
| tspc2 | vdd | vdd vss clk en q qb | one sg13_lv TSPC divide-by-2 stage |
| pfd | vdd | vdd vss ref fb en up dn | phase-frequency detector of two kit flip-flops (D tied to vdd), reset together by one kit gate (sg13g2_a21oi_2: RESET_B = NOT((up AND dn) OR NOT en)) with no delay cell: the reset's delay is that gate's and the flops' own reset-to-Q (about 300 ps at typ), and each output reaches the rail before the reset acts, so no runt; on ref and fb each divided by 4 by two tspc2 stages inside the block: one comparison per clk125 cycle, so the share of wrong-sign decisions falls from b / 2 ns to b / 8 ns (b the detector's blind time; notes/pfd-blind-share-decisions.md). The ref-side divider is released only after fb's first rising edge after en (a kit flop clocked by the fb divider, retimed on ref's falling edge): it counts the ref edges later than that edge plus t_rel = 1.50 / 1.71 / 1.36 ns (typ / slow / fast), so the first compared pair lies at ref - fb in (t_rel - 2 ns, t_rel], not at the dividers' start phase (its header, benches/pfd/pfd_release.sp) |
| fllcp | vdd | vdd vss up dn en hold ib vctl | dead-zone helper pump; hold ties vctl to mid-rail; its en is the macro's fcp_en (pumps only with en = 1 and hold = 0) |
| retime | vdd | vdd vss up dn clk dec_up dec_dn | transistor flops retiming the detector's decisions into clk125 |
| lockdet | vdd | vdd vss inp inn trk trkb pls plsb en clk ld_hi ld_lo | lock detector on the tank (tp/tn) and the pulser's four clocks. An AC-coupled replica track-and-hold that follows the main sampler: sampling-edge drivers of its own (pmos 5.4 / nmos 1.8 um, 0.75 of the main drivers' ratio to their gate load, so that the window's centre lies within 0.35 ps of the mean of the pump's nulls at vctl 0.35 and 0.70 V at every corner), the sampler's gate mapping and its vcm (0.99 V at typ, RV1 10 um). A dummy track-and-hold on the drivers' other outputs keeps the tank's load the same in both phases (without it the loop's reference spur read -29.5 dBc: notes/lockdet-spur.md). Two StrongARM comparators on its held difference against +-Vw (RW1/RW2 12.5 um), their latch nmos 3 / 0.26 um and tail 1.5 um: at 1 / 0.13 um the latch nmos set most of the comparators' offset, 30 to 50 mV rms at slow (notes/lockdet-mismatch.md). Each comparator output goes through an inverter into a nor set-reset latch (the same load whatever the latch holds: notes/lockdet-read-memory.md), then a four-edge history of kit flops a side, ORed (or4_1) and retimed into clk (clk125). en (ss_en) = 0 gives ld_hi = ld_lo = 1, "no read"; ld_hi = 1 late, ld_lo = 1 early, both 0 in the window. The rising clk125 edge after reference edge n shows the OR of the reads of edges n - 4 .. n - 1 (ld_latency = 1). Its windows at the loop's tank amplitude are the parameter deck's (benches/params/lockdet.sh, inside the bench model; the ld_win_* entries, model figures): -3.91 / +4.10, -5.09 / +4.85 and -4.68 / +3.33 ps from the pump's null at typ / slow / fast (8.0 / 9.9 / 8.0 ps wide; scratch runs of the bench model of 2026-12-22, the committed tests/cases/model/params-*.txt). Under mismatch (make lockdet-mm, doc/tables/lockdet-mm.txt: each part at its own settled pump null at vctl 0.35 and 0.70 V, nominal devices and 10 fixed-seed samples a corner, beside the drawn sampler's extraction): every part reads 0 out of the window at its null. The least margin to an edge is 2.71 / 0.85 / 2.39 ps at typ / slow / fast and the widths are 7 to 13 ps. The design's margin of 1.0 ps and width of 12.0 ps are missed (signoff/pending: lockdet_mismatch_margin, lockdet_mismatch_width). Tank load 9.35 / 9.58 / 9.10 fF a side; 212.4 / 193.6 / 277.7 uA from vdd with en = 1 and 57.5 / 47.3 / 73.4 uA with en = 0 (its load bench on ideal drive, schematic, scratch runs). Not run on this version: the whole-block walk bench (its header) |
| fcount | vdd | vdd vss clk en clr c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 | the band search's frequency counter: a tspc2 prescaler halves clk (fbhf, the helper's 2 GHz) to 1 GHz, a two-flop synchroniser of en (cnt_en) and a 10-bit counter of kit flops count its rising edges while the synchronised en is high; clr (cnt_clr) clears asynchronously; 8 counts a clk125 cycle at f_osc = 32 f_ref, outputs static 6 ns after en falls (384 of 384 at W = 48 at every corner, its header) |

Macro: `sspll vdd vddh vss ref ck0 ck90 ck180 ck270 clk125 b3 b2 b1 b0 pd hold fll_en fcp_en ss_en
dec_up dec_dn ld_hi ld_lo cnt_en cnt_clr c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 k2 k1 k0 sens_en`. fll_en
powers hdiv4 (I), cml2cmos, tspc4 and the pfd; fcp_en is fllcp's enable; ss_en enables the sampler's
pump, the pulser's pump pulse and lockdet; lockdet's clk is clk125; fcount's clk is ksens's ck, which
is fbhf (the same net as tspc4's clock input) while the sensor is off and the sensor's ring while
sens_en is high; k2..k0, the loop-gain code from the logic, set ktrim.

## The drawn sampler

![sspd layout](doc/sspd-layout.png)

`layout/sspd.py` places the kit's own devices (the SG13_dev PCells: nmos, pmos, rhigh, cmim, ptap1,
ntap1, made once per size through the klayout module) and draws every wire with gdstk: 109.7 x 59.1
um (6481 um2 of bounding box, against 92.7 x 58.1 um before the sampling-edge drivers: 6.1 um of
width for the two more tail devices, 10.9 um for the drivers between the halves, 1.0 um of height
for two more track rows; sparse: the 18 x 18 um vcm decoupling capacitor and the 29 um divider
resistor stand at the lower left, beside rows of 6 um; not compacted yet). One Metal3 channel runs
across the block; the sampler (switches, pairs, the drivers and its pmos in two NWell islands) is
mirrored about the drivers in its middle, p side left and n side right, with its capacitors right
over their pins. The drivers sit between the halves since each serves the switches of both: the
single NWell island is split in two, each closed by one driver's pmos, with both drivers' nmos
between them on a ptap1 piece of their own; gtp and gtn, which switch in opposite senses, lie on
tracks apart (gtp, the short row that trk and trkb share, gtn, an empty row, cs). The floor plan and
its reasons are in the script's header and notes/sspd-layout-sharp-edges.md. The extraction (Magic,
capacitance only, each net's total in fF; a scratch extraction of the present script, N2 at 4 um,
2026-12-22): 192.8 fF of wire (161.0 before the drivers), hp / hn 4.71 / 5.22 (5.65 / 6.23 before:
the dummy pair's gates are off the hold nets), sp / sn 9.26 / 9.66, gtp / gtn 12.71 / 13.13, trk /
trkb 3.45 / 4.19 (they now reach only the drivers' gates). Its tank load a side at 16 GHz on the
drawn block's extraction (benches/sspd/sspd_cin.sp, scratch runs of 2026-12-22), tracking / holding:
14.7 / 14.8 fF and 191 / 268 uS at typ, 14.8 / 14.7 fF and 215 / 280 uS at slow, 14.4 / 14.7 fF and
150 / 221 uS at fast: the capacitance within 0.3 fF in both phases, the loss 30 to 47 % higher while
holding (the bench's hold state had read both samplers on until its alter was mended). DRC 0 errors
in the kit's KLayout deck and LVS match (Magic and netgen, 52 devices, 28 nets) in scratch runs of
`signoff run` with `--only drc,lvs,pex` on a copy of `signoff/sspd.toml` (2026-12-22, before N2 went
to 4 um; the sign-off's own DRC and LVS items on this drawing are the next CI run's; the recorded
run's, on the former drawing, were clean). Not seen by this extraction: the drivers' supply path
(about 23 to 28 ohm of vdd track and rise in series with the pull-up of gtp's rise, the sampling
edge, at the kit's sheet resistance; an rc extraction would tell). The former drawing's extraction
cost the detector about a fifth of its gain; the coupling and hold capacitors were resized for the
drawn wire (notes/sspd-extraction.md, notes/sspd-layout-wiring.md). The picture is generated by
`layout/plot.py` (`make plot-layout`) from the GDS of the script at commit 3b0ac25 (N2 at 4 um),
with a 10 um scale bar.

## The control logic

`rtl/sspll_ctrl.sv` (SystemVerilog, clk125; rst_n asserted asynchronously and released
synchronously through two flops; every output a flop but reg_rdata). Its ports:
`clk rst_n dec_up dec_dn ld_hi ld_lo cnt[9:0] band[3:0] pd hold fll_en fcp_en ss_en cnt_en cnt_clr
lock lol cal_fail sens_en kcode[2:0] reg_addr[3:0] reg_wdata[7:0] reg_we reg_rdata[7:0]` (sens_en and
kcode, the loop-gain calibration's, are new, and reg_addr has widened to four bits for its two
registers). ld_hi, ld_lo and cnt pass
through its input register; dec_up and dec_dn stay in the port list and drive nothing: no decision
is taken on the helper pfd's decisions. The band search decides on counts of fcount, lock comes
from lockdet's window reads, and the helper is never woken to check lock. The header gives the
states, every count with its default and reason, the latency in every wait, the register map,
the cold-start count, the loss-of-lock time and the blind spots; in short (state codes as
STATUS[3:0] reads them):
- **PD (0)**, 8 cycles with pd = 1, then **BIAS (1)**, 40 cycles (320 ns at 500 MHz, against the
  bias block's settling of 207 / 294 / 174 ns at typ / slow / fast), hold = 1 in both.
  **The loop-gain calibration runs inside BIAS** and costs no lock time: sens_en = 1 for the whole
  state, the gain sensor ksens clocks fcount, one count round (cnt_clr, then cnt_en for KW = 32
  cycles, the read 3 cycles after) reads its count, and the code kcode = k2..k0 of the filter's
  trim ktrim is a look-up table of the count's interval among the thresholds 124, 142, 160, 177,
  220, 287 and 354: codes 7, 6, 5, 4, 3, 4, 4, 4 from the lowest interval up. The corners' counts
  on transistors, 133 / 186 / 253 at slow / typ / fast at 500 MHz, give codes 6 / 3 / 4, each
  count at least 4.8 % inside its interval; the table turns between typ and fast because fast's
  varactor is flatter where its bands lock (notes/loop-gain-calibration.md). KCAL (address 8)
  reads the code in use and overrides it (KCAL[7] = 1 sets kcode = KCAL[6:4] at once); KCNT (9)
  reads the count >> 2. A restart recalibrates; a loss of lock does not.
- **TRIAL (2)**, the band search with vctl held at mid-rail (hold = 1), fcp_en = 0 and ss_en = 0.
  The helper is woken once a search: fll_en rises at the first trial and stays high through every
  trial and the hand-over. Each trial is one count round: cnt_clr, then cnt_en for W = 48 cycles
  (384 counts at lock, 1 count = 0.26 %), the count read two cycles after cnt_en fell. The first
  trial waits the helper's wake first (WIN[7:6] + 3 = 5 cycles from fll_en's rise to cnt_en's:
  39.0 ns at 512.5 MHz, against fb's first edge 6.0 to 28.0 ns after fll_en on transistors,
  hdiv4.spice); the later trials wait 2 cycles after the band switch. Binary, MSB first, on the
  sign of d = count - 8 W (d >= 0 keeps the bit). The logic keeps the code and |d| of the last
  trial that read fast (F) and of the last that read slow (S), the two bands either side of the
  target (a fifth trial measures band 0 when every trial reads slow), and hands over at S when
  S is within one count (TOL / 4) and F absent or more than two counts (TOL / 2) off; else at F
  when d_F <= TOL (4 counts); else at S when |d_S| < TOL; else (an end band read beyond its
  mid-rail by more than TOL, or a gap in the bank) it goes to the pull-in at the nearer of the two.
  F is the default because the sub-sampling loop alone grabs far better from a fast oscillator
  than from a slow one (in the model: -0.45 % to +1.0 % within 0.4 us at typ and fast).
- **HAND (5)** and **CERT (6)**, the hand-over: hold = 0, ss_en = 1 (the sampler's pump and
  lockdet), fcp_en = 0, the helper still on for fcount's count. The logic counts consecutive
  in-window reads from the hand-over's start; at 8 it enters CERT, whose fresh count round lies
  inside the run (read at run = 61). Lock when the run reaches LCERT = 80 with that count within
  TOL of 8 W: the count rules out a static timing at a wrong frequency (a wrong harmonic reads 12
  counts off, the reads' 1.5625 % alias 6). At S a slow-side check at 80 cycles switches the band
  to F in place when no run of 4 has begun; the hand-over's time limit is 192 cycles, after which
  the first out-of-window read fails it. A failed hand-over goes to the pull-in or to a neighbour
  step by the last count's sign (at most 2 steps a search, the second in the first one's
  direction, never out of the bank, none with force_band).
- **PWAIT (3)** and **PULL (4)**, the pull-in by the helper's pump: the helper restarted (fll_en low
  for one cycle, hold = 1), then fcp_en = 1, hold = 0, ss_en = 0; count rounds of 54 cycles until
  a round reads within TOL or its sign turns against the first round's, then HAND; after PMAX = 6
  rounds a neighbour step, or cal_fail where none is allowed. Taken for an end band's reach, a
  failed hand-over, a neighbour step and a forced band.
- **LOCKED (7)**: lock = 1, ss_en = 1, the helper off (fll_en = fcp_en = 0) and never woken.
  LOUT = 2 consecutive out-of-window reads ("no read" counts as out) raise lol (sticky until
  restart or reset), drop lock and start a new search (at BAND[3:0] with force_band).
- **FAIL (8)**, cal_fail, the safe state: pd = 1, hold = 1, fll_en = fcp_en = ss_en = cnt_en = 0,
  lock = 0, band kept for readback; left only by restart or reset. The macro is then as in PD:
  pd turns the bias block's five currents off, and with them the sampler's pump, the oscillator,
  div2, both cmlbufs and fllcp's bias; fll_en = 0 stops hdiv4, cml2cmos, tspc4, the pfd's fb side
  and detector and fcount's clock. Still powered and drawing: the pulser (receiver, refo, trk and
  trkb), refdiv4 (so clk125 and the logic with its register block run on), retime, the pfd's
  reference-side dividers, the lock detector with en = 0 (its window reference and bias dividers),
  the sampler's and the lock detector's sampling-edge drivers (on trk and trkb, which run on), the
  sampler's vcm divider, fllcp's hold divider (hold = 1) and the rppd bias dividers of the
  vco and div2 on vddh (the datasheet's section 2). Every way to end there: a
  reference outside the bank, a forced band that cannot reach, a band that cannot reach with no
  step left. Codes 9 to 15 are never entered.

Counted from the RTL with the reset values (its header): a cold start locks 351 + L cycles after
reset release, L the cycles from ss_en's rise at the pins to the first in-window read of the run
that certifies (lockdet's latency and the loop's grab): 2.880 us + L at 487.5 MHz, 2.808 us + L at
500 MHz, 2.740 us + L at 512.5 MHz; a fifth trial adds 54 cycles and a switch from S to F 80. Each
read is the OR of four reference edges, so LCERT = 80 reads cover 320 consecutive edges, 640 ns (80
x 8 ns) at 500 MHz, and certify e < width / 640 ns for a window of that width: the present lock
detector's front-end walks on the schematic (circuits/lockdet.spice's header, scratch runs, at 1.16
to 1.18 V peak differential) read 7.0 to 9.0 ps, so 10.9 to 14.1 ppm, under the 20 ppm; its widths
at the loop's amplitude are the parameter deck's in the bench model (the ld_win_* entries of the CI
run's parameter files). On the committed `tests/cases/model/params-*.txt` (the bench model of the
clean-clone CI run of commit 7b3088d, the former lock detector) the widths are 10.0 / 8.0 / 6.0 ps
at typ / slow / fast, 15.6 / 12.5 / 9.4 ppm (arithmetic on the block's figures, not a run). lol
comes within width / e + (LOUT + ld_lat + 2) cycles of a loop that walks at e (ld_lat: the cycles
from the reference edge read to the clk125 edge at which the logic's input flops take it): at 20 ppm
50 ns a ps of width plus those (350 to 450 ns for the walks' 7.0 to 9.0 ps; 500 / 400 / 300 ns, 62.5
/ 50 / 37.5 cycles, on the committed files' widths). The header's blind spots: the reads' aliases at
multiples of 1.5625 % (rejected by the count at the hand-over; after lock, a jump straight to an
alias is not seen, its transit is), a slip to a neighbouring harmonic after lock (the helper is
off), the count's +-1 (the band kept may be the farther of the two by up to two counts), a helper
wake later than the wait (one count lost a ns, on the first trial only), a bank that is not
monotonic, and the helper's barely damped pull-in (the reason it stays the fallback). Its stock
OpenROAD flow run in the header (commit ce91ee9, 2026-12-20): setup slack 0.864 / 3.943 ns and hold
slack 0.283 / 0.108 ns at the slow / fast Liberty corners with the 5 % derate, no routing or antenna
violation, 22871 um2 of design area; the RTL's logic has changed since that commit, so these figures
are not of the RTL as it stands.

`make test` runs Verilator's lint (`-Wall`), the Icarus reset test, the directed Icarus bench and
the logic's bench with the loops closed around the loop model without a parameter file (its run on
the three corners' files is the sign-off's bench logic; `make test-logic-files` runs it by hand),
and the test of the run slots (`tests/lib/slots-test.sh`: six tiny ngspice runs under two slots of
`NGS_SLOTS` are never more than two at once, and a malformed `NGS_SLOTS` fails the run).
- **The reset test** (`tests/logic/reset_test.sv`, `tests/logic/reset-test.sh`) starts with rst_n
  high, so every flop is unknown, asserts it 1 ns in (before the first rising edge), releases it
  and drives every input known (ld_hi / ld_lo, cnt and the dec pins from a fixed-seed LFSR, every
  register address read). It prints reset_unknowns, the output bits (22: band, pd, hold, fll_en,
  fcp_en, ss_en, cnt_en, cnt_clr, lock, lol, cal_fail, reg_rdata) unknown at any clk edge after the
  release, with a negative control that forces pd to x and must be seen; reset_value_errors, the
  outputs off their reset values (pd = 1, hold = 1, fll_en = fcp_en = ss_en = cnt_en = 0, cnt_clr
  = 1, lock = lol = cal_fail = 0, band = 1000) at three reads while rst_n is low (from x, during the
  held reset, after a second asynchronous assertion in mid-run); and the edge at which the
  sequencer leaves PD, which must be the 11th after the release (2 of the synchroniser, 8 of PD,
  1 of the output flop). On scratch copies (the test's header, 2026-12-20, on the count-based
  search and the window-certified lock): the state register without its reset reads 11 unknowns
  and leaves PD at the 12th edge; the cycle counter without its reset never leaves PD; both fail.
- **The directed bench** (`tests/logic/ctrl_tb.sv`, `tests/logic/ctrl-tb.sh`) runs the logic around
  a crude model of the macro written into the testbench (round figures near the schematic's: an
  oscillator, the helper's wake drawn over 0 to 30 ns, fcount, a loop that grabs within 1.25 %, a
  lockdet with a window of +-4 ps and a latency of two cycles, round figures of the bench's own,
  not the circuit's windows or its latency of 1 reference edge): the register block, a forced band
  that reaches and one that cannot, cold starts at eight references (the fifth trial among them),
  an end band whose reach the pull-in decides, two references outside the bank and a restart
  after them, a reset in mid-search, a locked run of 20000 cycles with lone out-of-window reads
  that must never raise lol, losses of lock at 20 ppm, 100 ppm, 0.1 % and 2.5 % that must raise
  lol within the header's bound, and a grab at the wrong harmonic that must never be declared
  locked. It prints failures and cal_fail_cases; a failed check there is listed, not a CI
  failure, and its lock times are no figure of the design (370 to 378 cycles for the cold starts,
  430 with the fifth trial, on the RTL of the header's run).
- **The logic's bench** (`tests/logic/closed_bench.cpp`, `build/bin/logic_bench [--case SUBSTRING]
  [PARAMS...]`) closes the Verilated RTL around the loop model; every case runs on each parameter
  file given (each file's f_ref and wake entries replaced by the case's), serially, every seed
  fixed. Each case is a cold start of a fixed count of clk125 edges with the helper's wake as the
  model draws it. Its cases: the register block (bus); delay_ (487.5, 500 and 512.5 MHz with the
  fb start delay 0 to 30 ns in 0.25 ns steps, 363); state_ (every chain start state at the 30 ns
  delay, 192); drawn_ and drawn30_ (the delay drawn at every wake over 6 to 28 ns and over 0 to
  30 ns, 48); ref_ (references dense around each band's mid-rail frequency and around each end
  of its reach, each with a fixed, a drawn and a 30 ns wake); grid_ (487.5 to 512.5 MHz in 0.1 MHz
  steps, 251); bank_ (the bank's ends, 12); above_bank and below_bank (no band reaches); force_B
  and force_0_unreach (a forced band that reaches and one that cannot, CTRL = 0x6b after BAND);
  ramp_up_, ramp_down_, ramp_slow_ (the reference ramped past the locked band's reach after lock)
  and ramp_follow_ (a ramp the loop must follow); reset_search (a reset in mid-search); hold_
  (100 us locked, 11 references); kcal_override_1 and kcal_override_6 (the gain code forced by
  KCAL). 1320 / 1281 / 1395 cases on the present typ / slow / fast files, 3996 on the three (the
  count moves with the files' bands), 1302 without a file. In every case the gain calibration is
  checked: after BIAS kcode is the logic's table's code of the count read (the table's thresholds
  and codes read from the RTL's text, and a self-test of the logic alone at every count 0 to
  1023), KCAL and KCNT read them back, the code holds to the run's end, and the loop's R1 is the
  filter's at that code at every edge. The oracle: a band "reaches" when its table holds 32 f_ref at
  least 0.1 % inside both ends, "no band reaches" when every table ends at least 0.1 % short, and
  either outcome is allowed between. In every case every 1 us window with lock high throughout is
  within 20 ppm, the sampled timing never slips a carrier cycle while lock is high, and while
  lock is high ss_en = 1, hold = 0, pd = 0, fll_en = 0 and fcp_en = 0 (no lock-flag lie, no wake
  while locked). Where a band reaches: lock within 4 us of reset release, no cal_fail, and lock
  held without lol to the run's end. Where none reaches: no lock, and cal_fail within the run
  (above_bank, below_bank and force_0_unreach in the safe state). A ramp: no lol while the
  reference is inside the band's reach, lol within the logic's stated time after it leaves. It
  prints `failures` (row logic_bench) and `cal_fail_cases` (row logic_cal_fail); a failed check
  is a listed miss, a case that cannot run exits 2. Cost: 216.2 s user + 5.9 s sys (3.7
  CPU-minutes) for 3945 cases on the parameter files of commit 098b9f7, serial (the bench's header;
  the run on the present files, 3981 cases, was not timed).

  **Results** (the model's, not a circuit run: `build/bin/logic_bench
  tests/cases/model/params-typ.txt tests/cases/model/params-slow.txt
  tests/cases/model/params-fast.txt`, on the parameter files of scratch runs of the bench `model`
  on the circuits of commit b6b23a3; the clean-clone CI run of commit e464ae5 read the same):
  failures = 4 in 4 of 3996 cases (typ 1, slow 2, fast 1), cal_fail_cases = 15 (5 a file), no
  gain-calibration check failed.
  - The misses are all references beside the bank's ends that lock after 4 us: bank_lo15+0.10% at
    typ (4.157 us), bank_hi0-0.10% and bank_lo15+0.10% at slow (4.668 and 4.010 us) and
    bank_hi0-0.40% at fast (5.171 us). None is traced further here.
  - Lock where a band reaches: typ 2.755 / 2.856 / 4.157 us (min / median / max), slow 2.765 /
    2.896 / 4.668 us, fast 2.755 / 2.871 / 5.171 us.
  - The files before them (commit aafe562's circuits, the lock detector's window 10.0 ps wide at
    typ) failed 4 checks too, one of them a lock-flag lie at typ (ref_mid8-0.01%_drawn: lock, then
    1954 cycle slips with lock high); that case passes on the present files, whose typ window is
    8.0 ps wide against 10.0 (not traced).
  On the files before those (the bench model of the clean-clone CI run of commit 7b3088d, two points
  a band away from 16 GHz) the bench failed 111 checks in 110 of 3981 cases, 107 of them late cold
  starts at slow, where band 3 read one count slow at the search's hold voltage, on a segment of
  its table between 0.25 and 0.635 V, and the search took band 2 (notes/logic-search-slow-dummy.md);
  on the five-point tables, which hold a point near the hold voltage, those misses are gone (not
  traced further). Earlier results: notes/logic-bench-results-history.md.

The sign-off bench `logic` (`benches/logic.sh`) runs the reset test for rows logic_reset,
logic_reset_values and logic_reset_leave_pd, and the logic's bench on the three corners' parameter
files (`tests/cases/model/params-*.txt`, made by `benches/model-params.sh` inside the bench
`model` of a CI run, their first lines naming it) for rows logic_bench and logic_cal_fail.

## The loop model

`src/model/` holds the event-driven loop model in C++, each step named by the equation it
implements: the filter's R1, C1, C2 state solved exactly between events (hold's divider by its
matrix exponential), the oscillator's phase integrated along its band's frequency table, the
sampler's mean current from its table against the timing error at each reference edge, delivered
over the pump pulse after its delay, the pumps' compliance at the rails, the helper's fb edges, the
pfd's states with its reset delay and its ref-side release, fllcp's currents and dead zone on
its own enable, retime's latency, lockdet's window reads and fcount's count; the
open-loop gain, continuous and sampled, with its unity-gain frequency and phase margin
(`openloop.hpp`); and the jitter estimate (`noise.hpp`): each noise source shaped by the closed loop
and integrated from 10 kHz to 100 MHz. A wrapper closes the model around the Verilated sspll_ctrl
(`src/model/closed.*`, `src/model/vl/`, built by `scripts/build-vl.sh`). The command line
`sspll-model` (`src/tools/model/`) has four subcommands: `cold` (cold starts around the logic from
reset release, vctl at mid-rail: `lock_us`; `--wake` below), `openloop` (`bw_mhz`, `pm_deg`), `jitter` (`jitter_ps`
and each source's share) and `step` (the response to the loop bench's reference phase step from
the settled loop, at the transistors' settled vctl with its band table shifted to lock there and
the measured load on vctl added to the filter's C2, for `step_err_pct`). For the datasheet's
plots, `cold ... --trace FILE` writes one reference's cold start per clk125 edge (vctl, band,
frequency error, phase, state, lock) and `jitter ... --spectra FILE` each source's output phase
noise on the grid that the jitter is integrated on.

The parts added for the new logic (`src/model/loop.hpp`, each named by its equation there):
- **lockdet** (L1 to L3): at each reference edge with ss_en = 1 the read is taken from the
  sampler's own timing error, relative to the pump's null (the rising zero crossing of the
  sampler's table nearest zero), against two windows taken modulo the carrier period, one around
  the lock crossing and one near the opposite crossing; out of both, ld_hi on the high side and
  ld_lo on the low side. At each clk125 edge the pins show the OR of the reads of four reference
  edges, those ending ld_latency edges before it, n - ld_latency - 3 .. n - ld_latency for the
  clk125 edge after reference edge n (in-window only when all four were); both 1 while ss_en = 0
  or while any of the four has no read. The circuit's ld_latency is 1 (circuits/lockdet.spice: the
  rising clk125 edge after edge n shows the OR of the reads of edges n - 4 .. n - 1, checked
  against every clk125 read of its parameter deck at the three corners). Reading all four edges
  removes the alias at 1 / 256: an oscillator 3906 ppm off walks half a period, 31.25 ps, a clk125
  cycle, so a read of one edge a cycle would read it in the two windows in turn at every read once it starts in one. The replica's own offset, noise and
  kick-back are not modelled beyond what the window edges say.
- **fcount** (E11, K4): the 1 GHz (f_osc / 16) from the helper's chain, running only while
  fll_en = 1 and after the chain's start; a count on each 1 GHz rising edge while the last of
  fcount_sync_edges synchroniser flops holds 1, modulo 1024; cnt_clr clears at once. The pins
  show the count once static (fcount_settle, 6 ns, after cnt_en's fall) and the count with every
  bit inverted before that, a read made wrong on purpose that the logic must not take.
- **The helper's wake** (E10): at each rise of fll_en the chain starts after a delay, fixed or drawn
  afresh at each wake, uniform over a range, and in a start state (hdiv4's, tspc4's two stages'
  and fcount's prescaler's), fixed or drawn; one generator seeded from the file, never from the
  time. While fll_en = 0 the chain makes no edge.
- **The pfd's release** (E5), as circuits/pfd.spice states it: the ref-side divider counts only the
  reference edges later than fb's first rising edge after fll_en's rise plus pfd_release_delay
  (t_rel), and the first comparison pairs fb's pfd_first_edge-th edge (3) with the 2nd counted
  reference edge, so that with ref and fb at 500 MHz it lies at ref - fb in (t_rel - 2 ns, t_rel].
- **fcp_en** (E6): fllcp pumps only with fcp_en = 1, fll_en = 1 and hold = 0.
- **A reference ramp** (R1): the reference's frequency held, then linear to a new value, then
  held, each edge where its phase reaches a whole number (the logic's bench ramps the reference
  out of a band's reach after lock).

Their parameter file entries: ld_win_lo_ps, ld_win_hi_ps, ld_win2_lo_ps, ld_win2_hi_ps (in ps from
the pump's null, in the sampler table's timing convention) and ld_latency (reference edges), all
required: a file without them fails to load; pfd_ref_release (optional, 1 by default: the release
rule; 0 the former pfd) and pfd_release_delay (required with the release); the wake's optional
fb_start_delay, fb_start_random with fb_start_delay_lo and fb_start_delay_hi, fb_restart_random,
fb_restart_seed, chain_set and the chain_hdiv4_state, chain_tspc4_state and chain_fcount_state
entries (by default no delay and the chain on its grid from t = 0); and fcount's optional
fcount_sync_edges (2), fcount_settle (6 ns) and fcount_delay (0). `benches/model-params.sh` now
writes both: the ld_* entries from the lock detector's parameter deck (`benches/params/lockdet.sh`,
its walk on the block's front end and first history flops beside the sampler on the tank at the
loop's amplitude at 2 ps a reference edge, each walk cut after its window's first out-of-window
read, and its latency from a short run of the whole block beside it: 534 / 545 / 494 CPU-s at typ
/ slow / fast in the clean-clone CI run of commit 5554fab)
when it makes all bands, as in the bench `model`; with some bands only, as in the loop bench's side
run, whose file only `sspll-model step` reads, the deck is not run and the entries are written as
the model's test window (-4 / +4 ps, 27.25 / 35.25 ps, latency 1), each line marked as not
measured; pfd_release_delay from the helper deck's release flop plus half a reference period and
the pfd release bench's retiming setup. The three corner files in `tests/cases/model/` are the
files that `benches/model-params.sh` wrote inside scratch runs of the bench `model` (`signoff sim
signoff/sspll.toml model --corner CORNER`) on the circuits of commit b6b23a3, with the gain sensor,
the trim and five points a band, copied unchanged below one first line that names those runs (in
the format of `scripts/params-from-run`, which reads a sign-off run folder); none is edited by hand, and every circuit entry is measured by that bench's decks
(f_ref is the specification's 500 MHz and the pumps' supply the corner's, as their comment lines
say; the entries left out take the model's defaults, as the files list them): the ld_* entries
from the lock detector's parameter deck (-4.246 / +5.765, -2.360 / +5.647, -3.118 / +2.882 ps;
29.008 / 37.007, 28.874 / 36.880, 28.168 / 34.163 ps; ld_latency = 1 at typ / slow / fast) and
pfd_release_delay from the helper deck (1.512 / 1.726 / 1.368 ns). `sspll-model cold ... --wake LO_NS HI_NS SEED` draws the
helper's wake afresh at each rise of fll_en: the chain's start delay uniform over [LO_NS, HI_NS]
ns and its start state, from the generator seeded with SEED (each reference's run starts it
afresh); without it the file's wake entries hold.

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
compliance, a step of the band tables, garbled parameter files that must fail),
`tests/model/test_lockcount.cpp` (on a flat band table, so that the pumps cannot move the
oscillator and its timing error and count are known in closed form: fcount's count over a gate,
the window read at known timing errors in a 62.5 ps period, the read in the running loop, the
latency, the four-edge OR against the alias at 1 / 256, where an oscillator 3906 ppm fast walks
half a period a clk125 cycle and must read out at every edge while a static timing reads in,
"no read" with ss_en = 0, the wake's delay and chain state, the pfd's release against worked
edge times, fcp_en, a reference ramp's edges against the closed form, and the lockdet entries of
the parameter file, required and in order) and `tests/model/test_noise.cpp` (the 1/f^2 and 1/f^3
integrals, kT/C, a flat source through a first-order loop, the reference's share through the
typical filter against a closed-form integral, R1's transfer against a direct network solve,
garbled noise files), with `benches/noise/test_isf.sh` for the kick reader.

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
| `osc` (`benches/osc.sh`: `benches/osc.sp` in three ngspice runs side by side) | vco and coil on the tank's real loads: div2, both cmlbufs into 30 fF, both hdiv4 held off, cml2cmos, the sspd clocked by the real pulser from a 500 MHz reference through 50 ohm (pump off), and the lock detector's front end and first flops (the view lockdet_reads of `benches/views.spice`: its back end reaches nothing of the tank; the same 36 points to the printed digit, notes/loop-views.md); every band at both ends of the control range (0.25 and 0.95 V) and 1 to 3 points around 16 GHz; each point 0.8 ns at 1 ps from a current pulse into the tank, counting 0.3 to 0.8 ns, the sampler's hold after its own edge (within 0.033 % in frequency of the former 3 ns points: notes/osc-short-points.md) | f_low_ghz, f_high_ghz, overlap_mhz, bands16 (how many bands reach 16 GHz), and vctl16 and kvco16 of every band that reaches 16 GHz |
| `loop` (`benches/loop.sh`) | the whole macro on transistors, helper off, 50 reference cycles at 1.25 ps (50 steps a 16 GHz cycle): from a preset band and control voltage (`benches/corners.sh`) with the oscillator near lock at the first edge (the bench fails a start more than 4 ps off); at edge 6 every later reference edge comes 12 ps earlier (a phase step, the acquisition that the agreement reads); 24 cycles for its response to settle, then the final 20 measured (notes/loop-cost-cut.md); the macro's copy with nine instances by views (`benches/views.spice`: fcount, cml2cmos, tspc4 and retime, digital or powered down and static in this run, by their off states with their pins' loads; the pfd likewise, but for the cells it has on ref, its first ref-side divider stage and the nand2 that gates ref, kept as in the block, since with en low that stage still switches with ref (the view's header); both hdiv4, held off, by their input followers and loads, and fllcp, off, by every device on vctl; the lock detector by its front end and first flops on transistors; every analog block, every block on the tank, on vctl, on the reference path and on the four phases stays on transistors); the lock detector's retimed reads formed from its first flops by its back end's rule (`benches/loop-reads.awk`) at every rising clk125 edge as the logic's input flops take them; KLU at every corner (notes/loop-op-klu.md). Before it, the model's parameters at the preset band (`benches/model-params.sh --step-only`: the sampler's characteristic, the filter at every trim code, the gain sensor's frequency and the band's table, the entries that the step does not read written as not measured), from which `sspll-model calcode` gives the loop-gain code that the logic picks at the corner (the deck's k2..k0 and the model's step take it); beside it, the load on vctl besides the filter (`benches/params/vctl-load.sp`, on the same copy of the macro); after it, the loop model on the step alone, from the transistors' settled state | lock_ppm, spur_dbc, power_mw, ld_reads_final and ld_out_final (the lock detector's reads over the final 20 cycles and how many of them were not in the window), ld_reads_step and ld_out_step (the same over the 24 cycles from the step edge), for the project's rows lockdet_locked, lockdet_reads and lockdet_step, phase_err0_ps, step_ps, phase_step_ps, pre_step_dev_ps, settle_ns, step_settle_ns, phase_dev_ps, step_err_pct, cpu_s |
| `model` (`benches/model.sh`) | the helper's divider chain (div2, hdiv4, cml2cmos, tspc4 into the pfd's fb divider) from a source through the tank's impedance at fixed 8 GHz-phase points: 12.0 GHz, and 10.5 and 9.0 GHz side by side only where 12.0 fails, 8.0 GHz only where all three fail (notes/model-divider-points.md); the loop model's parameters measured at the corner (`benches/model-params.sh`: the band tables in two phases, every band at five points (0.25, 0.45, 0.6, 0.75 and 0.95 V) from the oscillator bench's 0.8 ns deck and the bands that straddle 16 GHz at 3 ns points around it from `benches/params/bands.sp` (a 0.8 ns point within 0.1 V of a 3 ns point of its band left out), the held-off hdiv4 there by its input followers (notes/band-tables-points.md, notes/hdiv4-standin-bands.md); the sampler's characteristic (`benches/sspd-char.sh`: two copies, one with its own pulser and bias block from the 500 MHz reference through 50 ohm, the other clocked by ideal copies of its clocks, the tank at the loop's amplitude and vctl at the corner's preset, 10 reference cycles at the corner's lock timing estimate, then walks each way of 2 steps of 1.25 ps, 5 of 2.5 ps and 3 of 5 ps, 21 reference cycles at a fixed 1.25 ps trap step; Kpd at lock from the bracketing pair, since near lock the steps are 1.25 ps: on the sampler with its sharp sampling edges a pair 2.5 ps apart read about 9 % under a pair 1 ps apart, the bench `sspd`'s, its header); the block decks, the divider chain's delay among them; the pfd's release delay; and the lock detector's parameter deck `benches/params/lockdet.sh`, the whole block beside the sampler on the tank at the loop's amplitude walked 2 ps a reference edge across both crossings, each walk cut after the window's first out-of-window read (25 reference cycles at every corner with the script's present walk lengths, a1 / a2 = 10 / 9: arithmetic on its case table), for the ld_* entries, notes/lockdet-deck-segments.md) the gain sensor's frequency into fcount (`benches/params/ksens.sp`) and the filter's C1 branch at every trim code (`benches/params/lpf.sp`, lpf with ktrim); and its noise figures (`benches/model-noise.sh`, 24 kicks); the model's cold starts around the Verilated logic at 487.5, 500 and 512.5 MHz (the logic's gain calibration in each), its open-loop gain at the band and gain code where the 500 MHz start locks, a cold start at each of the eleven references 487.5 to 512.5 MHz in 2.5 MHz steps with the open loop at each one's band and code, and its jitter estimate. Its ngspice runs go as parallel streams, each one thread (MODEL_JOBS, default 4: the band streams, the lock detector's deck, the line of block decks and the line of divider points side by side, at most MODEL_JOBS + 2 at once; MODEL_JOBS=1 is the serial bench, with the same entries and figures); the bench and its ngspice runs go at nice 10, its streams' sessions at the scheduler group's nice 5, and each loop transistor run has a session of its own, so that on a shared machine the loop bench's single-threaded transistor runs keep their cores (notes/ci-autogroup.md) | fb_fmax_ghz, lock_us, bw_mhz, pm_deg, bw_range_lo_mhz, bw_range_hi_mhz, pm_range_lo_deg, jitter_ps and each source's jitter_*_ps, cpu_s |
| `logic` (`benches/logic.sh`), no corners | the Icarus reset test of sspll_ctrl, and the logic's bench with the loops closed around the loop model on the parameter files of the three corners (`tests/cases/model/params-*.txt`), one logic_bench a file side by side, their counts summed | reset_unknowns, reset_value_errors, reset_leave_pd_off, failures, cal_fail_cases, cpu_s |
| `loopgain` (`benches/loopgain.sh`), at typ | the loop's open-loop gain from block figures alone, at the gain code that the logic picks from the gain sensor's frequency (`benches/params/ksens.sp`): the filter's .ac at every trim code (`benches/params/lpf.sp`), the sampler's characteristic (`benches/sspd-char.sh`, the same deck as the bench model's) and two 3 ns points of the preset band (`model-params.sh --points`), then `sspll-model openloop`; the short bench that sees R1, the planted filter fault's target (notes/fault-lpf-short-bench.md) | bw_mhz, pm_deg (row bandwidth_blocks), cpu_s |
| `flow` (`flow/run.sh`), no corners | sspll_ctrl through the kit's stock OpenROAD flow on ihp-sg13g2 at 125 MHz (slang synthesis, CORNERS = slow fast, a 5 % derate in the SDC, the asynchronous reset's own constraint, placed, clock tree, fillers before detailed routing, routed, finished), then each Liberty corner's own setup and hold slack from 6_final.odb with that corner's Liberty alone, and the router's DRC and antenna counts from the flow's final reports | setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns, violations, cpu_s |
| `sspd` (`benches/sspd.sh` with `benches/sspd.sp`, a command bench in `signoff/sspd.toml`) | the drawn sampler alone on its extracted layout, each copy as the macro drives and loads it and each clocked by its own pulser (circuits/pulser.spice on transistors and kit cells) and fed by its own bias block from one ideal 500 MHz reference through 50 ohm; refo into 15 fF, 8.5 fF of wire on each clock, the lock detector's gates and clock wire on trk, trkb, pls and plsb and its tank load on the pins; the tank a differential 16 GHz sine through 30 ohm a side at the loop's own amplitude at the corner (`benches/corners.sh` corner_amp, with 5.4 fF of tank wire a side, the bench model's drive), started at its rising zero crossing; vctl held at the corner's preset lock voltage. The lock point is found over the whole tank period: pass 1, eight copies 62.5 / 8 ps apart and one with no tank signal (the kick-back), 3 reference cycles; pass 2, a pair 1 ps apart about the lock point, 5 cycles, its slope read in cycle 5 (a pass 3 only where that pair does not bracket the lock point); trap at a fixed 1.25 ps, the loop bench's and the bench model's step; it fails if the pins' amplitude is 2 % off or the slope moves more than 3 % from cycle 4 to 5 (benches/sspd.sp's header, notes/sspd-bench-own-pulser.md). Before, every corner's copies were clocked by sources with the typical pulser's edges on a 1.2 V tank with vctl at 0.6 V | kpd_ua_ps (row detector_gain), lock_dt_ps, held_mv, kick_mv, pins_mv, cpu_s |
| `div` (`benches/div.sp`) | div2 and both cmlbufs into 30 fF, hdiv4 on I running and the held-off one on Q (the helper-on state, the worse of the two for quadrature), from a 16 GHz source of the tank's amplitude and impedance; 20 fixed-seed mismatch samples at each corner, 3.2 ns at 1 ps, 8 output cycles measured after 16 to settle (within 0.03 degree and 0.003 % of the 0.3125 ps deck: notes/div-step-check.md), KLU with a finer gmin stepping so that every sample's operating point converges (notes/div-sspd-bench-cost.md) | quad_err_deg, duty_pct, cpu_s |
| `ksens` (`benches/ksens/ksens.sp`) | the gain sensor (ksens) into the real fcount, sens_en, cnt_clr and cnt_en from sources through kit buffers in the logic's order, the logic's 32-cycle gate of 8 ns, the count read after it; the ring's frequency from its edges, its stage delays, its supply running and stopped, fbhf through its gate with the ring stopped; trap at a fixed 10 ps step (27,420 steps) | ksens_f_ghz, ksens_count, ksens_count_err (rows ksens_f, ksens_count), ksens_ioff_na (ksens_off), cpu_s |
| `ksens_mc` (`benches/ksens/ksens-mc.sp`), 20 mismatch samples at typ | the sensor's ring alone on fcount's clock pin (its tspc2), 25 ns at 10 ps | ksens_f_ghz (rows ksens_mismatch, ksens_code_typ), cpu_s |
| `ktrim` (`benches/ktrim/ktrim.sp`) | lpf with ktrim at each code 0 to 7: the C1 branch's series resistance from the .ac admittance at vctl 0.6 V (1 kHz and 100 MHz), R1 alone, the residue at code 0, and the off switches' drain current at code 7 with the cold plate at 5 mV | r_code0_ohm .. r_code7_ohm, step_min_ohm, step_dnl_max_pct, code_err_max_pct (rows ktrim_monotonic, ktrim_linearity, ktrim_codes_typ), leak_pa (ktrim_leakage), cpu_s |

The project's own rows on the bench `loop` (in `signoff/sspll.toml`), all three from the lock
detector's retimed reads in the closed loop on transistors: lockdet_locked, ld_out_final at most 0
(over the final 20 reference cycles the loop is locked and its timing static, so no read may fall
outside the window); lockdet_reads, ld_reads_final at least 4 (the 20 cycles hold 5 clk125 reads, so
a run in which the reads were not taken fails); lockdet_step, ld_out_step at least 1 (the 12 ps
reference step takes the timing past the window's upper edge, to +8.5 / +9.5 / +11.5 ps at typ /
slow / fast from the start's pull on the former sampler, notes/loop-cost-cut.md, so at least one
read after it must say so). A lock detector that always reads "in window", or never, fails one of
them. The recorded run's figures of the three rows are in the Results section (below its table).

Each bench prints its own CPU time as the figure cpu_s (user and system seconds of its ngspice
runs and programs: `scripts/ngspice-cpu.awk` at the end of a deck's .control, bash's times in the
command benches), and the project's stretch rows cost_osc, cost_div, cost_model, cost_loop,
cost_loopgain, cost_logic, cost_flow (and cost_sspd in `signoff/sspd.toml`) print it in the
sign-off's table without a limit: a CPU time moves with the machine's load, so it gates nothing.
`scripts/ci-costs` sums the figures by bench and corner from the run folders, and `.ci/run`
prints it and the whole run's own time (`/usr/bin/time`).

Each leaf cell is judged by the bench that measures it (`[[cell]]` in `signoff/sspll.toml`, no
Liberty): vco and coil by `osc`; div2 and cmlbuf by `div`; hdiv4, fcount, cml2cmos, tspc2, pfd
and retime by `model` (its chain deck loads the helper's clock with fcount, its helper deck runs
the whole pfd, its retime deck retime, and the logic's bench closes the loop around the count);
bias, pulser, sspd, lpf, fllcp and lockdet by `loop` (the lock detector read in place through its
three rows; its tank load also sits on the oscillator bench).

### Planted faults

Four `[[fault]]` entries, each a slip that a designer could make, each a patch in
`tests/cases/faults/` whose first lines say that it is a deliberate test bug. `signoff run`
applies each to a copy of the project (and its build), reruns the one check that must catch it
there, and passes the fault only if an item that passes in the clean tree fails in the copy; a
crash is no catch (a fault given as a command passes when the command fails on the patched copy,
printing its `says` text, and runs cleanly on a clean one). Each is aimed at the shortest bench
that sees it, since a fault reruns its row at every corner, and the faults run after every other
check:

| fault | configuration | the slip | caught by | rerun |
|---|---|---|---|---|
| `lpf_r1_width` | sspll.toml | the loop filter's R1 (rppd) drawn 4 um wide instead of 2 um: half its resistance | row bandwidth_blocks (the project's row on the short bench `loopgain` at typ: the filter's, the sampler's and the lock band's figures with the model's open-loop gain at the gain code that the logic picks): the crossover moves with Kpd Kvco R1. R1 is rppd 2 x 7.3 um, 978 ohm at typ, and with the trim at code 3 (the logic's pick at typ) the C1 branch reads 1270.6 ohm in the clean tree and 784.3 ohm with the patch (circuits/ktrim.spice's header, benches/ktrim/ktrim.sp, scratch runs of 2026-12-22); the bench `loopgain` read 40.741 MHz on the clean tree (`signoff sim`, scratch), and the model's open loop on that run's parameter file with the branch's table lowered by R1's half read 27.09 MHz, under the row's 30 MHz (arithmetic and a model run by hand, not the patched copy's bench: the CI run's faults check gives that) | the bench `loopgain` at typ (before, the whole bench `model` at typ, 57 CPU-minutes in the CI run of commit 7b3088d) |
| `logic_state_reset` | sspll.toml | the sequencer's state register without its reset (the reset branch writes out to_pd and leaves out `state <= ST_PD`) | the Icarus reset test itself (`tests/logic/reset-test.sh`, whose figures the bench `logic`'s row logic_reset reads), run as the fault's command: 11 unknown outputs after release and the exit from PD one edge late on the patched copy, where it fails saying `reset-test: FAILED` (0 and no such line on a clean copy) | the reset test, on the patched copy and on a clean one (a few CPU-seconds; before, the whole bench `logic`, its closed-loop bench on three parameter files included, about 8 CPU-minutes) |
| `vco_bank_units` | sspll.toml | the oscillator bank's cell 2 given the unit count of its neighbour, cell 3 (its capacitors 8 units instead of 4, its switch parts left at 4) | row osc_overlap_typ (the project's copy of the locked row osc_overlap at typ) of the bench `osc`: -772.9 MHz between codes 3 and 4 at typ (163.9 without it; `signoff sim signoff/sspll.toml osc --corner typ` on a patched copy, before the lock detector) | the bench `osc` at typ (at three corners, aimed at the locked row osc_overlap, in the CI runs before this one) |
| `layout_open_via` | sspd.toml | one Via2 left out of `layout/sspd.py`: one of the dummy MD2's two drain fingers open from its net csd | LVS (netgen: an extra net and an unmatched device; with the drivers drawn, the patch regenerated at the script's new lines, a scratch LVS of the patched copy on 2026-12-22 read 19 sg13_lv_nmos against 18 and 29 nets against 28, notes/sspd-layout-sharp-edges.md) | the sampler's GDS and LVS |

No fault weakens the design: each patch lives only in the copy. A slip in the drawn sampler (its
coupling capacitors at a quarter of their area, which read detector_gain 1.855 uA/ps at typ on the
former sampler) is not among them: signoff judges a row over all its corners as one item, and
detector_gain missed at slow in the recorded run, so no fault could turn it from passing into
failing (notes/fault-sampler-row-already-failing.md). That reason is the former sampler's and the
former bench's: whether the row passes at every corner on the sampler with its own drivers, so that
a fault could be aimed at it, is the next CI run's to say. Aiming the oscillator's fault at its
bench showed that `sspll-measure osc` failed outright on a table with no band at 16 GHz; it now
measures such a table and the row shows the gap (notes/osc-measure-no-crossing.md). The bench
`logic` prints the reset test's three checks as figures (reset_unknowns for row logic_reset,
reset_value_errors and reset_leave_pd_off for the project's own rows logic_reset_values and
logic_reset_leave_pd in `signoff/sspll.toml`), so that a logic slip reads as a failed row rather
than as a bench that could not run; `make test` still fails on any of them.

## How to run

On a fresh machine with ngspice, Magic, netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`,
`signoff` on the PATH and `$PYTHON_EXE`, a Python with the klayout module:

    bash .ci/run            # installs what it uses, builds, runs the tests beside the sign-off, prints signoff/pending
    make all && make test   # builds the C++ programs and the sampler's GDS, and runs the tests only
    make layout             # build/layout/sspd.gds only; make plot-layout redraws doc/sspd-layout.png
    make flow               # the logic's stock OpenROAD flow by hand (flow/run.sh, under build/flow)
    make plots              # the datasheet's PNGs from a sign-off run's folders (matplotlib from the
                            # registry into build/pyenv; PLOT_RUN=build/signoff/sspll by default, the
                            # folder `signoff run signoff/sspll.toml` fills; each caption names its run
                            # from its folder, with the commit of the checkout it ran in: run it there
                            # while HEAD is the run's commit, or give PLOT_RUN_COMMIT)

The layout script needs gdstk, which is not on the machine: `make` (and `.ci/run`) makes
`build/pyenv`, a Python environment on `$PYTHON_EXE`, and installs gdstk there from the package
registry with pip. The GDS is built, never committed.

`bash .ci/run` took 65.1 minutes of wall time and 414.1 CPU-minutes on this machine's 8 cores at
commit e464ae5 (the costs below).

### What the sign-off costs

The budget is CPU time, the sum of every run's user and system time, since CI has 120 minutes on
the machine that submits, which may have 2 cores: the whole sign-off (both configurations, every
bench at every corner and sample, the four planted faults' reruns) should take at most 200
CPU-minutes and, on 8 cores, at most 45 minutes of wall time. **It fits in neither, and three
attempts to make it fit are recorded** (notes/ci-cost-attempt-3.md).

The clean-clone CI run of commit e464ae5 (`bash .ci/run` in a fresh clone with ../shared beside it
and an empty HOME, `nproc` 8, nothing else of this project running; its last line prints the whole
run's `/usr/bin/time`) took **65.1 minutes of wall time and 414.1 CPU-minutes** (user 24671 s,
system 173 s; the build and `make test` included; its largest process 0.92 GiB). That is against
72.6 and 422.1 for commit 0431199 and 68.4 and 393.6 for commit accbfaf (both of the same circuits
and benches), 39.6 and 227.2 for commit aafe562, 43.5 and 247.1 for commit 72cbd79, 49.7 and
319.7 for commit de78cad, 63.8 and 372.8 for commit f6fa595, 63.4 and 376.0 for commit 5554fab,
74.0 and 459.8 for commit e861a4a and 109.2 and 500.6 for commit 3e5a595, in the same kind of
run. Each bench prints its own CPU as cpu_s (the rows cost_*), and `scripts/ci-costs` sums them
from the run folders (408.6 CPU-minutes; the other 5.5 are the build, `make test`, DRC, LVS,
extraction and signoff itself):

| part | typ | slow | fast | in all | commit 0431199's run |
|---|---|---|---|---|---|
| bench model | 3175 s | 3502 s | 3186 s | 164.4 min | 3082 / 3628 / 3364 s |
| bench loop | 1960 s | 2080 s | 2354 s | 106.6 min | 1949 / 1811 / 2055 s |
| bench osc | 634 s | 711 s | 610 s | 32.6 min | 676 / 812 / 816 s |
| bench ksens | 639 s | 564 s | 609 s | 30.2 min | 603 / 525 / 647 s |
| bench ksens_mc (20 samples at typ) | 121 s | | | 2.0 min | 123 s |
| bench ktrim | about 1 s | about 1 s | about 1 s | under 0.1 min | about 1 s a corner |
| bench div (20 samples a corner) | 343 s | 368 s | 467 s | 19.6 min | 465 / 469 / 409 s |
| bench sspd (`signoff/sspd.toml`) | 298 s | 290 s | 352 s | 15.7 min | 345 / 363 / 333 s |
| bench loopgain (typ) | 416 s | | | 6.9 min | 388 s |
| bench logic | 374 s | | | 6.2 min | 320 s |
| bench flow | 706 s | | | 11.8 min | 677 s |
| faults | loopgain 296 s; osc 462 s; the reset test seconds | | | 12.6 min (222 s of wall time) | 17.1 min (304 s of wall time) |

No deck of a bench changed between the two runs, so their differences, 0.74 to 1.17 a bench and
corner (the faults' reruns 0.73 and 0.75), are the host's and the load's from hour to hour, not
the design's. The wall time is set by the three loop runs: each waits for its side run (the
corner's model parameters for the agreement row, through the bench scripts' run slots,
benches/lib/ngspice.sh, behind the bench model's streams), so their transistor runs started 22.6,
25.9 and 38.7 minutes into the run at fast / slow / typ (38 to 47 minutes in the run of commit
0431199; why the side runs had their slots sooner this time was not traced). The last
other bench (the bench model at fast) ended 54.3 minutes in; from then on only the loop bench's
typ run ran, on one of the 8 cores, to 61.4 minutes, and the faults' reruns followed. In the
sampler's configuration, whose corners run one after another (`-j 1`) and take no run slots, each
corner's first ngspice pass started within 17 s of its turn; its spec check took 1051 s of wall
time against 1081 s.

On 2 cores a run at this run's cost needs about 207 minutes (414.1 CPU-minutes over 2 cores), past
CI's 120; at the cost of the run of commit aafe562, 114 minutes, inside 120 only if both cores stay
busy to the end. The 200 CPU-minute budget is missed either way (`signoff/pending`:
signoff_cpu_budget; notes/ci-cost-attempt-3.md records the three attempts and what is left: the
rows' own evidence, each deck already cut to the points its figures read, and the repeats across
benches that the sign-off's layout keeps, each bench simulating what it prints).

`make decisions` runs the detector's decision margins (about 25 minutes a corner) outside CI.
`make lockdet-mm` runs the lock detector's mismatch run (benches/lockdet/mm.sh through `signoff
sim benches/lockdet/mm.toml`: 33 parts of 5 to 8 CPU-minutes each, about 40 minutes on 8 cores)
outside CI, whose 2-core budget it would break, and records its results in
doc/tables/lockdet-mm.txt; it exits non-zero when one of its rows is missed, with the table
written.

While designing, `signoff sim signoff/sspll.toml BENCH --corner typ` runs one bench at one corner;
`scripts/sim DECK CORNER RUNDIR` runs a development deck by hand and `scripts/loop-by-hand CORNER`
runs the closed-loop bench outside signoff; `scripts/loop-presets` and `scripts/loop-timing` make
its presets (notes/loop-step-presets.md), and `make loop-fine` runs it at 200 steps a cycle;
`scripts/params-by-hand CORNER RUNDIR` makes the model's parameter file of a corner outside
signoff, and `build/bin/logic_bench [--case SUBSTRING] [PARAMS...]` runs the logic's bench on any of
them (`--case`: only the cases whose name holds SUBSTRING, each with its trace).

## Layout of the repository

- `circuits/`: one block a file, hand-written SPICE; each header gives the topology, the reason for
  each size (gm/ID and delay tables in `doc/tables/`, made by `scripts/tables.sh` from the device
  decks in `benches/devices/`) and the measured figures with the runs that made them.
- `benches/`: plain ngspice decks and the bench scripts. The sign-off benches stand at the top
  (`osc.sh` with `osc.sp`, `loop.sh` with `loop.sp`, `model.sh` with `model.sp`, `sspd.sh` with
  `sspd.sp`, `loopgain.sh`, `div.sp`, `logic.sh`), with the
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
- `benches/datasheet/`: the datasheet's development benches (device stress, supply
  pushing and the locked phase against each supply, the macro's supply draw in each mode at typ),
  never run by sign-off; their figures and runs are in notes/device-stress.md,
  notes/supply-sensitivity.md and notes/mode-power.md. Their stress measurement,
  `stress.py`, has a known-answer self-test that `make test` runs (`test_stress.sh`).
- `tests/cases/faults/`: the four planted faults' patches (each a deliberate test bug, applied by
  signoff to a copy).
- `notes/`: each design failure met on the way, with its cause and fix.
