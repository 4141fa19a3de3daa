// Reset test of sspll_ctrl (Icarus Verilog, -g2012).
//
// rst_n starts HIGH at t = 0, so every flop of the design starts x (Icarus gives no initial value);
// rst_n is asserted (low) ASSERT_NS = 1 ns after t = 0, held for RST_CYCLES clk125 cycles and
// released 2 ns after a falling edge. Every input is driven to a known value from t = 0. A flop
// that the reset does not clear stays x through the assertion and shows after the release.
// The assertion comes before the first rising clk edge (4 ns) on purpose: an edge with the state
// x and rst_i_n x runs the sequencer's case statement on an x state, whose default branch loads PD
// (Icarus takes the default for an x selector), so an assertion a few cycles in hides a state
// register left without reset; so does a reset held low from t = 0, whose first edge runs that
// default before the synchroniser's output falls (both seen on the scratch copy below). In
// silicon such a register would start in an arbitrary state, none of which takes the default.
// After the release the test runs RUN_CYCLES more cycles with known inputs (dec_up / dec_dn,
// ld_hi / ld_lo and cnt from a fixed-seed 16-bit LFSR; reg_addr stepping through all sixteen
// addresses so that every register is read, 10 to 15 too; reg_we = 0). At every rising and falling
// clk edge after the release each output bit (band, pd, hold, fll_en, fcp_en, ss_en, cnt_en,
// cnt_clr, lock, lol, cal_fail, sens_en, kcode, reg_rdata: 26 bits) is tested for x or z; a bit
// that is x or z at any such edge counts once. The test prints
//   reset_unknowns = N
// and, as a second figure, the outputs that differ from their reset values (pd = 1, hold = 1,
// fll_en = 0, fcp_en = 0, ss_en = 0, cnt_en = 0, cnt_clr = 1, lock = 0, lol = 0, cal_fail = 0,
// band = 1000, sens_en = 0, kcode = 3) while rst_n is low, read
// 1 ns after the assertion from x, during the held reset, and 1 ns after a second, asynchronous
// assertion in mid-run:
//   reset_value_errors = N
// and, third, the rising clk edge after the release (1 = the first) at which the sequencer has
// left its first state, PD, as seen at the pin pd (pd = 1 in PD only, until a fail):
//   reset_leave_pd_cycles = N
//   reset_leave_pd_expected = 11   (LEAVE_PD_CYCLES; the script fails on another count)
// The 11 comes from the header of rtl/sspll_ctrl.sv: the reset synchroniser releases the design's
// flops 2 rising edges after rst_n rises, PD lasts pd_hold = 8 cycles at the reset value of START
// (0x52: START[3:0] x 4), and pd reaches the pin through the output flop one edge later:
// 2 + 8 + 1 = 11. A cycle counter left without reset stays x, so the sequencer never leaves PD
// (pd stays a known 1, which the unknown count alone does not see: N = 0 here).
// With +define+NEGATIVE_CONTROL the test forces pd to x after the release, to show that the count
// sees an unknown output (the script expects a non-zero count from that build).
//
// That the test fails on a flop without reset (scratch copies of rtl/sspll_ctrl.sv, not in the
// repository; `tests/logic/reset-test.sh DIR COPY`, 2026-12-20, on the RTL with the count-based
// search and the window-certified lock):
//   `state <= ST_PD;` taken out of the sequencer's reset branch (to_pd written out by hand without
//     it, as tests/cases/faults/logic-state-reset.patch does): reset_unknowns = 11,
//     reset_leave_pd_cycles = 12 (the state's x start costs one cycle in the default branch);
//     on the RTL with the gain calibration (2026-12-22, the patch applied to a copy with
//     `patch -p1 --batch --forward`): reset_unknowns = 12 (sens_en too), reset_leave_pd_cycles =
//     12, the script fails;
//   the calibrated gain code's reset (`kcal <= KCODE_RST;`) taken out (2026-12-22):
//     reset_unknowns = 6 (kcode and reg_rdata's bits that read it until BIAS's count),
//     reset_value_errors = 0 (the pin's own flop is reset), the script fails;
//   the cycle counter's reset (`p <= 8'd0;`) taken out of it: reset_unknowns = 0,
//     reset_leave_pd_cycles = 0 (never left);
// both fail the script. An earlier form of this test (reset low from t = 0) read 0 unknowns on
// both kinds of copy, and an assertion 3 cycles in read 0 and 11 on the first.
`timescale 1ns / 1ps

module reset_test;
  localparam int ASSERT_NS       = 1;   // rst_n high (every flop x) until then: before the first edge
  localparam int RST_CYCLES      = 5;   // rst_n held low
  localparam int LEAVE_PD_CYCLES = 11;  // synchroniser 2 + PD 8 + output flop 1 (header above)
  localparam int RUN_CYCLES = 3000;
  localparam int NBITS      = 26;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       dec_up = 1'b0, dec_dn = 1'b0;
  logic       ld_hi = 1'b1, ld_lo = 1'b1;
  logic [9:0] cnt = 10'd0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;

  logic [3:0] band;
  logic       pd, hold, fll_en, fcp_en, ss_en, cnt_en, cnt_clr, lock, lol, cal_fail, sens_en;
  logic [2:0] kcode;
  logic [7:0] reg_rdata;

  sspll_ctrl dut (
      .clk, .rst_n, .dec_up, .dec_dn, .ld_hi, .ld_lo, .cnt, .band, .pd, .hold, .fll_en, .fcp_en,
      .ss_en, .cnt_en, .cnt_clr, .lock, .lol, .cal_fail, .sens_en, .kcode, .reg_addr, .reg_wdata,
      .reg_we, .reg_rdata
  );

  always #4 clk = ~clk;  // 125 MHz

  logic [NBITS-1:0] outs;
  assign outs = {band, pd, hold, fll_en, fcp_en, ss_en, cnt_en, cnt_clr, lock, lol, cal_fail,
                 sens_en, kcode, reg_rdata};

  logic [NBITS-1:0] seen_unknown = '0;
  logic             released = 1'b0;
  int               value_errors = 0;
  int               leave_pd = 0;       // rising edge after the release at which pd reads 0
  int               edges_after = 0;
  logic [15:0]      lfsr = 16'hace1;  // fixed seed

  task automatic check_unknowns();
    for (int i = 0; i < NBITS; i++)
      if (outs[i] === 1'bx || outs[i] === 1'bz) seen_unknown[i] = 1'b1;
  endtask

  task automatic check_reset_values(input string where);
    if (pd !== 1'b1 || hold !== 1'b1 || fll_en !== 1'b0 || fcp_en !== 1'b0 || ss_en !== 1'b0 ||
        cnt_en !== 1'b0 || cnt_clr !== 1'b1 || lock !== 1'b0 || lol !== 1'b0 ||
        cal_fail !== 1'b0 || band !== 4'b1000 || sens_en !== 1'b0 || kcode !== 3'd3) begin
      value_errors++;
      $display("reset value error (%s): band=%b pd=%b hold=%b fll_en=%b fcp_en=%b ss_en=%b cnt_en=%b cnt_clr=%b lock=%b lol=%b cal_fail=%b sens_en=%b kcode=%b",
               where, band, pd, hold, fll_en, fcp_en, ss_en, cnt_en, cnt_clr, lock, lol, cal_fail,
               sens_en, kcode);
    end
  endtask

  // inputs change 1 ns after each falling edge, away from both sampling points
  always @(negedge clk) begin
    #1;
    lfsr     <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    dec_up   <= lfsr[0] & ~lfsr[1];
    dec_dn   <= lfsr[1] & ~lfsr[0];
    ld_hi    <= lfsr[2];
    ld_lo    <= lfsr[3] & ~lfsr[2];
    cnt      <= {lfsr[9:0]};
    reg_addr <= reg_addr + 4'd1;
  end

  always @(posedge clk) if (released) check_unknowns();
  // pd is sampled 1 ns after each rising edge, when the output flop has taken its new value
  always @(posedge clk)
    if (released && leave_pd == 0) begin
      edges_after++;
      #1 if (pd === 1'b0) leave_pd = edges_after;
    end
  always @(negedge clk) if (released) check_unknowns();

  int n;
  initial begin
    #(ASSERT_NS) rst_n = 1'b0;
    #1 check_reset_values("assertion from x");
    repeat (RST_CYCLES) @(posedge clk);
    #2 check_reset_values("held reset");
    @(negedge clk);
    #2 rst_n = 1'b1;
    released = 1'b1;
`ifdef NEGATIVE_CONTROL
    force dut.pd = 1'bx;
`endif
    repeat (RUN_CYCLES / 2) @(posedge clk);
    // second, asynchronous assertion 3 ns after a rising edge; outputs must take their reset
    // values before the next edge
    #3 rst_n = 1'b0;
    #1 check_reset_values("asynchronous assertion");
    @(negedge clk);
    #2 rst_n = 1'b1;
    repeat (RUN_CYCLES - RUN_CYCLES / 2) @(posedge clk);
    n = 0;
    for (int i = 0; i < NBITS; i++) if (seen_unknown[i]) n++;
    $display("reset_unknowns = %0d", n);
    $display("reset_value_errors = %0d", value_errors);
    $display("reset_leave_pd_cycles = %0d", leave_pd);
    $display("reset_leave_pd_expected = %0d", LEAVE_PD_CYCLES);
    $finish;
  end
endmodule
