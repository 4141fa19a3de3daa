// Directed, self-checking bench of sspll_ctrl (Icarus Verilog, -g2012) around a crude behavioural
// model of the macro, written in this bench. It is not the loop model: frequencies, ranges and
// rates below are round figures near the schematic's, chosen to exercise the logic.
//
// Model (one step per clk125 cycle, 8 ns)
//   oscillator  f = fmid(band) + dv + drift, fmid(b) = 17600 - 190 b MHz (band 0 the highest,
//               band 15 the lowest, as the bank); dv, the control voltage's share, spans
//               +-150 MHz around mid-rail (adjacent bands overlap by 110 MHz); hold = 1 ties dv
//               to 0 at once; pd = 1 stops everything (no decisions change).
//   detector    error e = f / (32 f_ref) - 1; the compared phase walks by e * 8 ns a cycle, modulo
//               8 ns; the sign is right (up when slow, dn when fast) except in one stretch of
//               1.05 ns of each walk (wrong sign, the slow corner's 13 of 100 at 1 %) and the
//               next 0.25 ns (no decision). Within 3 MHz of the target the helper holds the phase
//               inside the retiming flop's resolution: no decision.
//   retime      decisions reach dec_up / dec_dn two cycles late; for the two cycles after any
//               change of band, hold or fll_en, and after fll_en rises, the bench drives the WRONG
//               sign on purpose (the logic must wait them out); with fll_en = 0 the outputs keep
//               their last value, as the transistor flops do.
//   helper pump with fll_en = 1 and hold = 0: dv moves 2 MHz a cycle towards the target on
//               each raw decision (up: faster), clipped to the +-150 MHz range.
//   sub-sampling loop with ss_en = 1: holds f on the target when it is within 20 MHz of it.
//
// Changed with the logic's hand-over and lock check (rtl/sspll_ctrl.sv header): the reset values
// of WIN (48), PULL (0x84) and HAND (0x06); the search's result, which may now lie one band
// from the exact binary result (a trial counts 24 decisions); the locked outputs, read after the
// watch that keeps the helper on for 768 cycles from lock; and 8000 cycles for the new lock after
// a loss of lock (it goes by the helper's pull-in with proof). The model above is unchanged; with
// it, a search one band off can end at a band that cannot reach the target, which the logic's
// hand-over then reads as locked (the blind spot its header states).
// Changed with the end band's pull-in (the logic no longer calls cal_fail from one window at
// mid-rail): no expectation changed; the two unreachable references now end in cal_fail after
// the pull-in by the helper alone at the end band, 748 and 476 cycles after the start instead of
// 332 (a run of this bench on that RTL), still at bands 0 and 15 in the safe state.
//
// Cases: the register block (reset values, write and read back, STATUS read-only, restart bit
// reads 0); a forced band (no search); six references whose targets are reached in bands 0, 3,
// 8, 8, 11 and 15, each checked for the band where the search ends (the highest code whose
// mid-rail frequency is above the target), for lock at a band whose range holds the target (two
// of them, 16.1 and 14.784 GHz, need the neighbour step), for the locked outputs and for the
// model's loop in lock; two references that no band reaches (above band 0, below band 15),
// which must end in cal_fail at that end band in the safe state and stay there, then a restart
// that must clear cal_fail and lock; a reset in mid-search (outputs at their reset values at
// once, then lock); a locked run over three lock checks that must stay locked; a loss of lock
// (the oscillator drifts 400 MHz while locked), which must set lol and lock again. Prints
// "failures = N" and "cal_fail_cases = N" (cases where calibration can't succeed, each of which
// is checked to end in cal_fail). The lock times that it prints come from this crude model's
// made-up pump rate and are no figure of the design.
`timescale 1ns / 1ps

module ctrl_tb;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dec_up = 1'b0, dec_dn = 1'b0;
  logic [2:0] reg_addr = 3'd7;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  logic [3:0] band;
  logic       pd, hold, fll_en, ss_en, lock, lol, cal_fail;
  logic [7:0] reg_rdata;

  sspll_ctrl dut (
      .clk, .rst_n, .dec_up, .dec_dn, .band, .pd, .hold, .fll_en, .ss_en, .lock, .lol,
      .cal_fail, .reg_addr, .reg_wdata, .reg_we, .reg_rdata
  );

  always #4 clk = ~clk;

  // ------------------------------------------------------------------ model state
  real f_ref = 500.0;      // MHz
  real dv = 0.0;           // MHz
  real drift = 0.0;        // MHz
  real phase = 0.0;        // ns, modulo 8
  int  d1 = 0, d2 = 0;     // decision pipeline: +1 up, -1 dn, 0 none
  int  bad = 0;            // cycles of deliberately wrong sign left
  logic [3:0] band_p = 4'd8;
  logic hold_p = 1'b1, fll_p = 1'b0;
  logic locked_ss = 1'b0;

  function automatic real fmid(input logic [3:0] b);
    return 17600.0 - 190.0 * b;
  endfunction

  function automatic real fosc();
    if (locked_ss) return 32.0 * f_ref;
    return fmid(band) + dv + drift;
  endfunction

  function automatic int raw_decision(input real f);
    real e, fr;
    e = f / (32.0 * f_ref) - 1.0;
    if (f - 32.0 * f_ref < 3.0 && f - 32.0 * f_ref > -3.0) return 0;
    fr = phase;
    if (fr < 1.05) return (e < 0.0) ? -1 : 1;          // wrong stretch
    if (fr < 1.30) return 0;                             // no decision
    return (e < 0.0) ? 1 : -1;                           // right: slow -> up
  endfunction

  always @(posedge clk) begin
    real f, e;
    int raw;
    if (!pd) begin
      // sub-sampling loop
      if (ss_en && (fmid(band) + dv + drift - 32.0 * f_ref) < 20.0 &&
          (fmid(band) + dv + drift - 32.0 * f_ref) > -20.0) locked_ss = 1'b1;
      if (!ss_en || (fmid(band) + dv + drift - 32.0 * f_ref) >= 20.0 ||
          (fmid(band) + dv + drift - 32.0 * f_ref) <= -20.0) locked_ss = 1'b0;
      if (hold) dv = 0.0;
      f = fosc();
      e = f / (32.0 * f_ref) - 1.0;
      phase = phase + e * 8.0;
      while (phase >= 8.0) phase = phase - 8.0;
      while (phase < 0.0) phase = phase + 8.0;
      if (fll_en) begin
        raw = raw_decision(f);
        if (raw_decision(f) == 0 && !locked_ss && !hold && (f - 32.0 * f_ref < 3.0) &&
            (f - 32.0 * f_ref > -3.0)) begin
          // the helper's phase lock: dv rests where the frequency is right
        end
        if (!hold) begin
          // the pump sees the raw detector output
          if (raw == 1) dv = dv + 2.0;
          if (raw == -1) dv = dv - 2.0;
          if (dv > 150.0) dv = 150.0;
          if (dv < -150.0) dv = -150.0;
        end
        if (band != band_p || hold != hold_p || (fll_en && !fll_p)) bad = 2;
        d2 = d1;
        d1 = raw;
        if (bad > 0) begin
          bad = bad - 1;
          dec_up <= (d2 == 1) ? 1'b0 : 1'b1;   // wrong or at least spurious
          dec_dn <= 1'b0;
          if (d2 == 1) begin dec_up <= 1'b0; dec_dn <= 1'b1; end
        end else begin
          dec_up <= (d2 == 1);
          dec_dn <= (d2 == -1);
        end
      end
    end
    band_p <= band;
    hold_p <= hold;
    fll_p  <= fll_en;
  end

  // the band where the search ended (first entry to EWAIT or PWAIT after a search)
  logic [3:0] search_band;
  logic       search_done = 1'b0;
  always @(posedge clk) begin
    if (dut.state == 4'd3) search_done <= 1'b0;
    if ((dut.state == 4'd4 || dut.state == 4'd6) && !search_done) begin
      search_band <= dut.code;
      search_done <= 1'b1;
    end
  end

  // what a binary search at mid-rail must end at: the highest code whose mid-rail frequency is
  // still above the target (0 when none is)
  function automatic logic [3:0] sar_expected(input real fr);
    logic [3:0] b;
    b = 4'd0;
    for (int i = 0; i < 16; i++) if (fmid(i[3:0]) > 32.0 * fr) b = i[3:0];
    return b;
  endfunction

  // ------------------------------------------------------------------ checks
  int failures = 0;
  int cal_fail_cases = 0;
  int cyc;

  task automatic fail(input string msg);
    failures++;
    $display("FAIL: %s", msg);
  endtask

  task automatic do_reset(input real fr);
    rst_n = 1'b0;
    f_ref = fr; dv = 0.0; drift = 0.0; phase = 3.1; d1 = 0; d2 = 0; bad = 0;
    locked_ss = 1'b0;
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
  endtask

  // waits up to n cycles for lock or cal_fail; returns the cycles taken
  task automatic run_until_done(input int n, output int taken);
    taken = 0;
    while (taken < n && !lock && !cal_fail) begin
      @(posedge clk);
      taken++;
    end
  endtask

  // the band(s) that can reach the target: those whose +-150 MHz range holds it
  function automatic bit band_ok(input logic [3:0] b, input real fr);
    return (32.0 * fr >= fmid(b) - 150.0) && (32.0 * fr <= fmid(b) + 150.0);
  endfunction

  task automatic case_lock(input real fr);
    int t, n;
    do_reset(fr);
    run_until_done(4000, t);
    if (!lock) fail($sformatf("f_ref %0.1f MHz: no lock in 4000 cycles (cal_fail=%b band=%0d)",
                              fr, cal_fail, band));
    else begin
      $display("f_ref %0.1f MHz (target %0.0f MHz): lock at band %0d after %0d cycles (%0.2f us)",
               fr, 32.0 * fr, band, t, t * 0.008);
      if (!band_ok(band, fr)) fail($sformatf("f_ref %0.1f: band %0d cannot reach the target", fr, band));
      // the search counts 24 decisions a trial (the second half of WIN = 48, after the helper's
      // restart): a trial within about 0.5 % of the target may decide either way, which ends the
      // search one band from the exact binary result
      if (int'(search_band) - int'(sar_expected(fr)) > 1 ||
          int'(sar_expected(fr)) - int'(search_band) > 1)
        fail($sformatf("f_ref %0.1f: search ended at band %0d, expected %0d or a neighbour", fr,
                       search_band, sar_expected(fr)));
      // the helper stays on for the watch after lock (LWATCH, 16 x WIN = 768 decisions) and is
      // then powered down with lock kept
      n = 0;
      while (fll_en && lock && n < 1000) begin @(posedge clk); n++; end
      if (fll_en !== 1'b0 || ss_en !== 1'b1 || hold !== 1'b0 || pd !== 1'b0 || lock !== 1'b1)
        fail($sformatf("f_ref %0.1f: locked outputs after the watch fll_en=%b ss_en=%b hold=%b pd=%b lock=%b",
                       fr, fll_en, ss_en, hold, pd, lock));
      if (!locked_ss) fail($sformatf("f_ref %0.1f: model's loop not locked at lock", fr));
    end
  endtask

  task automatic case_cal_fail(input real fr, input logic [3:0] end_band);
    int t;
    cal_fail_cases++;
    do_reset(fr);
    run_until_done(4000, t);
    if (!cal_fail) fail($sformatf("f_ref %0.1f MHz (unreachable): no cal_fail (lock=%b band=%0d)",
                                  fr, lock, band));
    else begin
      $display("f_ref %0.1f MHz (target %0.0f MHz, unreachable): cal_fail at band %0d after %0d cycles",
               fr, 32.0 * fr, band, t);
      repeat (4) @(posedge clk);
      if (band !== end_band) fail($sformatf("f_ref %0.1f: cal_fail at band %0d, expected %0d",
                                            fr, band, end_band));
      if (pd !== 1'b1 || hold !== 1'b1 || fll_en !== 1'b0 || ss_en !== 1'b0 || lock !== 1'b0)
        fail($sformatf("f_ref %0.1f: not the safe state: pd=%b hold=%b fll_en=%b ss_en=%b lock=%b",
                       fr, pd, hold, fll_en, ss_en, lock));
      repeat (500) @(posedge clk);
      if (!cal_fail || pd !== 1'b1) fail($sformatf("f_ref %0.1f: left the safe state", fr));
      reg_addr = 3'd7;
      #1 if (reg_rdata[5] !== 1'b1 || reg_rdata[3:0] !== 4'd13)
        fail($sformatf("f_ref %0.1f: status reads %h", fr, reg_rdata));
    end
  endtask

  task automatic rd(input logic [2:0] a, input logic [7:0] expect_v, input logic [7:0] mask,
                    input string what);
    @(negedge clk);
    reg_addr = a;
    #1;
    if ((reg_rdata & mask) !== (expect_v & mask))
      fail($sformatf("register %0d (%s) reads %h, expected %h (mask %h)", a, what, reg_rdata,
                     expect_v, mask));
  endtask

  task automatic wr(input logic [2:0] a, input logic [7:0] v);
    @(negedge clk);
    reg_addr = a; reg_wdata = v; reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0; reg_addr = 3'd7;
  endtask

  initial begin
    int t, n;
    // ---- register block: reset values, write and read back, status
    do_reset(500.0);
    rd(3'd0, 8'h4c, 8'hff, "CTRL reset value");
    rd(3'd1, 8'h88, 8'hff, "BAND reset value and band in use");
    rd(3'd2, 8'd48, 8'hff, "WIN reset value");
    rd(3'd3, 8'h52, 8'hff, "START reset value");
    rd(3'd4, 8'h6a, 8'hff, "SRCH reset value");
    rd(3'd5, 8'h84, 8'hff, "PULL reset value");
    rd(3'd6, 8'h06, 8'hff, "HAND reset value");
    rd(3'd7, 8'h00, 8'hf0, "STATUS after reset");
    for (int a = 1; a <= 6; a++) begin
      logic [7:0] v;
      v = 8'h35 + 8'(a * 17);
      wr(a[2:0], v);
      rd(a[2:0], v, (a == 1) ? 8'h0f : 8'hff, "written value");
    end
    wr(3'd7, 8'hff);
    rd(3'd7, 8'h00, 8'he0, "STATUS after a write (read-only)");
    wr(3'd0, 8'h4e);   // restart bit with the reset values; restart reads 0
    rd(3'd0, 8'h4e, 8'hfe, "CTRL after restart write");
    rd(3'd0, 8'h00, 8'h01, "CTRL restart bit reads 0");

    // ---- forced band: no search, pull-in at the override (band 8 reaches 16 GHz)
    do_reset(500.0);
    wr(3'd1, 8'h08);
    wr(3'd0, 8'h4e);   // force_band with a restart
    run_until_done(4000, t);
    if (!lock || band !== 4'd8) fail($sformatf("forced band: lock=%b band=%0d", lock, band));
    else $display("forced band 8: lock after %0d cycles", t);

    // ---- reachable targets
    case_lock(500.0);    // 16.0 GHz
    case_lock(480.0);    // 15.36 GHz
    case_lock(530.0);    // 16.96 GHz
    case_lock(548.0);    // 17.536 GHz, band 0 or 1
    case_lock(462.0);    // 14.784 GHz: the search ends at band 14, the neighbour step to 15
    case_lock(503.125);  // 16.1 GHz: the search ends at band 7 (16.27 GHz at mid-rail), which
                         // cannot reach it; the neighbour step to band 8 must
    // ---- references that no band reaches
    case_cal_fail(560.0, 4'd0);    // 17.92 GHz, above band 0's 17.75 GHz
    case_cal_fail(450.0, 4'd15);   // 14.40 GHz, below band 15's 14.60 GHz
    // restart from the safe state once the reference is right again
    f_ref = 500.0;
    wr(3'd0, 8'h4d);
    @(posedge clk); @(posedge clk);
    if (cal_fail !== 1'b0 || pd !== 1'b1) fail("restart: cal_fail not cleared or pd not held");
    run_until_done(4000, t);
    if (!lock) fail("restart after cal_fail: no lock");
    else $display("restart after cal_fail: lock at band %0d after %0d cycles", band, t);

    // ---- reset in mid-search: rst_n asserted within a search window
    do_reset(500.0);
    n = 0;
    while (dut.state != 4'd3 && n < 2000) begin @(posedge clk); n++; end
    repeat (100) @(posedge clk);   // inside the second trial's window
    if (dut.state != 4'd3 && dut.state != 4'd2) fail("reset case: not in the search when reset");
    #3 rst_n = 1'b0;
    #1 if (pd !== 1'b1 || hold !== 1'b1 || fll_en !== 1'b0 || ss_en !== 1'b0 || lock !== 1'b0 ||
           band !== 4'b1000)
      fail("reset case: outputs not at their reset values at once");
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    run_until_done(4000, t);
    if (!lock || !band_ok(band, 500.0)) fail($sformatf("reset case: after the reset lock=%b band=%0d", lock, band));
    else $display("reset in mid-search: lock again at band %0d after %0d cycles", band, t);

    // ---- locked run over three lock checks: must stay locked
    n = 0;
    repeat (3 * 1100) begin
      @(posedge clk);
      if (!lock && dut.state != 4'd11 && dut.state != 4'd12) n++;
    end
    if (n != 0 || lol) fail($sformatf("locked run: lock dropped %0d cycles, lol=%b", n, lol));
    else $display("locked run of 3300 cycles: lock held over the checks, lol = 0");

    // ---- loss of lock: the oscillator drifts 400 MHz up while locked
    drift = 400.0;
    locked_ss = 1'b0;
    n = 0;
    while (!lol && n < 3000) begin @(posedge clk); n++; end
    if (!lol) fail("loss of lock: lol not set within 3000 cycles");
    else begin
      $display("loss of lock: lol after %0d cycles", n);
      run_until_done(8000, t);   // the new search, the pull-in with proof and its hand-over
      if (!lock) fail($sformatf("loss of lock: no new lock (cal_fail=%b band=%0d state=%0d)", cal_fail, band, dut.state));
      else $display("loss of lock: lock again at band %0d after %0d cycles", band, t);
    end

    $display("failures = %0d", failures);
    $display("cal_fail_cases = %0d", cal_fail_cases);
    $finish;
  end
endmodule
