// Reset test of sspll_ctrl (Icarus Verilog, -g2012).
//
// rst_n is held low for RST_CYCLES clk125 cycles with every input driven to a known value, then
// released; the test runs RUN_CYCLES more cycles with known inputs (dec_up / dec_dn from a
// fixed-seed 16-bit LFSR, never both 1; reg_addr stepping through all eight addresses so that every
// register is read; reg_we = 0). At every rising and falling clk edge after the release each
// output bit (band, pd, hold, fll_en, ss_en, lock, lol, cal_fail, reg_rdata: 20 bits) is tested
// for x or z; a bit that is x or z at any such edge counts once. The test prints
//   reset_unknowns = N
// and, as a second figure, the outputs that differ from their reset values (pd = 1, hold = 1,
// fll_en = 0, ss_en = 0, lock = 0, lol = 0, cal_fail = 0, band = 1000) while rst_n is low, read
// during the held reset and half a cycle after a second, asynchronous assertion in mid-run:
//   reset_value_errors = N
// With +define+NEGATIVE_CONTROL the test forces pd to x after the release, to show that the count
// sees an unknown output (the script expects a non-zero count from that build).
`timescale 1ns / 1ps

module reset_test;
  localparam int RST_CYCLES = 5;
  localparam int RUN_CYCLES = 3000;
  localparam int NBITS      = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dec_up = 1'b0, dec_dn = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;

  logic [3:0] band;
  logic       pd, hold, fll_en, ss_en, lock, lol, cal_fail;
  logic [7:0] reg_rdata;

  sspll_ctrl dut (
      .clk, .rst_n, .dec_up, .dec_dn, .band, .pd, .hold, .fll_en, .ss_en, .lock, .lol,
      .cal_fail, .reg_addr, .reg_wdata, .reg_we, .reg_rdata
  );

  always #4 clk = ~clk;  // 125 MHz

  logic [NBITS-1:0] outs;
  assign outs = {band, pd, hold, fll_en, ss_en, lock, lol, cal_fail, reg_rdata};

  logic [NBITS-1:0] seen_unknown = '0;
  logic             released = 1'b0;
  int               value_errors = 0;
  logic [15:0]      lfsr = 16'hace1;  // fixed seed

  task automatic check_unknowns();
    for (int i = 0; i < NBITS; i++)
      if (outs[i] === 1'bx || outs[i] === 1'bz) seen_unknown[i] = 1'b1;
  endtask

  task automatic check_reset_values(input string where);
    if (pd !== 1'b1 || hold !== 1'b1 || fll_en !== 1'b0 || ss_en !== 1'b0 || lock !== 1'b0 ||
        lol !== 1'b0 || cal_fail !== 1'b0 || band !== 4'b1000) begin
      value_errors++;
      $display("reset value error (%s): band=%b pd=%b hold=%b fll_en=%b ss_en=%b lock=%b lol=%b cal_fail=%b",
               where, band, pd, hold, fll_en, ss_en, lock, lol, cal_fail);
    end
  endtask

  // inputs change 1 ns after each falling edge, away from both sampling points
  always @(negedge clk) begin
    #1;
    lfsr     <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    dec_up   <= lfsr[0] & ~lfsr[1];
    dec_dn   <= lfsr[1] & ~lfsr[0];
    reg_addr <= reg_addr + 3'd1;
  end

  always @(posedge clk) if (released) check_unknowns();
  always @(negedge clk) if (released) check_unknowns();

  int n;
  initial begin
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
    $finish;
  end
endmodule
