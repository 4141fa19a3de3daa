// sspll_ctrl: control logic of the 16 GHz sub-sampling PLL (start-up, band search on counts of
// fcount, hand-over certified by the lock detector's window, loss of lock, cal_fail, registers).
// Interim header: the full description of the sequence, its counts and blind spots follows.
`timescale 1ns / 1ps

module sspll_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec_up,
    input  logic       dec_dn,
    input  logic       ld_hi,
    input  logic       ld_lo,
    input  logic [9:0] cnt,
    output logic [3:0] band,
    output logic       pd,
    output logic       hold,
    output logic       fll_en,
    output logic       fcp_en,
    output logic       ss_en,
    output logic       cnt_en,
    output logic       cnt_clr,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata
);

  // ---------------------------------------------------------------- states
  localparam logic [3:0] ST_PD     = 4'd0;
  localparam logic [3:0] ST_BIAS   = 4'd1;
  localparam logic [3:0] ST_TRIAL  = 4'd2;
  localparam logic [3:0] ST_PWAIT  = 4'd3;
  localparam logic [3:0] ST_PULL   = 4'd4;
  localparam logic [3:0] ST_HAND   = 4'd5;
  localparam logic [3:0] ST_CERT   = 4'd6;
  localparam logic [3:0] ST_LOCKED = 4'd7;
  localparam logic [3:0] ST_FAIL   = 4'd8;

  // register reset values
  localparam logic [7:0] CTRL_RST  = 8'h68;  // pull-in rounds 6, neighbour steps 2, no force
  localparam logic [3:0] BAND_RST  = 4'h8;   // band override 1000
  localparam logic [7:0] WIN_RST   = 8'hf0;  // W = 48 cycles, start wait 3 cycles
  localparam logic [7:0] START_RST = 8'h52;  // pd hold 8 cycles, bias settle 40 cycles
  localparam logic [7:0] HAND_RST  = 8'h36;  // hand-over settle 24 cycles, 3 count rounds
  localparam logic [7:0] CERT_RST  = 8'd80;  // LCERT = 80 consecutive in-window reads
  localparam logic [7:0] LOL_RST   = 8'h42;  // tolerance 4 counts, LOUT = 2

  // ---------------------------------------------------------------- reset synchroniser
  logic [1:0] rst_sync;
  logic       rst_i_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_i_n = rst_sync[1];

  // ---------------------------------------------------------------- register block
  logic [7:1] ctrl_r;     // CTRL[7:1] (restart, [0], is a pulse and is not stored)
  logic [3:0] band_ovr;
  logic [7:0] win_r;
  logic [7:0] start_r;
  logic [5:0] hand_r;     // HAND[5:0] ([7:6] read 0)
  logic [7:0] cert_r;
  logic [7:0] lol_r;
  logic       restart;

  assign restart = reg_we && (reg_addr == 3'd0) && reg_wdata[0];

  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      ctrl_r   <= CTRL_RST[7:1];
      band_ovr <= BAND_RST;
      win_r    <= WIN_RST;
      start_r  <= START_RST;
      hand_r   <= HAND_RST[5:0];
      cert_r   <= CERT_RST;
      lol_r    <= LOL_RST;
    end else if (reg_we) begin
      case (reg_addr)
        3'd0:    ctrl_r   <= reg_wdata[7:1];
        3'd1:    band_ovr <= reg_wdata[3:0];
        3'd2:    win_r    <= reg_wdata;
        3'd3:    start_r  <= reg_wdata;
        3'd4:    hand_r   <= reg_wdata[5:0];
        3'd5:    cert_r   <= reg_wdata;
        3'd6:    lol_r    <= reg_wdata;
        default: ;  // 7: STATUS is read-only
      endcase
    end
  end

  // ---------------------------------------------------------------- fields and counts
  logic       force_band;
  logic [1:0] nstep;       // neighbour steps allowed in a search
  logic [3:0] pmax;        // pull-in count rounds at a band before a step
  logic [5:0] wlen;        // W, the count window in cycles
  logic [8:0] w8;          // 8 W, the count of a window at f_osc = 32 f_ref
  logic [7:0] lead_trial;  // restart cycle + start wait
  logic [7:0] lead_hand;   // hand-over settle (at least 2)
  logic [7:0] pd_len, bias_len;
  logic [1:0] htmax;       // count rounds of a hand-over before it has failed
  logic [7:0] lcert;
  logic [3:0] lout;
  logic [3:0] tol;

  always_comb begin
    force_band = ctrl_r[1];
    nstep      = ctrl_r[3:2];
    pmax       = (ctrl_r[7:4] == 4'd0) ? 4'd1 : ctrl_r[7:4];
    wlen       = (win_r[5:0] == 6'd0) ? 6'd1 : win_r[5:0];
    w8         = {wlen, 3'b000};
    lead_trial = 8'd1 + ((win_r[7:6] == 2'd0) ? 8'd1 : {6'd0, win_r[7:6]});
    lead_hand  = (hand_r[3:0] == 4'd0) ? 8'd2 : {2'b00, hand_r[3:0], 2'b00};
    pd_len     = (start_r[3:0] == 4'd0) ? 8'd1 : {4'd0, start_r[3:0]} << 2;
    bias_len   = (start_r[7:4] == 4'd0) ? 8'd1 : {1'b0, start_r[7:4], 3'b000};
    htmax      = (hand_r[5:4] == 2'd0) ? 2'd1 : hand_r[5:4];
    lcert      = (cert_r == 8'd0) ? 8'd1 : cert_r;
    lout       = (lol_r[3:0] == 4'd0) ? 4'd1 : lol_r[3:0];
    tol        = lol_r[7:4];
  end

  // ---------------------------------------------------------------- input register
  // dec_up / dec_dn (the helper pfd's retimed decisions) stay in the port list but no decision
  // of this logic is taken on them: they are not registered and drive nothing.
  logic       ldh_q, ldl_q;
  logic [9:0] cnt_q;
  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      ldh_q <= 1'b1;
      ldl_q <= 1'b1;
      cnt_q <= 10'd0;
    end else begin
      ldh_q <= ld_hi;
      ldl_q <= ld_lo;
      cnt_q <= cnt;
    end
  end
  logic unused_dec;
  assign unused_dec = dec_up ^ dec_dn;

  logic inwin;   // this cycle's read is in the window (both 0); both 1 is "no read"
  assign inwin = !ldh_q && !ldl_q;

  // signed count error of the window just read: count - 8 W (> 0: fast)
  logic signed [10:0] diff;
  logic        [10:0] adiff;
  logic               in_tol;
  always_comb begin
    diff   = $signed({1'b0, cnt_q}) - $signed({2'b00, w8});
    adiff  = diff[10] ? 11'(-diff) : diff;
    in_tol = (adiff <= {7'd0, tol});
  end

  // ---------------------------------------------------------------- sequencer state
  logic [3:0]  state;
  logic [7:0]  p;          // cycle within the state (or the count round)
  logic [3:0]  code;       // band under trial / in use
  logic [1:0]  bidx;       // bit under trial
  logic        fifth;      // the trial under way is the fifth (band 0)
  logic        have_f, have_s;
  logic [3:0]  code_f, code_s;      // last trial read fast (or equal) / slow
  logic [10:0] adiff_f, adiff_s;    // their |count - 8 W|
  logic [3:0]  pull_n;     // pull-in rounds done at this band
  logic        s0;         // sign of the first pull-in round's error (1: slow)
  logic [1:0]  nb;         // neighbour steps made in this search
  logic        nb_dir;     // direction of the first: 1 = to band + 1
  logic        hfail;      // a hand-over at this band has failed once
  logic [1:0]  hr;         // count rounds of this hand-over done
  logic [7:0]  run;        // consecutive in-window reads
  logic        cnt_ok;     // the last count of this hand-over was within the tolerance
  logic [3:0]  oc;         // consecutive reads out of the window while locked
  logic        lol_f, fail_f;

  // the round's timing: cnt_en for p in [lead, lead + W), the read at p = lead + W + 3
  logic [7:0] lead, rd_at;
  logic       en_d;        // cnt_en's decode this cycle
  logic       rd_now;      // cnt_q holds the window's count this cycle
  always_comb begin
    case (state)
      ST_TRIAL: lead = lead_trial;
      ST_HAND:  lead = lead_hand;
      default:  lead = 8'd2;       // PULL, CERT
    endcase
    rd_at  = lead + {2'b00, wlen} + 8'd3;
    en_d   = (p >= lead) && (p < lead + {2'b00, wlen});
    rd_now = (p == rd_at);
  end

  // search bookkeeping with this trial's read taken in
  logic        keep;       // the trial read fast or equal: its bit stays set
  logic        hf_n, hs_n;
  logic [3:0]  cf_n, cs_n, code_dec, code_next, sel_code;
  logic [10:0] af_n, as_n, sel_adiff;
  always_comb begin
    keep     = !diff[10];
    hf_n     = have_f || keep || fifth;
    cf_n     = (keep || fifth) ? code : code_f;
    af_n     = (keep || fifth) ? adiff : adiff_f;
    hs_n     = have_s || (!keep && !fifth);
    cs_n     = (!keep && !fifth) ? code : code_s;
    as_n     = (!keep && !fifth) ? adiff : adiff_s;
    code_dec = code;
    if (!keep) code_dec[bidx] = 1'b0;
    code_next = code_dec;
    code_next[bidx - 2'd1] = 1'b1;
    if (hs_n && (as_n < af_n)) begin
      sel_code  = cs_n;
      sel_adiff = as_n;
    end else begin
      sel_code  = cf_n;
      sel_adiff = af_n;
    end
  end

  // a neighbour step: never with force_band, at most nstep in a search, the second in the
  // first one's direction only, never out of the bank
  logic step_up_ok, step_dn_ok;
  always_comb begin
    step_up_ok = !force_band && (nb < nstep) && (code != 4'd15) && ((nb == 2'd0) || nb_dir);
    step_dn_ok = !force_band && (nb < nstep) && (code != 4'd0) && ((nb == 2'd0) || !nb_dir);
  end

  logic [7:0] run_now;
  logic       cnt_ok_now, cert_done;
  logic [3:0] oc_now;
  always_comb begin
    run_now    = !inwin ? 8'd0 : (run == 8'hff) ? run : run + 8'd1;
    cnt_ok_now = rd_now ? in_tol : cnt_ok;
    cert_done  = (run_now >= lcert) && cnt_ok_now;
    oc_now     = inwin ? 4'd0 : (oc == 4'hf) ? oc : oc + 4'd1;
  end

  task automatic to_pd();
    state  <= ST_PD;
    p      <= 8'd0;
    lol_f  <= 1'b0;
    fail_f <= 1'b0;
  endtask

  task automatic new_search();
    p      <= 8'd0;
    nb     <= 2'd0;
    hfail  <= 1'b0;
    fifth  <= 1'b0;
    have_f <= 1'b0;
    have_s <= 1'b0;
    bidx   <= 2'd3;
    if (force_band) begin
      code  <= band_ovr;
      state <= ST_PWAIT;
    end else begin
      code  <= 4'b1000;
      state <= ST_TRIAL;
    end
  endtask

  task automatic to_hand();
    state  <= ST_HAND;
    p      <= 8'd0;
    hr     <= 2'd0;
    run    <= 8'd0;
    cnt_ok <= 1'b0;
  endtask

  task automatic step_band(input logic up);
    code   <= up ? code + 4'd1 : code - 4'd1;
    nb     <= nb + 2'd1;
    nb_dir <= up;
    hfail  <= 1'b0;
    state  <= ST_PWAIT;
    p      <= 8'd0;
  endtask

  task automatic to_fail();
    state  <= ST_FAIL;
    fail_f <= 1'b1;
  endtask

  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      to_pd();
      code    <= 4'b1000;
      bidx    <= 2'd3;
      fifth   <= 1'b0;
      have_f  <= 1'b0;
      have_s  <= 1'b0;
      code_f  <= 4'd0;
      code_s  <= 4'd0;
      adiff_f <= 11'd0;
      adiff_s <= 11'd0;
      pull_n  <= 4'd0;
      s0      <= 1'b0;
      nb      <= 2'd0;
      nb_dir  <= 1'b0;
      hfail   <= 1'b0;
      hr      <= 2'd0;
      run     <= 8'd0;
      cnt_ok  <= 1'b0;
      oc      <= 4'd0;
    end else if (restart) begin
      to_pd();
    end else begin
      p <= p + 8'd1;
      case (state)
        ST_PD:
          if (p == pd_len - 8'd1) begin
            state <= ST_BIAS;
            p     <= 8'd0;
          end

        ST_BIAS:
          if (p == bias_len - 8'd1) new_search();

        ST_TRIAL:
          if (rd_now) begin
            p       <= 8'd0;
            have_f  <= hf_n;
            code_f  <= cf_n;
            adiff_f <= af_n;
            have_s  <= hs_n;
            code_s  <= cs_n;
            adiff_s <= as_n;
            if (!fifth && bidx != 2'd0) begin
              code <= code_next;
              bidx <= bidx - 2'd1;
            end else if (!fifth && !hf_n) begin
              // every trial read slow: band 0, never a trial of the binary search, is measured
              fifth <= 1'b1;
              code  <= 4'd0;
            end else begin
              code <= sel_code;
              if (sel_adiff <= {7'd0, tol}) to_hand();
              else state <= ST_PWAIT;   // an end band (or a gap): its reach by the pull-in
            end
          end

        ST_PWAIT:
          if (p == lead_trial - 8'd1) begin
            state  <= ST_PULL;
            p      <= 8'd0;
            pull_n <= 4'd0;
          end

        ST_PULL:
          if (rd_now) begin
            p      <= 8'd0;
            pull_n <= pull_n + 4'd1;
            if (pull_n == 4'd0) s0 <= diff[10];
            if (in_tol || (pull_n != 4'd0 && diff[10] != s0)) begin
              to_hand();       // reached, or passed the target: this band reaches it
            end else if (pull_n + 4'd1 >= pmax) begin
              if (!diff[10] && step_up_ok)      step_band(1'b1);  // still fast: band + 1
              else if (diff[10] && step_dn_ok)  step_band(1'b0);  // still slow: band - 1
              else                              to_fail();
            end
          end

        ST_HAND, ST_CERT: begin
          run <= run_now;
          if (rd_now) cnt_ok <= in_tol;
          if (cert_done) begin
            state <= ST_LOCKED;
            p     <= 8'd0;
            oc    <= 4'd0;
          end else if (rd_now) begin
            p  <= 8'd0;
            hr <= hr + 2'd1;
            if (hr + 2'd1 >= htmax) begin
              // the hand-over has not certified: the pull-in, a neighbour step or cal_fail
              if (!hfail && in_tol) begin
                hfail <= 1'b1;
                state <= ST_PWAIT;
              end else if (!hfail && !diff[10] && step_up_ok) step_band(1'b1);
              else if (!hfail && diff[10] && step_dn_ok)      step_band(1'b0);
              else if (!hfail) begin
                hfail <= 1'b1;
                state <= ST_PWAIT;
              end else if (diff != 11'sd0 && !diff[10] && step_up_ok) step_band(1'b1);
              else if (diff != 11'sd0 && diff[10] && step_dn_ok)      step_band(1'b0);
              else to_fail();
            end else state <= ST_CERT;
          end
        end

        ST_LOCKED: begin
          p  <= 8'd0;
          oc <= oc_now;
          if (oc_now >= lout) begin
            lol_f <= 1'b1;
            new_search();
          end
        end

        ST_FAIL: p <= 8'd0;  // safe state, left by restart or reset

        default: to_pd();    // no state code above 8 is entered
      endcase
    end
  end

  // ---------------------------------------------------------------- output flops
  logic in_round;
  assign in_round = (state == ST_TRIAL) || (state == ST_PULL) || (state == ST_HAND) ||
                    (state == ST_CERT);

  always_ff @(posedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      band     <= 4'b1000;
      pd       <= 1'b1;
      hold     <= 1'b1;
      fll_en   <= 1'b0;
      fcp_en   <= 1'b0;
      ss_en    <= 1'b0;
      cnt_en   <= 1'b0;
      cnt_clr  <= 1'b1;
      lock     <= 1'b0;
      lol      <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      band     <= code;
      pd       <= (state == ST_PD) || (state == ST_FAIL);
      hold     <= (state == ST_PD) || (state == ST_BIAS) || (state == ST_TRIAL) ||
                  (state == ST_PWAIT) || (state == ST_FAIL);
      fll_en   <= ((state == ST_TRIAL) && (p != 8'd0)) || ((state == ST_PWAIT) && (p != 8'd0)) ||
                  (state == ST_PULL) || (state == ST_HAND) || (state == ST_CERT);
      fcp_en   <= (state == ST_PULL);
      ss_en    <= (state == ST_HAND) || (state == ST_CERT) || (state == ST_LOCKED);
      cnt_en   <= in_round && en_d;
      cnt_clr  <= in_round ? (p < lead - 8'd1) : 1'b1;
      lock     <= (state == ST_LOCKED);
      lol      <= lol_f;
      cal_fail <= fail_f;
    end
  end

  // ---------------------------------------------------------------- read mux (combinational)
  always_comb begin
    case (reg_addr)
      3'd0:    reg_rdata = {ctrl_r, 1'b0};
      3'd1:    reg_rdata = {band, band_ovr};
      3'd2:    reg_rdata = win_r;
      3'd3:    reg_rdata = start_r;
      3'd4:    reg_rdata = {2'b00, hand_r};
      3'd5:    reg_rdata = cert_r;
      3'd6:    reg_rdata = lol_r;
      default: reg_rdata = {lock, lol, cal_fail, 1'b0, state};
    endcase
  end

endmodule
