# Logic: the loop-gain calibration in BIAS (sens_en, kcode, KCAL, KCNT)

**Why.** The loop's bandwidth follows Kpd x R1 x Kvco, so it moves with process, supply and
temperature (the model, CI run of commit 72cbd79: 40.86 / 32.81 / 43.59 MHz at typ / slow / fast
against the project's 35 to 45 MHz). At start-up the logic counts a gated ring oscillator (the
sensor, circuits/ksens.spice) with the band search's counter fcount, looks the count up
in a table and sets the 3-bit code of the filter's series trim (circuits/ktrim.spice:
R1 + trim = 1000 + 90 x code ohm at typ). The circuits and the macro's wiring (fcount's clk pin
taking fbhf OR the ring) are in circuits/; this note covers rtl/sspll_ctrl.sv only.

**What the logic does.**
- New ports: `output logic sens_en`, `output logic [2:0] kcode`; `reg_addr` widened from [2:0]
  to [3:0]. Both outputs are flops, cleared by the synchronised reset (sens_en 0, kcode 3).
- State BIAS (1): sens_en = 1 for the whole state, 0 in every other state (a flop of the state
  decode: at the pins from E1 after BIAS's entry to E1 after its exit).
- One count round inside BIAS, with the header's round rules: pre = KPRE = 2, window KW = 32
  cycles (localparams, not registers). cnt_clr is high at the pins E1 to E2 (it was high in PD),
  cnt_en is high at the pins for exactly 32 cycles (E3 to E35), the input flops take cnt at E37
  (the read at p = pre + KW + 3 = 37), the calibrated code and KCNT are written at E38, kcode
  reaches the pins at E39. cnt_clr is high again from p = 38 while BIAS lasts.
- BIAS lasts max(bias_settle, KPRE + KW + 4 = 38) cycles. With the reset value of START
  (bias_settle = 40) the round fits: **the cold start gains 0 cycles** (351 + L, as before). With
  START[7:4] below 5 BIAS lasts 38 cycles rather than less.
- Table: kcode = (count < KT1) + (count < KT2) + ... + (count < KT7), KT ascending, so a low count
  (slow silicon) gives a high code. The first version's KT1..KT7 = 160, 175, 190, 205, 220, 240,
  260 were placeholders until the sensor's counts were measured; they are now 124, 142, 160, 177,
  220, 287, 354, from the sensor's counts on transistors at the corners (133 / 186 / 253 at slow /
  typ / fast, benches/ksens/ksens.sp) and the codes the loop model needs there (the RTL's header
  gives the derivation). At the sensor's 1.04 to 1.98 GHz at fcount's clk pin (fcount counts its
  rises / 2) a window of 32 cycles reads 133 to 253 counts.
- Override: KCAL[7] = 1 makes kcode = KCAL[6:4] at the next clk edge after the write's edge,
  whatever the count; KCAL[7] = 0 gives back the last calibrated code.
- A restart (CTRL[0]) goes PD -> BIAS and calibrates again (kcode keeps the previous code until
  that round's read); a loss of lock starts a new search from TRIAL (or PWAIT with force_band)
  with no BIAS, so no new calibration (kcode and KCNT stay).

**Registers** (reg_addr[3:0]; 0 to 7 unchanged):
- 8 KCAL, reset 0x33: [2:0] the code in use (ro, the pins kcode), [3] 0, [6:4] the override
  value (rw, reset 3), [7] override enable (rw, reset 0).
- 9 KCNT, ro, reset 0: the sensor's last count >> 2.
- 10 to 15: no register, read 0, writes ignored.

**What was run (2026-12-22, on this RTL).**
- `verilator --lint-only -Wall rtl/sspll_ctrl.sv`: 0 warnings.
- `tests/logic/reset-test.sh build/x/hc/reset-test`: reset_unknowns = 0 (of 26 output bits, the
  new ones included, reg_addr stepping through all 16 addresses), reset_value_errors = 0 (with
  kcode = 3 and sens_en = 0 among the reset values), PD left at edge 11 (expected 11), negative
  control 1.
- The fault tests/cases/faults/logic-state-reset.patch, applied to a copy of rtl/ and tests/
  under build/x/hc/pcopy with `patch -p1 --batch --forward`: applies (hunk at an offset of 267
  lines, no fuzz), and the reset test fails on it (reset_unknowns = 12, PD left at edge 12).
  The patch was not regenerated. A copy without kcal's reset: reset_unknowns = 6, fails.
- `tests/logic/ctrl-tb.sh build/x/hc/ctrl-tb`: directed_failures = 0, directed_cal_fail_cases = 5.
  Its new checks: sens_en = (the state before the edge is BIAS) at every edge of every case; KCAL
  0x33 and KCNT 0 at reset, 10 to 15 read 0, writes to 9 to 15 change nothing; eight sensor
  frequencies, one a code (1171.9 to 2187.5 MHz: counts 150, 168, 182, 197, 212, 230, 250, 280,
  each read exactly as f_sens / 2 x 32 x 8 ns; codes 7 down to 0, KCNT = count >> 2, cnt_en high
  32 cycles with sens_en, each then locked with the code kept); the override (5 and 7 forced one
  edge after the write and read back as 0xd5, 0xf7; released: the calibrated code); a restart
  recalibrates (code 4 from 197 counts), an override on across a restart holds its code and the
  calibration underneath reads back when it is released; four losses of lock with the sensor
  changed meanwhile: no BIAS, kcode and KCNT unchanged. The cold starts' lock cycles are the
  same as on the RTL before the calibration (HEAD's bench on HEAD's RTL in a scratch folder:
  365 to 373, 423 with the fifth trial; only the losses of lock's cycle counts differ, by the
  bench's drawn phases).
- The OpenROAD flow (`SIGNOFF_DIR=build/x/hc/flow FLOW_CORES=2 flow/run.sh`, as the bench `flow`
  runs it): setup slack 0.8956 ns at slow (at hp[3] from cnt_q[3], the hand-over's logic, not the
  calibration's) and 3.8185 ns at fast (the port reg_rdata[7] from reg_addr[0], the read mux, now
  16 addresses), hold slack 0.2783 ns at slow and 0.1080 ns at fast (ldl_q from the port ld_lo),
  violations 0 (0 routing, 0 antenna nets); 1983 cells from synthesis, 194 flops, all
  sg13g2_dfrbpq_1 (a generic yosys synthesis counts 175 flops on the RTL before the calibration
  and 194 on this one: the 19 new ones are kovr_v 3, kovr_en 1, kcal 3, kcnt 8, sens_en 1,
  kcode 3); design area 27713 um^2 at 36 %; 273 CPU s, 2 min 49 s wall. The SDC sets its
  input and output delays on all_inputs and all_outputs, so the new ports (kcode, sens_en,
  reg_addr[3]) are constrained with no edit (6_final.sdc lists them); flow/ was not changed.
- Not run: the closed-loop bench (build/bin/logic_bench) and the loop model's gain code
  (`sspll-model calcode`), which src/model and tests/logic/closed_bench.cpp take up; no circuit.

**Design failures.** None in the logic. The first run of the extended directed bench listed 7
failed checks, all of the bench's own timing, not of the RTL: (1) a check of kcode = 3 and
sens_en = 0 placed after the register reads, by which time the sequence was in BIAS (sens_en = 1
there, correctly); moved to 3 edges after the release; (2) the read-only checks of KCNT and KCAL
after writes to 9 to 15, made while BIAS's count arrived (KCNT read 0x30 = 192 >> 2, KCAL 0x34:
the count, not the write); moved to a locked sequence past BIAS; (3) four override checks taken
1 ns after the write's bus cycle, before kcode's output flop took the new value (one edge after
the register's); the checks now wait that edge, and the header states the latency.

**Open points.** The count scales with the clk125 period
(+-2.5 % over 487.5 to 512.5 MHz, about a third of a table step), so near a threshold the
reference alone can move the code by one; the table is set from counts at
the reference of the measurement. One calibration a start: a drift after lock is not followed.
