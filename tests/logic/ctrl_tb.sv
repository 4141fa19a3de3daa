// Directed, self-checking bench of sspll_ctrl (Icarus Verilog, -g2012) around a crude behavioural
// model of the macro, written in this bench. It is not the loop model: frequencies, ranges, rates
// and delays below are round figures near the schematic's, chosen to exercise the logic.
//
// Clock: clk125 = f_ref / 4, its period set from each case's reference (8.205 ns at 487.5 MHz).
// Model (evaluated once a clk125 cycle, in 16 sub-steps for the counter)
//   oscillator  f = fmid(band) + dv + drift, fmid(b) = 17600 - 190 b MHz (band 0 the highest,
//               band 15 the lowest, as the bank); dv, the control voltage's share, spans
//               +-150 MHz around mid-rail (adjacent bands overlap by 110 MHz); hold = 1 ties dv
//               to 0 at once; pd = 1 stops the helper and the loop.
//   helper      runs while fll_en = 1, from a start delay after each rise of fll_en drawn afresh
//               from a seeded generator over 0 to 30 ns (fb's first edge 6 to 28 ns on
//               transistors over the corners and 0 / 100 C, hdiv4.spice); its
//               1 GHz (f / 16) restarts at a drawn phase on each wake. With fcp_en = 1 and
//               hold = 0 its pump moves dv 2 MHz a cycle towards 32 f_ref (a dead zone of 3 MHz),
//               clipped to the +-150 MHz range.
//   fcount      counts the 1 GHz rising edges while the synchronised en is high (cnt_en seen
//               2 ns late, as two 1 GHz edges of synchroniser), cnt_clr = 1 clears it, 10 bits
//               (wraps at 1024); cnt is the count at the end of each cycle.
//   ksens       the gain calibration's sensor: while sens_en = 1 a ring of f_sens MHz (at
//               fcount's clk pin; 1500 MHz unless a case sets it) clocks fcount, which counts
//               its rises / 2 (the same gate and clear as above), from a drawn phase at each
//               rise of sens_en; stopped while sens_en = 0.
//   ss loop     with ss_en = 1 and hold = 0: when f is within 200 MHz (1.25 %) of 32 f_ref and
//               the band reaches it, it grabs after 8 + |error| / 10 MHz cycles and holds
//               f = 32 f_ref while the band reaches it (dv within +-150 MHz); otherwise dv stays
//               and the sampled timing walks. With `harm` set (the wrong-harmonic case) it grabs
//               33 f_ref instead, from any frequency and whatever the band reaches.
//   lockdet     the sampled timing psi (oscillator cycles, modulo 1) walks by 4 f / f_ref a
//               clk125 cycle while not locked (one read a clk125 cycle), sits at +1 ps (with
//               +-0.5 ps of seeded jitter) when locked; in window when within X = 4 ps of 0 or
//               of half a period (the second window); ld_hi / ld_lo two cycles late (LD_LAT);
//               both 1 while ss_en = 0 and during a grab. `glitch` > 0 puts one read out of the
//               window every `glitch` cycles.
//
// Cases: the register block (reset values, write and read back, STATUS read-only, restart reads
// 0); a forced band that reaches (lock at it) and one that cannot (cal_fail at it, no step); cold
// starts at 500, 487.5 and 512.5 MHz and at 480, 530, 548 (the fifth trial at band 0), 462 and
// 503.125 MHz, each checked for the band where the search ends (the band nearest the target at
// mid-rail, or a neighbour as near within the count's resolution), for lock at a band that
// reaches the target, for the locked outputs (the helper off from lock on) and for the model's
// loop in lock; an end band whose reach is decided by the pull-in and the failed hand-over
// (454.7 MHz: band 15 cannot reach 14.55 GHz: cal_fail); two references outside the bank (above
// band 0, below band 15) that must end in cal_fail at that end band in the safe state and stay
// there, then a restart that must clear cal_fail and lock; a reset in mid-search; a locked run
// of 20000 cycles with single out-of-window reads that must never raise lol; losses of lock at
// 20 ppm, 100 ppm, 0.1 % and 2.5 % that must raise lol within the time the logic's header states
// (2 X / e + LOUT + latency + 2 cycles, the model's latency LD_LAT + 1) and lock again, lol staying set; a grab at the wrong
// harmonic that must never be declared locked. The gain calibration: sens_en high exactly in BIAS
// (checked at every edge of every case: sens_en at the pins = the state before the edge is BIAS),
// the registers KCAL (reset 0x33) and KCNT (reset 0), addresses 10 to 15 read 0 and ignore writes;
// eight sensor frequencies whose counts fall in each of the table's eight intervals (the count read
// within +-1 of f_sens / 2 x 32 cycles, the code the table's, KCNT = count >> 2, the code at the
// pin kcode from BIAS's end, and a lock after it); the override (KCAL[7] with [6:4]) forces the
// code at the pin one edge after the write's edge and reads back, and its release returns the calibrated
// code; a restart recalibrates (a new sensor frequency, a new code); a loss of lock does not
// (no BIAS between lol and the new lock, KCNT unchanged). Prints "failures = N" and "cal_fail_cases = N"
// (cases where calibration can't succeed, each checked to end in cal_fail). The lock times that
// it prints come from this crude model and are no figure of the design.
`timescale 1ns / 1ps

module ctrl_tb;
  localparam int    LD_LAT = 2;      // lockdet read latency in clk125 cycles (model)
  localparam real   XPS    = 4.0;    // window half-width, ps
  localparam int    LOUT   = 2;      // the logic's reset value
  localparam int    W      = 48;     // the logic's reset value

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dec_up = 1'b0, dec_dn = 1'b0;
  logic       ld_hi = 1'b1, ld_lo = 1'b1;
  logic [9:0] cnt = 10'd0;
  logic [3:0] reg_addr = 4'd7;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  logic [3:0] band;
  logic       pd, hold, fll_en, fcp_en, ss_en, cnt_en, cnt_clr, lock, lol, cal_fail, sens_en;
  logic [2:0] kcode;
  logic [7:0] reg_rdata;

  sspll_ctrl dut (
      .clk, .rst_n, .dec_up, .dec_dn, .ld_hi, .ld_lo, .cnt, .band, .pd, .hold, .fll_en, .fcp_en,
      .ss_en, .cnt_en, .cnt_clr, .lock, .lol, .cal_fail, .sens_en, .kcode, .reg_addr,
      .reg_wdata, .reg_we, .reg_rdata
  );

  real tclk = 8.0;   // ns
  always begin
    #(tclk / 2.0) clk = 1'b1;
    #(tclk / 2.0) clk = 1'b0;
  end

  // ------------------------------------------------------------------ model state
  real f_ref = 500.0;      // MHz
  real dv = 0.0;           // MHz
  real drift = 0.0;        // MHz
  real psi = 0.1;          // sampled timing, oscillator cycles (modulo 1)
  real ph1g = 0.0;         // the helper's 1 GHz phase, cycles
  real t_wake = 0.0;       // time since fll_en rose, ns
  real d_start = 5.0;      // this wake's start delay, ns
  int  count = 0;          // fcount
  logic en_prev = 1'b0, fll_prev = 1'b0;
  logic locked_ss = 1'b0;
  int  grab = 0;           // grab cycles left (0: none under way)
  int  harm = 0;           // 1: the ss loop grabs 33 f_ref (wrong-harmonic case)
  int  glitch = 0;
  int  cyc_model = 0;
  int  seed = 7;
  int  ldpipe_h[0:LD_LAT-1];
  int  ldpipe_l[0:LD_LAT-1];
  real f_sens = 1500.0;    // the sensor's ring at fcount's clk pin, MHz
  real phs = 0.0;          // fcount's prescaler on the ring (ring rises / 2), cycles
  logic sens_prev = 1'b0;

  function automatic real fmid(input logic [3:0] b);
    return 17600.0 - 190.0 * b;
  endfunction

  function automatic real ftarget();
    return ((harm != 0) ? 33.0 : 32.0) * f_ref;
  endfunction

  function automatic bit reaches(input logic [3:0] b, input real ft);
    return (ft >= fmid(b) + drift - 150.0) && (ft <= fmid(b) + drift + 150.0);
  endfunction

  function automatic real fosc();
    if (locked_ss) return ftarget();
    return fmid(band) + dv + drift;
  endfunction

  function automatic real urand();   // 0 to 1, seeded
    return (($random(seed) & 32'h7fffffff) % 10000) / 10000.0;
  endfunction

  initial begin
    for (int i = 0; i < LD_LAT; i++) begin ldpipe_h[i] = 1; ldpipe_l[i] = 1; end
  end

  always @(posedge clk) begin
    real f, rate, dt, tm, e, fr, tps;
    int  rh, rl;
    logic gate, running;
    #0.01;
    cyc_model++;
    // ---- the ss loop
    if (!ss_en || hold || pd) begin
      locked_ss = 1'b0;
      grab = 0;
    end else if (locked_ss) begin
      if (!reaches(band, ftarget()) && harm == 0) begin
        // the band no longer reaches: vctl at the rail, the timing walks
        locked_ss = 1'b0;
        dv = (ftarget() > fmid(band) + drift) ? 150.0 : -150.0;
      end else dv = ftarget() - fmid(band) - drift;
    end else if (grab > 0) begin
      grab = grab - 1;
      if (grab == 0) begin
        locked_ss = 1'b1;
        psi = 0.0;
        dv = ftarget() - fmid(band) - drift;
      end
    end else begin
      f = fmid(band) + dv + drift;
      if ((harm != 0) || (reaches(band, ftarget()) && f - ftarget() < 200.0 &&
          f - ftarget() > -200.0))
        grab = 8 + int'(((f > ftarget()) ? f - ftarget() : ftarget() - f) / 10.0);
      else if (reaches(band, ftarget()) == 0 && f - ftarget() < 200.0 && f - ftarget() > -200.0)
        // near but out of reach: the loop drives vctl to the rail towards the target
        dv = (ftarget() > fmid(band) + drift) ? 150.0 : -150.0;
    end
    if (hold) dv = 0.0;
    f = fosc();
    // ---- helper pump
    if (fll_en && fcp_en && !hold && !pd && t_wake >= d_start) begin
      if (f < 32.0 * f_ref - 3.0) dv = dv + 2.0;
      if (f > 32.0 * f_ref + 3.0) dv = dv - 2.0;
      if (dv > 150.0) dv = 150.0;
      if (dv < -150.0) dv = -150.0;
    end
    // ---- helper chain and fcount over this cycle
    if (fll_en && !fll_prev) begin
      t_wake = 0.0;
      d_start = 30.0 * urand();
      ph1g = urand();
    end
    rate = f / 16000.0;   // 1 GHz cycles per ns
    dt = tclk / 16.0;
    if (sens_en && !sens_prev) phs = urand();
    for (int s = 0; s < 16; s++) begin
      tm = (s + 0.5) * dt;
      gate = (tm < 2.0) ? en_prev : cnt_en;
      running = fll_en && !pd && (t_wake + tm >= d_start);
      if (running) begin
        real ph0;
        ph0 = ph1g;
        ph1g = ph1g + rate * dt;
        if (gate && !cnt_clr) count = count + ($floor(ph1g) > $floor(ph0) ? int'($floor(ph1g) - $floor(ph0)) : 0);
      end
      if (sens_en) begin   // the sensor's ring through fcount's prescaler
        real ps0;
        ps0 = phs;
        phs = phs + f_sens / 2000.0 * dt;
        if (gate && !cnt_clr) count = count + ($floor(phs) > $floor(ps0) ? int'($floor(phs) - $floor(ps0)) : 0);
      end
      if (cnt_clr) count = 0;
    end
    sens_prev = sens_en;
    if (fll_en) t_wake = t_wake + tclk;
    cnt <= 10'(count % 1024);
    en_prev = cnt_en;
    fll_prev = fll_en;
    // ---- the lock detector's read of this cycle
    if (!pd) begin
      if (locked_ss) psi = (1.0 + (urand() - 0.5)) * f / 1.0e6;   // +1 ps +-0.5 ps, in cycles
      else begin
        e = 4.0 * f / f_ref;
        psi = psi + (e - $floor(e));
      end
      psi = psi - $floor(psi);
    end
    if (!ss_en || grab > 0 || pd) begin
      rh = 1; rl = 1;
    end else begin
      fr = psi - $floor(psi);
      tps = 1.0e6 / f;          // ps a cycle
      if ((fr * tps <= XPS) || ((1.0 - fr) * tps <= XPS) ||
          ((fr - 0.5) * tps <= XPS && (0.5 - fr) * tps <= XPS)) begin
        rh = 0; rl = 0;
      end else if ((fr > 0.0 && fr < 0.25) || (fr > 0.5 && fr < 0.75)) begin
        rh = 1; rl = 0;
      end else begin
        rh = 0; rl = 1;
      end
      if (glitch > 0 && cyc_model % glitch == 0) begin rh = 1; rl = 0; end
    end
    ld_hi <= ldpipe_h[LD_LAT-1][0];
    ld_lo <= ldpipe_l[LD_LAT-1][0];
    for (int i = LD_LAT - 1; i > 0; i--) begin ldpipe_h[i] = ldpipe_h[i-1]; ldpipe_l[i] = ldpipe_l[i-1]; end
    ldpipe_h[0] = rh;
    ldpipe_l[0] = rl;
  end

  // the band where the search ended: the band at the first entry to HAND or PWAIT after a search
  logic [3:0] search_band;
  logic       search_done = 1'b0;
  logic       in_search = 1'b0;
  always @(posedge clk) begin
    if (dut.state == 4'd2) in_search <= 1'b1;
    if ((dut.state == 4'd5 || dut.state == 4'd3) && in_search) begin
      search_band <= dut.code;
      search_done <= 1'b1;
      in_search   <= 1'b0;
    end
  end

  // the band whose mid-rail frequency is nearest the target, and the neighbour's distance
  function automatic logic [3:0] nearest_band(input real fr);
    logic [3:0] b;
    real d, db;
    b = 4'd0;
    db = 1.0e9;
    for (int i = 0; i < 16; i++) begin
      d = fmid(i[3:0]) - 32.0 * fr;
      if (d < 0.0) d = -d;
      if (d < db) begin db = d; b = i[3:0]; end
    end
    return b;
  endfunction

  function automatic real band_dist(input logic [3:0] b, input real fr);
    real d;
    d = fmid(b) - 32.0 * fr;
    return (d < 0.0) ? -d : d;
  endfunction

  // ------------------------------------------------------------------ checks
  int failures = 0;
  int cal_fail_cases = 0;

  task automatic fail(input string msg);
    failures++;
    $display("FAIL: %s", msg);
  endtask

  // ---- the gain calibration
  // the logic's table (rtl/sspll_ctrl.sv: the interval n below KT1 to KT7, its code KC0 to KC7),
  // written out again
  function automatic logic [2:0] ktable(input int c);
    int k;
    logic [2:0] kc [8];
    kc = '{3'd4, 3'd4, 3'd4, 3'd3, 3'd4, 3'd5, 3'd6, 3'd7};
    k = 0;
    if (c < 124) k++;
    if (c < 142) k++;
    if (c < 160) k++;
    if (c < 177) k++;
    if (c < 220) k++;
    if (c < 287) k++;
    if (c < 354) k++;
    return kc[k];
  endfunction

  // sens_en at the pins after an edge must be 1 exactly when the state before the edge was BIAS;
  // cnt_en's cycles while sens_en is high are counted (KW = 32 a calibration)
  logic [3:0] st_before = 4'd0;
  int  sens_errors = 0;
  logic bias_seen = 1'b0;   // the state BIAS since the flag was last cleared
  int  cal_count = -1;      // the sensor's count that the logic read at BIAS's round
  int  sens_en_cycles = 0;  // cnt_en high cycles with sens_en high, since the flag was cleared
  always @(negedge clk) st_before = dut.state;
  always @(posedge clk) begin
    #0.02;
    if (rst_n && dut.rst_i_n && sens_en !== (st_before == 4'd1)) begin
      sens_errors++;
      if (sens_errors <= 5)
        fail($sformatf("sens_en = %b after an edge from state %0d", sens_en, st_before));
    end
    if (dut.state == 4'd1) bias_seen = 1'b1;
    if (sens_en && cnt_en) sens_en_cycles++;
    if (dut.state == 4'd1 && dut.rd_now) cal_count = dut.cnt_q;
  end

  task automatic do_reset(input real fr);
    rst_n = 1'b0;
    f_ref = fr; tclk = 4000.0 / fr; dv = 0.0; drift = 0.0; psi = 0.1; harm = 0; glitch = 0;
    locked_ss = 1'b0; grab = 0;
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

  task automatic check_locked_outputs(input string what);
    repeat (2) @(posedge clk);
    #1;
    if (fll_en !== 1'b0 || fcp_en !== 1'b0 || ss_en !== 1'b1 || hold !== 1'b0 || pd !== 1'b0 ||
        lock !== 1'b1 || cnt_en !== 1'b0)
      fail($sformatf("%s: locked outputs fll_en=%b fcp_en=%b ss_en=%b hold=%b pd=%b lock=%b cnt_en=%b",
                     what, fll_en, fcp_en, ss_en, hold, pd, lock, cnt_en));
    if (!locked_ss) fail($sformatf("%s: the model's loop is not locked at lock", what));
  endtask

  task automatic case_lock(input real fr, input int max_cycles);
    int t;
    logic [3:0] nb;
    do_reset(fr);
    run_until_done(max_cycles, t);
    if (!lock) fail($sformatf("f_ref %0.3f MHz: no lock in %0d cycles (cal_fail=%b band=%0d)",
                              fr, max_cycles, cal_fail, band));
    else begin
      $display("f_ref %0.3f MHz (target %0.0f MHz): lock at band %0d, %0d cycles after the release (%0.3f us)",
               fr, 32.0 * fr, band, t, t * tclk / 1000.0);
      if (!reaches(band, 32.0 * fr)) fail($sformatf("f_ref %0.3f: band %0d cannot reach the target", fr, band));
      // the counts decide at mid-rail to about one count (42 MHz at 16 GHz) each: the neighbour
      // is accepted when it is as near within 90 MHz
      nb = nearest_band(fr);
      if (search_band != nb && band_dist(search_band, fr) - band_dist(nb, fr) > 90.0)
        fail($sformatf("f_ref %0.3f: search ended at band %0d, the nearest is %0d", fr,
                       search_band, nb));
      check_locked_outputs($sformatf("f_ref %0.3f", fr));
    end
  endtask

  task automatic case_cal_fail(input real fr, input logic [3:0] end_band);
    int t;
    cal_fail_cases++;
    do_reset(fr);
    run_until_done(6000, t);
    if (!cal_fail) fail($sformatf("f_ref %0.3f MHz (unreachable): no cal_fail (lock=%b band=%0d)",
                                  fr, lock, band));
    else begin
      $display("f_ref %0.3f MHz (target %0.0f MHz, unreachable): cal_fail at band %0d after %0d cycles",
               fr, 32.0 * fr, band, t);
      repeat (4) @(posedge clk);
      if (band !== end_band) fail($sformatf("f_ref %0.3f: cal_fail at band %0d, expected %0d",
                                            fr, band, end_band));
      if (pd !== 1'b1 || hold !== 1'b1 || fll_en !== 1'b0 || ss_en !== 1'b0 || lock !== 1'b0 ||
          fcp_en !== 1'b0 || cnt_en !== 1'b0)
        fail($sformatf("f_ref %0.3f: not the safe state: pd=%b hold=%b fll_en=%b fcp_en=%b ss_en=%b lock=%b",
                       fr, pd, hold, fll_en, fcp_en, ss_en, lock));
      repeat (500) @(posedge clk);
      if (!cal_fail || pd !== 1'b1) fail($sformatf("f_ref %0.3f: left the safe state", fr));
      reg_addr = 4'd7;
      #1 if (reg_rdata[5] !== 1'b1 || reg_rdata[3:0] !== 4'd8)
        fail($sformatf("f_ref %0.3f: status reads %h", fr, reg_rdata));
    end
  endtask

  // loss of lock: after a cold start at 500 MHz (band 8, dv = -80 MHz), drift takes the target
  // just out of the band's reach so that the loop walks at e (ppm)
  task automatic case_lol(input real e_ppm);
    int t, n, bound;
    logic [2:0] k0;
    logic [7:0] kc0;
    do_reset(500.0);
    run_until_done(3000, t);
    if (!lock) begin fail($sformatf("lol %0.0f ppm: no first lock", e_ppm)); return; end
    repeat (50) @(posedge clk);
    // the band reaches the target while drift <= 70 MHz (dv >= -150); beyond, f = target + delta
    drift = 70.0 + 16000.0 * e_ppm * 1.0e-6;
    // the header's bound with the model's latency: a read made in one cycle is at the pins
    // LD_LAT cycles later and taken by the logic's input flop one edge after that
    bound = int'($ceil(2.0 * XPS / (e_ppm * 1.0e-6 * tclk * 1000.0))) + LOUT + (LD_LAT + 1) + 2;
    n = 0;
    bias_seen = 1'b0;
    k0 = kcode;
    kc0 = dut.kcnt;
    f_sens = 1171.9;   // a recalibration would read another code (7, not 4 or 5)
    while (!lol && n < 100000) begin @(posedge clk); n++; end
    if (!lol) fail($sformatf("lol %0.0f ppm: no lol in 100000 cycles", e_ppm));
    else begin
      $display("loss of lock at %0.0f ppm: lol %0d cycles after the drift (stated bound %0d)",
               e_ppm, n, bound);
      if (n > bound) fail($sformatf("lol %0.0f ppm: lol after %0d cycles, over the stated %0d",
                                    e_ppm, n, bound));
      if (lock) fail($sformatf("lol %0.0f ppm: lock still 1 with lol", e_ppm));
      run_until_done(6000, t);
      if (!lock) fail($sformatf("lol %0.0f ppm: no new lock (cal_fail=%b band=%0d state=%0d)",
                                e_ppm, cal_fail, band, dut.state));
      else begin
        $display("  lock again at band %0d after %0d cycles, lol = %b", band, t, lol);
        if (!lol) fail($sformatf("lol %0.0f ppm: lol not sticky", e_ppm));
        if (!reaches(band, 16000.0)) fail($sformatf("lol %0.0f ppm: new lock at band %0d that cannot reach", e_ppm, band));
        check_locked_outputs($sformatf("lol %0.0f ppm", e_ppm));
        if (bias_seen || kcode !== k0 || dut.kcnt !== kc0)
          fail($sformatf("lol %0.0f ppm: recalibrated (BIAS seen %b, kcode %0d -> %0d)", e_ppm,
                         bias_seen, k0, kcode));
      end
    end
    f_sens = 1500.0;
  endtask

  task automatic rd(input logic [3:0] a, input logic [7:0] expect_v, input logic [7:0] mask,
                    input string what);
    @(negedge clk);
    reg_addr = a;
    #1;
    if ((reg_rdata & mask) !== (expect_v & mask))
      fail($sformatf("register %0d (%s) reads %h, expected %h (mask %h)", a, what, reg_rdata,
                     expect_v, mask));
  endtask

  task automatic wr(input logic [3:0] a, input logic [7:0] v);
    @(negedge clk);
    reg_addr = a; reg_wdata = v; reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0; reg_addr = 4'd7;
  endtask

  // a cold start with the sensor at fs MHz: the count read in BIAS, its code, KCNT and the pin
  task automatic case_kcal(input real fs);
    int t, n, cexp;
    logic [2:0] kexp;
    f_sens = fs;
    cal_count = -1;
    do_reset(500.0);
    sens_en_cycles = 0;
    n = 0;
    while (dut.state != 4'd2 && n < 200) begin @(posedge clk); n++; end
    repeat (2) @(posedge clk);
    #1;
    cexp = int'(fs / 2000.0 * 32.0 * tclk);
    kexp = ktable(cal_count);
    if (cal_count < 0) fail($sformatf("kcal %0.1f MHz: no count read in BIAS", fs));
    else begin
      if (cal_count > cexp + 1 || cal_count < cexp - 1)
        fail($sformatf("kcal %0.1f MHz: count %0d, expected %0d +- 1 (32 cycles)", fs, cal_count, cexp));
      if (kcode !== kexp)
        fail($sformatf("kcal %0.1f MHz: count %0d, kcode %0d, the table's %0d", fs, cal_count, kcode, kexp));
      if (sens_en_cycles != 32)
        fail($sformatf("kcal %0.1f MHz: cnt_en high %0d cycles with sens_en, not 32", fs, sens_en_cycles));
    end
    rd(4'd9, 8'(cal_count >> 2), 8'hff, "KCNT after the calibration");
    rd(4'd8, {1'b0, 3'd3, 1'b0, kexp}, 8'hff, "KCAL after the calibration");
    run_until_done(3000, t);
    if (!lock) fail($sformatf("kcal %0.1f MHz: no lock (cal_fail=%b band=%0d)", fs, cal_fail, band));
    else if (kcode !== kexp) fail($sformatf("kcal %0.1f MHz: kcode %0d at lock", fs, kcode));
    else $display("kcal: sensor %0.1f MHz: count %0d (%0d expected), code %0d, KCNT %0d, lock after %0d more cycles",
                  fs, cal_count, cexp, kcode, cal_count >> 2, t);
  endtask

  initial begin
    int t, n;
    logic seen_lock;
    // ---- register block: reset values, write and read back, status
    do_reset(500.0);
    repeat (3) @(posedge clk);
    #1 if (kcode !== 3'd3 || sens_en !== 1'b0) fail($sformatf("after reset kcode=%0d sens_en=%b", kcode, sens_en));
    rd(3'd0, 8'h68, 8'hff, "CTRL reset value");
    rd(3'd1, 8'h88, 8'hff, "BAND reset value and band in use");
    rd(3'd2, 8'hb0, 8'hff, "WIN reset value");
    rd(3'd3, 8'h52, 8'hff, "START reset value");
    rd(3'd4, 8'h36, 8'hff, "HAND reset value");
    rd(3'd5, 8'h50, 8'hff, "CERT reset value");
    rd(3'd6, 8'h42, 8'hff, "LOL reset value");
    rd(3'd7, 8'h00, 8'hf0, "STATUS after reset");
    rd(4'd8, 8'h33, 8'hff, "KCAL reset value (override 3, off; code 3)");
    rd(4'd9, 8'h00, 8'hff, "KCNT reset value");
    for (int a = 10; a <= 15; a++) rd(a[3:0], 8'h00, 8'hff, "no register (10 to 15)");
    for (int a = 1; a <= 6; a++) begin
      logic [7:0] v;
      v = 8'h35 + 8'(a * 17);
      wr(a[3:0], v);
      rd(a[3:0], v, (a == 1) ? 8'h0f : (a == 4) ? 8'h3f : 8'hff, "written value");
      if (a == 4) rd(a[3:0], 8'h00, 8'hc0, "HAND[7:6] read 0");
    end

    wr(3'd7, 8'hff);
    rd(3'd7, 8'h00, 8'he0, "STATUS after a write (read-only)");
    wr(3'd0, 8'h69);   // restart bit with the reset values; restart reads 0
    rd(3'd0, 8'h68, 8'hff, "CTRL after restart write (restart reads 0)");

    // ---- forced band that reaches: no search, the pull-in at the override
    do_reset(500.0);
    repeat (3) @(posedge clk);   // the register block leaves reset 2 edges after the release
    wr(3'd1, 8'h08);
    wr(3'd0, 8'h6b);   // force_band with a restart
    run_until_done(4000, t);
    if (!lock || band !== 4'd8) fail($sformatf("forced band 8: lock=%b band=%0d", lock, band));
    else begin
      $display("forced band 8: lock after %0d cycles from the restart", t);
      check_locked_outputs("forced band 8");
    end
    // ---- forced band that cannot reach: cal_fail at it, no neighbour step
    cal_fail_cases++;
    do_reset(500.0);
    repeat (3) @(posedge clk);
    wr(3'd1, 8'h05);
    wr(3'd0, 8'h6b);
    seen_lock = 1'b0;
    t = 0;
    while (t < 6000 && !cal_fail) begin @(posedge clk); t++; if (lock) seen_lock = 1'b1; end
    if (!cal_fail || band !== 4'd5 || seen_lock)
      fail($sformatf("forced band 5 (cannot reach 16 GHz): cal_fail=%b band=%0d lock seen=%b", cal_fail, band, seen_lock));
    else $display("forced band 5 (cannot reach 16 GHz): cal_fail at band 5 after %0d cycles", t);

    // ---- the gain calibration: a count in each of the table's eight codes (f_sens x 0.128 counts)
    case_kcal(859.4);    // 110 counts: interval 7, code 7
    case_kcal(1039.1);   // 133: interval 6, code 6 (the slow corner's count on transistors)
    case_kcal(1171.9);   // 150: 5, 5
    case_kcal(1312.5);   // 168: 4, 4
    case_kcal(1546.9);   // 198: 3, 3 (near the typ corner's 186)
    case_kcal(1976.6);   // 253: 2, 4 (the fast corner's)
    case_kcal(2500.0);   // 320: 1, 4
    case_kcal(2968.8);   // 380: 0, 4
    // the override: forced at once (two edges after the write), read back; released: the
    // calibrated code (4, from the last case) again
    wr(4'd8, 8'hd0);     // enable, value 5
    @(posedge clk);
    #1 if (kcode !== 3'd5) fail($sformatf("override 5: kcode %0d", kcode));
    rd(4'd8, 8'hd5, 8'hff, "KCAL with the override 5 on");
    wr(4'd8, 8'hf0);     // enable, value 7
    @(posedge clk);
    #1 if (kcode !== 3'd7) fail($sformatf("override 7: kcode %0d", kcode));
    rd(4'd8, 8'hf7, 8'hff, "KCAL with the override 7 on");
    wr(4'd8, 8'h70);     // disable, value 7 kept
    @(posedge clk);
    #1 if (kcode !== 3'd4) fail($sformatf("override off: kcode %0d, the calibrated 4", kcode));
    rd(4'd8, 8'h74, 8'hff, "KCAL with the override off");
    // writes to KCNT and to 10 to 15 change nothing (KCNT, KCAL and LOL keep their values;
    // the sequence is locked, past BIAS, so no count comes between)
    wr(4'd6, 8'h42);
    wr(4'd9, 8'hff);
    for (int a = 10; a <= 15; a++) wr(a[3:0], 8'hff);
    rd(4'd9, 8'(cal_count >> 2), 8'hff, "KCNT after a write (read-only)");
    for (int a = 10; a <= 15; a++) rd(a[3:0], 8'h00, 8'hff, "10 to 15 after a write");
    rd(4'd8, 8'h74, 8'hff, "KCAL after writes to 9 to 15");
    rd(4'd6, 8'h42, 8'hff, "LOL after writes to 9 to 15");
    // a restart recalibrates: a new sensor frequency (168 counts: code 4) through PD and BIAS;
    // the override on across a restart keeps the forced code and the calibration runs under it
    f_sens = 1312.5;
    bias_seen = 1'b0;
    wr(4'd0, 8'h69);
    n = 0;
    while (dut.state != 4'd2 && n < 200) begin @(posedge clk); n++; end
    repeat (2) @(posedge clk);
    #1 if (!bias_seen || kcode !== 3'd4) fail($sformatf("restart: BIAS seen %b, kcode %0d (expected 4)", bias_seen, kcode));
    rd(4'd9, 8'(168 >> 2), 8'hfe, "KCNT after the restart's calibration");
    wr(4'd8, 8'he0);     // override 6 on
    f_sens = 859.4;      // 110 counts: 7
    wr(4'd0, 8'h69);
    n = 0;
    while (dut.state != 4'd2 && n < 200) begin @(posedge clk); n++; end
    repeat (2) @(posedge clk);
    #1 if (kcode !== 3'd6) fail($sformatf("restart with the override 6 on: kcode %0d", kcode));
    rd(4'd8, 8'he6, 8'hff, "KCAL: override 6 on across a restart");
    wr(4'd8, 8'h30);     // override off: the restart's calibration, 7
    @(posedge clk);
    #1 if (kcode !== 3'd7) fail($sformatf("override off after the restart: kcode %0d (expected 7)", kcode));
    f_sens = 1500.0;

    // ---- cold starts (reachable targets)
    case_lock(500.0, 3000);
    case_lock(487.5, 3000);
    case_lock(512.5, 3000);
    case_lock(480.0, 3000);
    case_lock(530.0, 3000);
    case_lock(548.0, 3000);     // 17.536 GHz: every trial slow, the fifth trial at band 0
    case_lock(462.0, 3000);     // 14.784 GHz: band 15
    case_lock(503.125, 3000);   // 16.1 GHz
    // ---- an end band that cannot reach by a small margin: pull-in, failed hand-overs, cal_fail
    case_cal_fail(454.6875, 4'd15);   // 14.55 GHz, 50 MHz below band 15's reach
    // ---- references that no band reaches
    case_cal_fail(560.0, 4'd0);    // 17.92 GHz, above band 0's 17.75 GHz
    case_cal_fail(450.0, 4'd15);   // 14.40 GHz, below band 15's 14.60 GHz
    // restart from the safe state once the reference is right again (the clock stays 450's)
    f_ref = 500.0; tclk = 8.0;
    wr(3'd0, 8'h69);
    @(posedge clk); @(posedge clk);
    #1 if (cal_fail !== 1'b0 || pd !== 1'b1) fail("restart: cal_fail not cleared or pd not held");
    run_until_done(4000, t);
    if (!lock) fail("restart after cal_fail: no lock");
    else $display("restart after cal_fail: lock at band %0d after %0d cycles", band, t);

    // ---- reset in mid-search: rst_n asserted within a trial
    do_reset(500.0);
    n = 0;
    while (dut.state != 4'd2 && n < 2000) begin @(posedge clk); n++; end
    repeat (100) @(posedge clk);   // inside the second trial
    if (dut.state != 4'd2) fail("reset case: not in the search when reset");
    #3 rst_n = 1'b0;
    #1 if (pd !== 1'b1 || hold !== 1'b1 || fll_en !== 1'b0 || ss_en !== 1'b0 || lock !== 1'b0 ||
           band !== 4'b1000 || fcp_en !== 1'b0 || cnt_en !== 1'b0 || cnt_clr !== 1'b1)
      fail("reset case: outputs not at their reset values at once");
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    run_until_done(4000, t);
    if (!lock || !reaches(band, 16000.0)) fail($sformatf("reset case: after the reset lock=%b band=%0d", lock, band));
    else $display("reset in mid-search: lock again at band %0d after %0d cycles", band, t);

    // ---- a locked loop with single out-of-window reads every 97 cycles: never lol
    glitch = 97;
    n = 0;
    repeat (20000) begin
      @(posedge clk);
      if (!lock || lol) n++;
    end
    glitch = 0;
    if (n != 0) fail($sformatf("locked run: lock dropped or lol set in %0d of 20000 cycles", n));
    else $display("locked run of 20000 cycles (a lone out-of-window read every 97): lock held, lol = 0");

    // ---- losses of lock: lol within the stated time, then a new lock, lol sticky
    case_lol(20.0);
    case_lol(100.0);
    case_lol(1000.0);
    case_lol(25000.0);

    // ---- a grab at the wrong harmonic (33 f_ref): never declared locked
    cal_fail_cases++;
    do_reset(500.0);
    harm = 1;
    seen_lock = 1'b0;
    t = 0;
    while (t < 8000 && !cal_fail) begin @(posedge clk); t++; if (lock) seen_lock = 1'b1; end
    if (seen_lock) fail("wrong harmonic: lock was declared");
    else if (!cal_fail) fail($sformatf("wrong harmonic: no cal_fail in 8000 cycles (state %0d band %0d)", dut.state, band));
    else $display("wrong harmonic (the loop grabs 33 f_ref): never locked, cal_fail at band %0d after %0d cycles", band, t);
    harm = 0;

    if (sens_errors > 0) $display("sens_en errors = %0d (the first 5 listed)", sens_errors);
    $display("failures = %0d", failures);
    $display("cal_fail_cases = %0d", cal_fail_cases);
    $finish;
  end
endmodule
