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
margin and the jitter estimate. The design follows the
sub-sampling architecture of "A 56 GHz 19 fs RMS-Jitter Sub-Sampling Phase-Locked Loop for
112 Gbit/s Transceivers" (Kurth et al., Sections II.A
to II.D), moved to a 16 GHz HBT core and divider on a 2.5 V rail.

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
spots. `make test` runs Verilator's lint (`-Wall`, clean), the Icarus reset test (`reset_unknowns`,
with a negative control that forces an output to x and must be seen), a directed Icarus bench
around a rough oscillator and detector model written into the testbench (`directed_failures`,
`directed_cal_fail_cases`; a failed check there is listed, not a CI failure) and the logic's bench
with the loops closed around the C++ loop model (`build/bin/logic_bench`,
`tests/logic/closed_bench.cpp`: `failures`, `cal_fail_cases`; an optional argument names a
parameter file, or several: every case runs on each). The sign-off bench `logic`
(`benches/logic.sh`) runs the reset test for row logic_reset and the closed-loop bench on the
model's parameter files of the three corners (`tests/cases/model/params-*.txt`, made by
`benches/model-params.sh` inside the bench `model` of a CI run, their first lines naming it) for
rows logic_bench and logic_cal_fail. What the bench shows (its misses are listed in its output and
in `signoff/pending`): cold starts lock in 2.96 to 3.11 us at typ and slow and at fast but one, the
cold start at 487.5 MHz at fast, where the search ends at band 15 and its end window reads
one-sided at mid-rail, so a pull-in by the helper alone must prove the band first (4.09 us from
mid-rail in `sspll-model cold`, 4.29 us from a discharged filter in the bench;
notes/logic-end-band-cal-fail.md); at slow, four cold starts whose target lies within 0.12 % of the
mid-rail frequency of the band next to the one chosen report lock on a loop that is not locked (the
verify reads a static phase; the watch after lock catches three of them at 9.0 to 9.4 us;
notes/logic-slow-corner-false-lock.md); and with the helper's fb edges starting 4 ns late at each
wake, as hdiv4's are estimated to be (not measured), the wake_* cases miss at every corner
(notes/logic-search-late-fb-start.md). Every calibration that can't succeed (a reference above or
below the bank, a forced band that can't reach) ends in cal_fail at every corner.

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
and each source's share) and `step` (the response to a phase step from the loop bench's preset,
for `step_err_pct`).

Its parameters come from block runs at each corner, made by the bench `model` itself
(`benches/model-params.sh`): the oscillator's 16 band tables on its real loads (the oscillator
bench's deck), the sampler's mean current against timing with the real pulser at the loop's own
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
inverse Laplace form, the lpf header's design equations, a phase step against a second-order closed
form and an exact sampled recursion, a frequency ramp through the pfd and retime, the pumps'
compliance, a step of the band tables, garbled parameter files that must fail) and
`tests/model/test_noise.cpp` (the 1/f^2 and 1/f^3 integrals, kT/C, a flat source through a
first-order loop, R1's transfer against a direct network solve, garbled noise files), with
`benches/noise/test_isf.sh` for the kick reader.

## Results

The table is made by `scripts/results-table` from signoff's `spec/table.md` and `spec/values.csv`
of the run it names; "transistors, schematic" figures come from the transistor schematics with
estimated wire loads (no layout is extracted yet); "model" figures come from the loop model on
parameters that the bench `model` measured on those schematics at the same corner. A mismatch row
shows the worst of its 20 samples at each corner (the range, for duty). Rows not met or not built
stand in `signoff/pending` with their reasons.

Recorded runs: the clean-clone CI run of commit 1c1e111 on 2026-12-19 (`bash .ci/run`, with
../shared beside it and an empty HOME): `make test` passed (362 measurement checks, 63 model,
49 noise, 6 kick-reader, the logic's lint, reset test, directed bench and closed-loop bench), and
every row below but the oscillator's was measured; its osc bench ran out of its 30-minute time-out
on a machine that was also carrying other work, so its verdict was FAIL (the time-outs are now 60,
120 and 120 minutes for osc, model and loop). The oscillator's rows come from the CI run of commit
ed48797 (the oscillator, its loads and its bench have not changed since). Two rows were measured
again at commit b87363f with the same programs, since the benches changed after 1c1e111: lock_time
(`sspll-model cold` at 487.5, 500 and 512.5 MHz on that CI run's parameter files; the run itself
took 500 MHz alone: 3.032 us at every corner) and the logic rows (`signoff sim signoff/sspll.toml
logic`, on the three corners' parameter files; the run itself took the typ file alone: 5 failed
checks, 3 cal_fail cases). The Run column names each figure's run. Made with
`scripts/results-table build/signoff/sspll/spec "CI run of commit 1c1e111 (2026-12-19)"` and those
rows replaced. "not run" marks a corner that the row does not name; "-" a figure that no bench
printed yet.

| Row | Limit | typ | slow | fast | Unit | Status | From | Run |
|---|---|---|---|---|---|---|---|---|
| osc_low: oscillator: lowest frequency of the lowest band over the usable control range (transistors) | at most 15.6 | 14.7497 | 14.1182 | 15.4605 | GHz | met on the schematic | transistors, schematic | CI run of commit ed48797 (2026-12-19) |
| osc_high: oscillator: highest frequency of the highest band over the usable control range (transistors) | at least 16.4 | 17.612 | 16.9495 | 18.2777 | GHz | met on the schematic | transistors, schematic | CI run of commit ed48797 (2026-12-19) |
| osc_overlap: oscillator: least overlap of two adjacent bands, positive where they overlap (transistors) | at least 0 | 165.4 | 114.7 | 187.5 | MHz | met on the schematic | transistors, schematic | CI run of commit ed48797 (2026-12-19) |
| lock_time: cold-start lock from reset release, band search included (model) | at most 4.0 | 3.1097 | 3.1097 | 4.0944 | us | missed at fast; pending | model | sspll-model cold at commit b87363f (worst of 487.5, 500 and 512.5 MHz) on the parameter files of the CI run of commit 1c1e111 |
| bandwidth: loop bandwidth: unity-gain frequency of the open-loop gain (model) | at least 30 and at most 50 | 43.626 | 26.017 | 46.727 | MHz | missed on the schematic; pending | model | CI run of commit 1c1e111 (2026-12-19) |
| phase_margin: phase margin at the unity-gain frequency (model) | at least 50 | 60.46 | 63.28 | 60.44 | deg | met on the schematic | model | CI run of commit 1c1e111 (2026-12-19) |
| jitter: integrated rms jitter of an 8 GHz phase, 10 kHz to 100 MHz; an estimate from simulated sensitivities and device noise (model) | at most 1.5 | 0.109 | 0.111 | 0.1092 | ps | met on the schematic | model | CI run of commit 1c1e111 (2026-12-19) |
| jitter_stretch: stretch: integrated rms jitter, 10 kHz to 100 MHz, estimate (model) | at most 1.0 | 0.109 | 0.111 | 0.1092 | ps | met on the schematic (stretch) | model | CI run of commit 1c1e111 (2026-12-19) |
| helper_range: highest 8 GHz phase that the helper's divider chain (hdiv4, cml2cmos, tspc4) still divides by 16 correctly, measured on their transistors by the model bench | at least 8.2 | 12.0 | 12.0 | 12.0 | GHz | met on the schematic | transistors, schematic | CI run of commit 1c1e111 (2026-12-19) |
| lock_typ: lock on transistors at typical: \|f_osc / (32 f_ref) - 1\| over the final 20 reference cycles | at most 20 | 2.999 | not run | not run | ppm | met on the schematic | transistors, schematic | CI run of commit 1c1e111 (2026-12-19) |
| lock_all: lock on transistors at every corner: \|f_osc / (32 f_ref) - 1\| over the final 20 reference cycles | at most 20 | 2.999 | 4.3565 | 3.0155 | ppm | met on the schematic | transistors, schematic | CI run of commit 1c1e111 (2026-12-19) |
| spur: reference spur at the oscillator, helper off, from the final 20 reference cycles of the closed-loop run (transistors) | at most -40 | -46.29 | -46.203 | -45.101 | dBc | met on the schematic | transistors, schematic | CI run of commit 1c1e111 (2026-12-19) |
| spur_stretch: stretch: reference spur, helper off (transistors) | at most -45 | -46.29 | -46.203 | -45.101 | dBc | met on the schematic (stretch) | transistors, schematic | CI run of commit 1c1e111 (2026-12-19) |
| power: power over both supplies at typical, helper off, all four phases loaded with 30 fF (transistors) | at most 60 | 33.8895 | not run | not run | mW | met on the schematic | transistors, schematic | CI run of commit 1c1e111 (2026-12-19) |
| agreement: model against transistors on the closed loop's response to a phase step, at the same corner | at most 20 | 17.51 | 29.74 | 12.53 | % | missed on the schematic; pending | transistors, schematic | CI run of commit 1c1e111 (2026-12-19) |
| quadrature: quadrature error of the four 8 GHz phases into 30 fF, worst over the mismatch run, untrimmed (transistors) | at most 2 | 1.9233 (20 samples) | 2.647 (20 samples) | 1.609 (20 samples) | deg | missed on the schematic; pending | transistors, schematic | CI run of commit 1c1e111 (2026-12-19) |
| duty: duty cycle of each 8 GHz phase into 30 fF, worst over the mismatch run, untrimmed (transistors) | at least 47 and at most 53 | 49.7384 to 50.3103 (20 samples) | 49.6278 to 50.4577 (20 samples) | 49.8018 to 50.2418 (20 samples) | % | met on the schematic | transistors, schematic | CI run of commit 1c1e111 (2026-12-19) |
| logic_bench: failed checks of the logic's self-checking bench, loops closed around the model, a calibration that can't succeed among its cases | at most 0 | 22 | not run | not run |  | missed; pending | logic | signoff sim logic at commit b87363f (the three corners' parameter files) |
| logic_reset: outputs unknown after reset in the Icarus reset test | at most 0 | 0.0 | not run | not run |  | met | logic | CI run of commit 1c1e111 (2026-12-19) |
| logic_cal_fail: cases of the logic's bench where calibration can't succeed, each of which must end in cal_fail | at least 1 | 9 | not run | not run |  | met | logic | signoff sim logic at commit b87363f (the three corners' parameter files) |
| flow_setup_slow: setup slack at the slow corner, 5% derate, 125 MHz (stock OpenROAD flow) | at least 0 | - | not run | not run | ns | not measured; pending | logic, OpenROAD flow | - |
| flow_hold_slow: hold slack at the slow corner, 5% derate (stock OpenROAD flow) | at least 0 | - | not run | not run | ns | not measured; pending | logic, OpenROAD flow | - |
| flow_setup_fast: setup slack at the fast corner, 5% derate, 125 MHz (stock OpenROAD flow) | at least 0 | - | not run | not run | ns | not measured; pending | logic, OpenROAD flow | - |
| flow_hold_fast: hold slack at the fast corner, 5% derate (stock OpenROAD flow) | at least 0 | - | not run | not run | ns | not measured; pending | logic, OpenROAD flow | - |
| flow_routed: routing violations after the stock OpenROAD flow | at most 0 | - | not run | not run |  | not measured; pending | logic, OpenROAD flow | - |

What the table says, in short:
- **The oscillator** covers 14.1 to 18.3 GHz over the corners on the tank's real loads, its bands
  overlapping by at least 114.7 MHz.
- **The loop on transistors**, started 12.5 ps off lock from its preset band and control voltage,
  locks at every corner to 3.0 to 4.4 ppm over the final 20 of 50 reference cycles, with a reference
  spur of -45.1 dBc or better and 33.9 mW at typ.
- **The loop model** (on each corner's measured parameters): the sampled loop crosses over at
  43.6 / 26.0 / 46.7 MHz with 60.5 / 63.3 / 60.4 degrees of phase margin at typ / slow / fast; the
  bandwidth misses the specification's 30 MHz at slow (notes/lpf-bandwidth-slow.md). The jitter
  estimate is 0.109 / 0.111 / 0.109 ps rms (10 kHz to 100 MHz), 75 to 80 % of its variance from
  the reference's stated profile; the oscillator's share rests on a deliberately high bound of
  its 1/f^3 part. Cold starts lock in 3.11 us at typ and slow at the worst of 487.5, 500 and
  512.5 MHz, and in 4.09 us at fast, over the 4 us, at 487.5 MHz.
- **Model against transistors** on the phase step from the preset: 17.5 / 29.7 / 12.5 %, over the
  20 % at slow (notes/agreement-sampler-startup.md).
- **The divider** holds its duty cycle at 49.6 to 50.5 % over the 60 mismatch samples, but the
  quadrature error reaches 2.647 degrees at slow against 2 (notes/div-mismatch-quadrature.md); the
  helper's chain divides by 16 up to the search's bound of 12.0 GHz at every corner.
- **The logic** has no unknown output after reset; its bench around the model ends every
  calibration that can't succeed in cal_fail (9 cases over the three corners' files) and misses 22
  checks (listed in the bench's output): the cases with the helper's fb edges starting late at each
  wake, four false locks at slow, and the 487.5 MHz cold start at fast.
- Not built: the logic's flow, the drawn sampler, the planted faults and the datasheet.

The detector's decision margins that the band search counts on (share of right-sign retimed
decisions with fb 1 % and 5 % off the reference) are no longer a part of the bench `model`:
`make decisions` runs them (at least 90.7 / 86.5 / 93.0 % at typ / slow / fast, in the CI run of
commit ed48797; notes/pfd-blind-share-decisions.md).

A check of the loop bench at 200 steps a cycle (`make loop-fine`, the same deck at 0.3125 ps) is
recorded in notes/loop-fine-check.md, on the filter as it was before R1 was raised.

## Sign-off

The project is signed off by `signoff`, a tool that this project needs and does not contain (it is
installed on the build machine; `signoff help` describes it). `signoff run signoff/sspll.toml` runs
the project's benches at the specification's corners (typ, slow, fast) and holds each figure to the
specification's limits, copied unchanged into `signoff/sspll.limits.toml`. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the one list of what is not met or not built yet, each with its reason.
(`signoff/sspd.limits.toml` holds the drawn sampler's own row; its configuration comes with the
layout, and until then `sspd_layout` stands in `signoff/pending`.)

The sign-off benches, each run at every corner:

| bench | what it runs | figures |
|---|---|---|
| `osc` (`benches/osc.sp`) | vco and coil on the tank's real loads: div2, both cmlbufs into 30 fF, both hdiv4 held off, cml2cmos, and the sspd clocked by the real pulser from a 500 MHz reference through 50 ohm (pump off); every band at both ends of the control range and around 16 GHz, 1 ps step | f_low_ghz, f_high_ghz, overlap_mhz, and vctl16 and kvco16 of every band that reaches 16 GHz |
| `loop` (`benches/loop.sh`) | the whole macro on transistors, helper off, from a preset band and control voltage with the oscillator 12.5 ps early of its lock timing at the first reference edge; 50 reference cycles at 1.25 ps (50 steps a 16 GHz cycle), the final 20 measured; beside it, the preset band's table and the sampler's characteristic at the corner, and then the loop model from the same band, vctl relative to lock and starting error | lock_ppm, spur_dbc, power_mw, phase_err0_ps, phase_dev_ps, settle_ns, step_err_pct |
| `model` (`benches/model.sh`) | the helper's divider chain (div2, hdiv4, cml2cmos, tspc4 into the pfd) from a 16 GHz-range source through the tank's impedance; the loop model's parameters measured at the corner (`benches/model-params.sh`) and its noise figures (`benches/model-noise.sh`); the model's cold starts around the Verilated logic at 487.5, 500 and 512.5 MHz, its open-loop gain and its jitter estimate | fb_fmax_ghz, lock_us, bw_mhz, pm_deg, jitter_ps and each source's jitter_*_ps |
| `logic` (`benches/logic.sh`), no corners | the Icarus reset test of sspll_ctrl, and the logic's bench with the loops closed around the loop model on the parameter files of the three corners (`tests/cases/model/params-*.txt`) | reset_unknowns, failures, cal_fail_cases |
| `div` (`benches/div.sp`) | div2 and both cmlbufs into 30 fF, hdiv4 on I running and the held-off one on Q (the helper-on state, the worse of the two for quadrature), from a 16 GHz source of the tank's amplitude and impedance; 20 fixed-seed mismatch samples at each corner | quad_err_deg, duty_pct |

## How to run

On a fresh machine with ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` on the PATH:

    bash .ci/run            # installs what it uses, builds, runs the tests, signs off, prints signoff/pending
    make all && make test   # builds the C++ programs and runs their tests only

The CI run of commit 1c1e111 took 76 minutes for the sign-off on a machine that also ran
about three other simulations and builds; alone it is about 45 to 50 minutes (the sum of its runs'
CPU time over 8 cores), over the 30 minutes aimed at. What costs it, as wall time of each run (signoff runs one bench a core, side by side; the
model and loop benches run two ngspice processes at once for part of their time, so the machine
carries up to 13 at the start):

| bench | runs | wall time of a run, alone | what sets it |
|---|---|---|---|
| loop | 3 corners | about 25 min (42 on a loaded machine) | the whole macro (with both held-off hdiv4, 37 npn13G2 each) at 1.25 ps for 100 ns; beside it the preset band's table (about 3 min) and the sampler's characteristic and start-up (about 5 min) for the agreement |
| model | 3 corners | about 40 min | the parameters' 16 oscillator band tables on the real loads (the oscillator bench's own deck again, 35 to 38 points), the block decks (about 4 min), the sampler's characteristic (about 4 min), the noise decks (about 5 min); the divider search (2 points, about 7 min) runs beside them |
| osc | 3 corners | 14 to 15 min | 36 to 38 points of 3 ns at 1 ps, each with the real tank loads |
| div | 60 samples | 39 to 64 s each | 4.2 ns at 0.3125 ps |
| logic | 1 | under a minute | the Icarus reset test and the logic's bench on the three corners' parameter files |

The model bench measures the oscillator's tables itself, so the 16 bands are simulated twice a
corner (once by the osc bench); that and the loop bench's 25 minutes set CI's time, over the 30
minutes aimed at. Ways to it not taken yet: fewer or shorter osc points, and a loop bench whose
oscillator tables come from the same run. `make decisions` runs the detector's decision margins
(about 25 minutes a corner) outside CI.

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
  `model-noise.sh` (the noise figures, `benches/noise/`); `model-decisions.sh` runs under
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
- `signoff/`: the configuration, the locked limits and `pending`.
- `notes/`: each design failure met on the way, with its cause and fix.
