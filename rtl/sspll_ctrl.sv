// sspll_ctrl: control logic of the 16 GHz sub-sampling PLL (start-up, band search, pull-in,
// hand-over, lock and loss of lock, cal_fail, register block)
//
// Clock and reset
//   clk    clk125, the transistor divide-by-4 of the 500 MHz reference (8 ns). One comparison of
//          the helper's detector per clk cycle (the pfd divides ref and fb by 4 ahead of its
//          flops).
//   rst_n  asynchronous assert, synchronous release: rst_n clears a two-flop synchroniser at once,
//          and its release reaches the design's flops two clk rising edges later. Every flop of
//          the design is cleared by the synchroniser's output, so every output is known while
//          rst_n is low (after the first instant of assertion) and stays known after release.
//
// Sign conventions
//   dec_up = 1: the reference's edge came first, i.e. the oscillator is SLOW (its fb lags).
//   dec_dn = 1: the fb edge came first, i.e. the oscillator is FAST.
//   Both 1 never comes from the retiming flop; if it did, the cycle counts as no decision.
//   The net count of a window is (number of dec_up) - (number of dec_dn): positive = slow.
//   band[3:0] = b3..b0 of the binary-weighted cap_cmim bank. A HIGHER band code switches in MORE
//   bank capacitance, i.e. a LOWER frequency: band 0 is the highest band, band 15 the lowest.
//   So a slow oscillator (net > 0) needs a lower code, a fast one (net < 0) a higher code.
//
// Latency counted in every wait (the "retime wait" below)
//   A change of band, hold or fll_en is made by the state register at edge E0 and reaches the
//   pins through the output register at E1. The retiming flop shows a comparison completed
//   between E1 and E2 after E3 (its two clk cycles), and this block's input register holds it
//   at E4. The wait before a window is therefore rt_wait + 2 cycles (rt_wait = 2 by default:
//   the retiming flop's two cycles; the other 2 are this block's own output and input flops),
//   and the first decision counted is the one that the input register took at E4. After
//   fll_en rises the helper's dividers also start up (hdiv4's first fb edges come some 4 ns
//   late, the retiming flop's outputs are stale for its first 2 cycles): a helper-wake count is
//   added to that wait.
//   Decisions are counted only in window states, in all of which fll_en = 1.
//
// State machine (status register bits [3:0] give the state code)
//   0 PD      pd = 1, hold = 1, fll_en = 0, ss_en = 0. Entered at reset and on restart.
//             After pd_hold cycles -> BIAS.
//   1 BIAS    pd released, hold = 1, helper still off. After bias_settle cycles:
//             force_band = 0 -> SWAIT (band = 1000, first trial);
//             force_band = 1 -> PWAIT (band = the override, no search).
//   2 SWAIT   search trial: hold = 1 (vctl at mid-rail), fll_en = 1, band = trial code
//             (decided bits above, the bit under trial set, bits below 0). Waits the retime wait
//             (plus the helper wake on the first trial) -> SCOUNT.
//   3 SCOUNT  counts the net over win decisions. net > 0 (slow): the bit under trial is cleared;
//             otherwise it is kept. Bits b3, b2, b1, b0 in turn (MSB first); after b0:
//             final code 0 or 15 -> EWAIT; otherwise -> PWAIT.
//   4 EWAIT   end check at band 0 or 15 (band 0 is never itself a trial of the search): retime
//             wait -> ECOUNT.
//   5 ECOUNT  one window at the end band. cal_fail (-> FAIL) when the decisions are still
//             one-sided towards outside the bank: band 0 with net >= end_thr (still slow at the
//             highest band), or band 15 with net <= -end_thr (still fast at the lowest band).
//             Otherwise -> PWAIT.
//   6 PWAIT   pull-in start: fll_en = 1, hold still 1 (vctl at mid-rail, also after a neighbour
//             step) for the retime wait plus the helper wake -> PCOUNT.
//   7 PCOUNT  hold released: the helper's dead-zone pump drives vctl. Windows of win/2
//             decisions; a window with |net| <= bal_thr is balanced; one balanced window
//             (CTRL[3] = 0) or two in a row (CTRL[3] = 1, the default) -> HAND. Why two:
//             as the error shrinks the detector's wrong stretch grows (b / (e T) reference
//             cycles, 22 decisions at 0.6 %), and one window that holds the end of a right
//             stretch and the start of a wrong one nets near 0 while the error is still large;
//             the window after it is then one-sided (wrong stretch, or right stretch if it was
//             short), so two in a row are balanced only when the phase has stopped walking.
//             After pull_max windows without that: once per search (and with force_band too),
//             a step to the neighbouring band that the last window's sign points to (net < 0,
//             still fast: band + 1; net > 0, still slow: band - 1) and a new pull-in (-> PWAIT);
//             when that step was made already, or would leave the bank, or the last window
//             netted 0 -> FAIL (cal_fail).
//             Why the step: the search decides at mid-rail vctl and ends at the band b whose
//             mid-rail frequency is the last one above the target (b + 1 is below it). The
//             target then lies within the band step below b's mid-rail frequency; b reaches it
//             only if it lies within half of b's tuning range, and the tuning range is the step
//             plus the overlap (at least 114.7 MHz at slow, about 170 MHz a step), so the far part
//             of the step is reached from b + 1 alone. One of b and b + 1 always reaches it.
//   8 HAND    hand-over: ss_en = 1 with the helper still on, for settle cycles -> LSETTLE.
//   9 LSETTLE fll_en dropped (the helper draws nothing from here on), ss_en = 1, for settle
//             cycles -> LOCKED.
//  10 LOCKED  lock = 1, helper off. After interval cycles: lol_chk_en = 1 -> CWAIT, else the
//             interval starts again.
//  11 CWAIT   lock check: fll_en = 1 (ss_en kept 1, lock kept 1), retime wait plus helper
//             wake -> CCOUNT.
//  12 CCOUNT  one window of win decisions. |net| > lol_thr -> lol = 1, lock = 0 and a new search
//             (SWAIT with band 1000, or PWAIT with the override when force_band = 1);
//             otherwise fll_en drops again -> LOCKED.
//  13 FAIL    cal_fail = 1, the safe state: pd = 1 (everything but the reference path and its
//             divide-by-4 powered down, so clk125 and this register block keep running), hold = 1
//             (vctl tied to mid-rail), fll_en = 0, ss_en = 0 (neither pump drives vctl, the helper
//             draws nothing), lock = 0; band keeps the code where the search or pull-in ended,
//             for readback. Left only by restart or reset.
//   A write of 1 to CTRL[0] (restart) sends any state to PD and clears lol and cal_fail.
//   lol stays set (sticky) after the new search has locked again, until restart or reset.
//
// Counts, defaults and why (reference 500 MHz, clk125 = ref / 4 = 8 ns a cycle)
//   win = 64 decisions (512 ns; register WIN). The detector's right-sign share at 1 % frequency
//     error is at least 86.5 % at the slow corner, and its wrong decisions come in one unbroken
//     stretch of about 60 reference cycles (13 decisions at slow) once in each walk of the
//     compared 8 ns (100 decisions at 1 %), with up to 3 cycles without a decision. A window
//     shorter than a walk reads mostly wrong if it is short against the stretch, so the window
//     is chosen long against it: a 64-decision window that holds the whole wrong stretch still
//     reads at least 64 - 13 - 3 = 48 right against 13 wrong, a net of at least 35 of the right
//     sign; 32 would leave a net of only 3. At 0.5 % error (a 26-decision stretch) 64 still
//     leaves a net of about 6. Longer windows cost lock time (4 trials each).
//   rt_wait = 2 cycles (SRCH[1:0]): the retiming flop's two clk125 cycles after any change.
//   wake = 4 cycles (SRCH[3:2] x 2): helper start-up after fll_en rises (hdiv4's first edges come
//     a few ns late, cml2cmos's coupling settles over a few ns), added to the retime wait.
//   end_thr = 24 (SRCH[7:4] x 4): a net of at least 35 is read at 1 % error (above); 24 flags
//     a one-sided end band and lets a count near balance (an end band that vctl can still pull
//     in) go on to the pull-in, which has its own count.
//   pd_hold = 8 cycles (START[3:0] x 4): pd held after reset while clk125 and the synchroniser run.
//   bias_settle = 40 cycles (START[7:4] x 8): 320 ns against the bias block's 2 % settling after
//     pd falls of 207 / 294 / 174 ns at typ / slow / fast.
//   bal_thr = 8 (PULL[3:0]): a window of win/2 = 32 decisions is balanced when it nets at most 8
//     either way (at most 20 of the 32 of one sign), far below the 35-of-64 of a 1 % error;
//     two balanced windows in a row end the pull-in (CTRL[3], above).
//     (The count balances only when the helper's phase rests within the retiming flop's
//     resolution, about 100 ps typ and 150 ps slow; the pump's dead zone is 185 to 365 ps, so
//     whether the pull-in ends by balance is for the loop model to show.)
//   pull_max = 6 windows (PULL[7:4]; 0 is read as 1): 192 decisions (1.5 us) of pull-in at a
//     band, then the neighbour step or cal_fail. How fast the helper pulls vctl in is not known
//     yet (the loop model is not built); 6 windows end inside 4 us from reset only when the
//     pull-in balances in the first four (below).
//   settle = 16 cycles (HAND[3:0] x 4): both the hand-over (ss_en raised, helper still on) and
//     the lock settle after fll_en drops (128 ns each, against a loop bandwidth of 30 to 50 MHz,
//     a few time constants of the loop).
//   interval = 1024 cycles (CTRL[7:4] x 256; 0 is read as 1): 8.2 us between lock checks; a check
//     keeps the helper on for 8 + 64 = 72 cycles, 7 % of the time.
//   lol_thr = 24 (HAND[7:4] x 4): the check window is win (64) decisions; a net above 24 is a
//     frequency error (35 or more at 1 %). (In lock the rewoken helper compares at whatever phase
//     its dividers restart in; the check reads balanced only if that phase is within the
//     retiming flop's resolution. Whether it is, is for the loop model to show; CTRL[2] turns
//     the check off.)
//   Cold-start lock with the defaults, from the release of rst_n: synchroniser 2, PD 8, BIAS 40,
//     search 8 + 64 + 3 x (4 + 64) = 276, PWAIT 8, pull-in 32 per window, HAND 16, LSETTLE 16,
//     output flop 1: 431 cycles (3.45 us) when the first two pull-in windows balance, 495 cycles
//     (3.96 us) with four windows, against the
//     specification's 4 us (the specification's figure comes from the loop model, not from this
//     count). A neighbour step adds 8 + 32 per window after the first band's 192: a cold start
//     that needs it takes over 4 us.
//
// Register map (reg_addr[2:0]; reg_we writes reg_wdata at reg_addr on a rising clk edge;
// reg_rdata is combinational: the register at reg_addr, in the same cycle)
//   0 CTRL   rw  [0] restart: write 1 to restart the sequence (self-clearing, reads 0)
//                [1] force_band: skip the search, pull in at BAND[3:0]   (default 0)
//                [2] lol_chk_en: periodic lock check                       (default 1)
//                [3] pull-in needs two balanced windows in a row (1) or one (0)  (default 1)
//                [7:4] lock-check interval, x 256 cycles (0 read as 1)     (default 4 = 1024)
//                reset value 0x4c
//   1 BAND   rw  [3:0] band override (default 8 = 1000)
//            ro  [7:4] band in use (readback of band[3:0])
//   2 WIN    rw  [7:0] search and check window in decisions; pull-in windows are WIN / 2
//                (0 is read as 1, as is a half of 0)                       (default 64 = 0x40)
//   3 START  rw  [3:0] pd hold x 4 cycles (default 2 = 8), [7:4] bias settle x 8 cycles
//                (default 5 = 40); 0 gives one cycle                       reset value 0x52
//   4 SRCH   rw  [1:0] retime wait (default 2), [3:2] helper wake x 2 cycles (default 2 = 4),
//                [7:4] end threshold x 4 (default 6 = 24)                  reset value 0x6a
//   5 PULL   rw  [3:0] balance threshold (default 8), [7:4] pull-in windows a band (default 6)
//                                                                          reset value 0x68
//   6 HAND   rw  [3:0] hand-over and lock settle x 4 cycles (default 4 = 16; 0 gives one cycle),
//                [7:4] loss-of-lock threshold x 4 (default 6 = 24)         reset value 0x64
//   7 STATUS ro  [7] lock, [6] lol (sticky until restart or reset), [5] cal_fail, [4] 0,
//                [3:0] state code; writes are ignored
//   A written register value takes effect where the sequence next loads the count.
//
// All outputs are flops (no output glitches into the analog macro) except reg_rdata.

`timescale 1ns / 1ps

module sspll_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec_up,
    input  logic       dec_dn,
    output logic [3:0] band,
    output logic       pd,
    output logic       hold,
    output logic       fll_en,
    output logic       ss_en,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);

  // ---------------------------------------------------------------- states
  localparam logic [3:0] ST_PD      = 4'd0;
  localparam logic [3:0] ST_BIAS    = 4'd1;
  localparam logic [3:0] ST_SWAIT   = 4'd2;
  localparam logic [3:0] ST_SCOUNT  = 4'd3;
  localparam logic [3:0] ST_EWAIT   = 4'd4;
  localparam logic [3:0] ST_ECOUNT  = 4'd5;
  localparam logic [3:0] ST_PWAIT   = 4'd6;
  localparam logic [3:0] ST_PCOUNT  = 4'd7;
  localparam logic [3:0] ST_HAND    = 4'd8;
  localparam logic [3:0] ST_LSETTLE = 4'd9;
  localparam logic [3:0] ST_LOCKED  = 4'd10;
  localparam logic [3:0] ST_CWAIT   = 4'd11;
  localparam logic [3:0] ST_CCOUNT  = 4'd12;
  localparam logic [3:0] ST_FAIL    = 4'd13;

  // register reset values
  localparam logic [7:0] CTRL_RST  = 8'h4c;
  localparam logic [3:0] BAND_RST  = 4'h8;
  localparam logic [7:0] WIN_RST   = 8'd64;
  localparam logic [7:0] START_RST = 8'h52;
  localparam logic [7:0] SRCH_RST  = 8'h6a;
  localparam logic [7:0] PULL_RST  = 8'h68;
  localparam logic [7:0] HAND_RST  = 8'h64;

  // ---------------------------------------------------------------- reset synchroniser
  logic [1:0] rst_sync;
  logic       rst_i_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_i_n = rst_sync[1];

  // ---------------------------------------------------------------- register block
  logic [3:1] ctrl_bits;     // [3] two balanced windows, [2] lol_chk_en, [1] force_band
                             // (restart, [0], is a pulse)
  logic [3:0] ctrl_int;
  logic [3:0] band_ovr;
  logic [7:0] win_r;
  logic [7:0] start_r;
  logic [7:0] srch_r;
  logic [7:0] pull_r;
  logic [7:0] hand_r;
  logic       restart;

  assign restart = reg_we && (reg_addr == 3'd0) && reg_wdata[0];

  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      ctrl_bits <= CTRL_RST[3:1];
      ctrl_int  <= CTRL_RST[7:4];
      band_ovr  <= BAND_RST;
      win_r     <= WIN_RST;
      start_r   <= START_RST;
      srch_r    <= SRCH_RST;
      pull_r    <= PULL_RST;
      hand_r    <= HAND_RST;
    end else if (reg_we) begin
      case (reg_addr)
        3'd0: begin
          ctrl_bits <= reg_wdata[3:1];
          ctrl_int  <= reg_wdata[7:4];
        end
        3'd1: band_ovr <= reg_wdata[3:0];
        3'd2: win_r    <= reg_wdata;
        3'd3: start_r  <= reg_wdata;
        3'd4: srch_r   <= reg_wdata;
        3'd5: pull_r   <= reg_wdata;
        3'd6: hand_r   <= reg_wdata;
        default: ;  // 7: STATUS is read-only
      endcase
    end
  end

  logic force_band, lol_chk_en, bal_two;
  assign force_band = ctrl_bits[1];
  assign lol_chk_en = ctrl_bits[2];
  assign bal_two    = ctrl_bits[3];

  // ---------------------------------------------------------------- counts (in cycles, minus 1)
  // Each *_m1 is the value loaded into the timer so that the state lasts the named count.
  logic [11:0] pdhold_m1, bias_m1, wait_m1, waitw_m1, win_m1, pwin_m1, settle_m1, int_m1;
  logic [7:0]  win_len, pwin_len;
  logic signed [9:0] end_thr, bal_thr, lol_thr;  // signed: compared with signed nets
  logic [3:0]  pull_max;

  always_comb begin
    win_len   = (win_r == 8'd0) ? 8'd1 : win_r;
    pwin_len  = (win_r[7:1] == 7'd0) ? 8'd1 : {1'b0, win_r[7:1]};
    // pd hold: x 4 cycles, 0 gives 1 cycle
    pdhold_m1 = (start_r[3:0] == 4'd0) ? 12'd0 : {6'd0, start_r[3:0], 2'b00} - 12'd1;
    bias_m1   = (start_r[7:4] == 4'd0) ? 12'd0 : {5'd0, start_r[7:4], 3'b000} - 12'd1;
    // retime wait + output flop + input flop
    wait_m1   = {10'd0, srch_r[1:0]} + 12'd1;
    // the same plus the helper wake (x 2 cycles)
    waitw_m1  = {10'd0, srch_r[1:0]} + {9'd0, srch_r[3:2], 1'b0} + 12'd1;
    win_m1    = {4'd0, win_len} - 12'd1;
    pwin_m1   = {4'd0, pwin_len} - 12'd1;
    settle_m1 = (hand_r[3:0] == 4'd0) ? 12'd0 : {6'd0, hand_r[3:0], 2'b00} - 12'd1;
    int_m1    = (ctrl_int == 4'd0) ? 12'd255 : {ctrl_int, 8'd0} - 12'd1;
    end_thr   = {4'd0, srch_r[7:4], 2'b00};
    bal_thr   = {6'd0, pull_r[3:0]};
    lol_thr   = {4'd0, hand_r[7:4], 2'b00};
    pull_max  = (pull_r[7:4] == 4'd0) ? 4'd1 : pull_r[7:4];
  end

  // ---------------------------------------------------------------- decision input flops
  logic up_q, dn_q;
  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      up_q <= 1'b0;
      dn_q <= 1'b0;
    end else begin
      up_q <= dec_up;
      dn_q <= dec_dn;
    end
  end

  // net of this cycle's decision: +1 slow (up), -1 fast (dn), 0 none (or both, never expected)
  logic signed [9:0] inc, net, net_now, net_abs;
  always_comb begin
    if (up_q && !dn_q)      inc = 10'sd1;
    else if (dn_q && !up_q) inc = -10'sd1;
    else                    inc = 10'sd0;
    net_now = net + inc;
    net_abs = net_now[9] ? -net_now : net_now;
  end

  // ---------------------------------------------------------------- sequencer
  logic [3:0]  state;
  logic [11:0] tmr;
  logic [3:0]  code;       // band code under trial / in use
  logic [1:0]  bidx;       // bit under trial
  logic [3:0]  pull_n;     // pull-in windows used
  logic        lol_f, fail_f;
  logic        nb_done;    // the neighbour step of this search was made
  logic        bal_seen;   // the previous pull-in window was balanced

  logic [3:0]  code_dec;   // code after the decision of the current trial
  logic [3:0]  code_next;  // the same with the next bit set for its trial
  always_comb begin
    code_dec = code;
    if (net_now > 10'sd0) code_dec[bidx] = 1'b0;
    code_next = code_dec;
    code_next[bidx - 2'd1] = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      state  <= ST_PD;
      tmr    <= 12'd7;      // pd hold of the reset values (8 cycles)
      code   <= 4'b1000;
      bidx   <= 2'd3;
      pull_n <= 4'd0;
      net    <= 10'sd0;
      lol_f  <= 1'b0;
      fail_f <= 1'b0;
      nb_done <= 1'b0;
      bal_seen <= 1'b0;
    end else if (restart) begin
      state  <= ST_PD;
      tmr    <= pdhold_m1;
      bidx   <= 2'd3;
      pull_n <= 4'd0;
      net    <= 10'sd0;
      lol_f  <= 1'b0;
      fail_f <= 1'b0;
      nb_done <= 1'b0;
    end else begin
      case (state)
        ST_PD: begin
          if (tmr == 12'd0) begin
            state <= ST_BIAS;
            tmr   <= bias_m1;
          end else tmr <= tmr - 12'd1;
        end

        ST_BIAS: begin
          if (tmr == 12'd0) begin
            tmr     <= waitw_m1;
            net     <= 10'sd0;
            nb_done <= 1'b0;
            if (force_band) begin
              code  <= band_ovr;
              state <= ST_PWAIT;
            end else begin
              code  <= 4'b1000;
              bidx  <= 2'd3;
              state <= ST_SWAIT;
            end
          end else tmr <= tmr - 12'd1;
        end

        ST_SWAIT, ST_EWAIT: begin
          if (tmr == 12'd0) begin
            state <= (state == ST_SWAIT) ? ST_SCOUNT : ST_ECOUNT;
            tmr   <= win_m1;
            net   <= 10'sd0;
          end else tmr <= tmr - 12'd1;
        end

        ST_SCOUNT: begin
          if (tmr == 12'd0) begin
            net <= 10'sd0;
            if (bidx == 2'd0) begin
              code <= code_dec;
              if (code_dec == 4'd0 || code_dec == 4'd15) begin
                state <= ST_EWAIT;
                tmr   <= wait_m1;
              end else begin
                state <= ST_PWAIT;
                tmr   <= waitw_m1;
              end
            end else begin
              code  <= code_next;
              bidx  <= bidx - 2'd1;
              state <= ST_SWAIT;
              tmr   <= wait_m1;
            end
          end else begin
            tmr <= tmr - 12'd1;
            net <= net_now;
          end
        end

        ST_ECOUNT: begin
          if (tmr == 12'd0) begin
            net <= 10'sd0;
            if ((code == 4'd0 && net_now >= end_thr) ||
                (code == 4'd15 && net_now <= -end_thr)) begin
              state  <= ST_FAIL;
              fail_f <= 1'b1;
            end else begin
              state <= ST_PWAIT;
              tmr   <= waitw_m1;
            end
          end else begin
            tmr <= tmr - 12'd1;
            net <= net_now;
          end
        end

        ST_PWAIT: begin
          if (tmr == 12'd0) begin
            state  <= ST_PCOUNT;
            tmr    <= pwin_m1;
            net      <= 10'sd0;
            pull_n   <= 4'd0;
            bal_seen <= 1'b0;
          end else tmr <= tmr - 12'd1;
        end

        ST_PCOUNT: begin
          if (tmr == 12'd0) begin
            net <= 10'sd0;
            bal_seen <= (net_abs <= bal_thr);
            if (net_abs <= bal_thr && (bal_seen || !bal_two)) begin
              state <= ST_HAND;
              tmr   <= settle_m1;
            end else if (pull_n + 4'd1 >= pull_max) begin
              if (!nb_done && net_now < 10'sd0 && code != 4'd15) begin
                code    <= code + 4'd1;    // still fast: one band lower in frequency
                nb_done <= 1'b1;
                state   <= ST_PWAIT;
                tmr     <= wait_m1;
              end else if (!nb_done && net_now > 10'sd0 && code != 4'd0) begin
                code    <= code - 4'd1;    // still slow: one band higher in frequency
                nb_done <= 1'b1;
                state   <= ST_PWAIT;
                tmr     <= wait_m1;
              end else begin
                state  <= ST_FAIL;
                fail_f <= 1'b1;
              end
            end else begin
              pull_n <= pull_n + 4'd1;
              tmr    <= pwin_m1;
            end
          end else begin
            tmr <= tmr - 12'd1;
            net <= net_now;
          end
        end

        ST_HAND: begin
          if (tmr == 12'd0) begin
            state <= ST_LSETTLE;
            tmr   <= settle_m1;
          end else tmr <= tmr - 12'd1;
        end

        ST_LSETTLE: begin
          if (tmr == 12'd0) begin
            state <= ST_LOCKED;
            tmr   <= int_m1;
          end else tmr <= tmr - 12'd1;
        end

        ST_LOCKED: begin
          if (tmr == 12'd0) begin
            if (lol_chk_en) begin
              state <= ST_CWAIT;
              tmr   <= waitw_m1;
            end else tmr <= int_m1;
          end else tmr <= tmr - 12'd1;
        end

        ST_CWAIT: begin
          if (tmr == 12'd0) begin
            state <= ST_CCOUNT;
            tmr   <= win_m1;
            net   <= 10'sd0;
          end else tmr <= tmr - 12'd1;
        end

        ST_CCOUNT: begin
          if (tmr == 12'd0) begin
            net <= 10'sd0;
            if (net_abs > lol_thr) begin
              lol_f   <= 1'b1;
              tmr     <= waitw_m1;
              nb_done <= 1'b0;
              if (force_band) begin
                code  <= band_ovr;
                state <= ST_PWAIT;
              end else begin
                code  <= 4'b1000;
                bidx  <= 2'd3;
                state <= ST_SWAIT;
              end
            end else begin
              state <= ST_LOCKED;
              tmr   <= int_m1;
            end
          end else begin
            tmr <= tmr - 12'd1;
            net <= net_now;
          end
        end

        ST_FAIL: ;  // safe state, left by restart or reset

        default: begin  // unused codes 14, 15: back to start-up
          state <= ST_PD;
          tmr   <= pdhold_m1;
        end
      endcase
    end
  end

  // ---------------------------------------------------------------- output flops
  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      band     <= 4'b1000;
      pd       <= 1'b1;
      hold     <= 1'b1;
      fll_en   <= 1'b0;
      ss_en    <= 1'b0;
      lock     <= 1'b0;
      lol      <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      band     <= code;
      pd       <= (state == ST_PD) || (state == ST_FAIL);
      hold     <= (state == ST_PD) || (state == ST_BIAS) || (state == ST_SWAIT) ||
                  (state == ST_SCOUNT) || (state == ST_EWAIT) || (state == ST_ECOUNT) ||
                  (state == ST_PWAIT) || (state == ST_FAIL);
      fll_en   <= (state == ST_SWAIT) || (state == ST_SCOUNT) || (state == ST_EWAIT) ||
                  (state == ST_ECOUNT) || (state == ST_PWAIT) || (state == ST_PCOUNT) ||
                  (state == ST_HAND) || (state == ST_CWAIT) || (state == ST_CCOUNT);
      ss_en    <= (state == ST_HAND) || (state == ST_LSETTLE) || (state == ST_LOCKED) ||
                  (state == ST_CWAIT) || (state == ST_CCOUNT);
      lock     <= (state == ST_LOCKED) || (state == ST_CWAIT) || (state == ST_CCOUNT);
      lol      <= lol_f;
      cal_fail <= fail_f;
    end
  end

  // ---------------------------------------------------------------- read mux (combinational)
  always_comb begin
    case (reg_addr)
      3'd0:    reg_rdata = {ctrl_int, ctrl_bits, 1'b0};
      3'd1:    reg_rdata = {band, band_ovr};
      3'd2:    reg_rdata = win_r;
      3'd3:    reg_rdata = start_r;
      3'd4:    reg_rdata = srch_r;
      3'd5:    reg_rdata = pull_r;
      3'd6:    reg_rdata = hand_r;
      default: reg_rdata = {lock, lol, cal_fail, 1'b0, state};
    endcase
  end

endmodule
