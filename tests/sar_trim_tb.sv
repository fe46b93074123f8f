// sar_trim_tb: the trim search against a behavioural model of the analog.
// The model: Vod = Vos + s*(k - 31.5) - s/2*CAL (k the trim code, s the step); the latch
// answers COMP = 1 when Vod > 0 at each rising LCLK and holds it (SR latch) until the next.
// Checked on every calibration started by EN: TRIM = 100000 and CAL = 1 until cycle 10,
// LCLK high only in the second halves of cycles 11-16 (six strobes), CAL low from cycle 17,
// DONE rising at the 18th rising clock edge after EN, and the final code: the largest k with
// Vod(k) <= 0 during the search, i.e. a residual Vos + s*(k - 31.5) within +-s/2 when Vos is
// in range, 0 or 63 when it is out of range. Also: EN dropped mid-search (asynchronous reset,
// then a fresh calibration), a stopped clock (DONE stays low), and, on the RTL only, random
// flip-flop states forced with EN high (no lock-up: DONE within 20 cycles, then a clean run),
// and, on both, a cycle count that changes one bit at each rising edge (a Gray count).
// Fixed seeds. Prints "logic_failures = N" and "N passed, N failed".
`timescale 1ns/1ps
module sar_trim_tb;
  localparam real TCLK = 500.0;          // 2 MHz
  localparam real S    = 0.57;           // step, mV input-referred
  logic clk = 1'b0, en = 1'b0, comp = 1'b0;
  logic [5:0] trim;
  logic cal, lclk, done;
  bit   clk_run = 1'b1;
  real  vos = 0.0;
  int   n_edge = 0;          // rising clock edges since EN rose: cycle number
  int   n_lclk = 0;          // LCLK strobes in this calibration
  bit   checking = 1'b0;     // phase checks on (a calibration started by EN)
  int   passed = 0, failed = 0;
  integer seed = 20240601;

`ifdef GATE
  sar_trim dut (.clk(clk), .en(en), .comp(comp), .trim(trim), .cal(cal), .lclk(lclk), .done(done));
`else
  sar_trim dut (.*);
`endif

  always #(TCLK/2) if (clk_run) clk = ~clk;

  // behavioural analog: latch strobed by LCLK
  always @(posedge lclk) begin
    real vod;
    vod = vos + S*($itor(trim) - 31.5) - S/2.0*(cal ? 1.0 : 0.0);
    #2 comp = (vod > 0.0);
  end

  always @(posedge clk) if (en) n_edge++;
  always @(posedge lclk) n_lclk++;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ns: %s (cycle %0d, trim %b, cal %b, lclk %b, done %b)",
               $time, what, n_edge, trim, cal, lclk, done);
    end
  endtask

  // high phase of cycle n (checked 100 ns after the rising edge)
  always @(posedge clk) if (checking && en) begin
    int n; n = n_edge;
    #100;
    if (checking && en && n == n_edge) begin
      check(lclk == 1'b0, "LCLK high in a first half");
      check(cal == (n < 17), "CAL in the wrong cycle");
      check(done == (n >= 18), "DONE in the wrong cycle");
      if (n <= 10) check(trim == 6'b100000, "TRIM not 100000 before the search");
    end
  end
  // low phase of cycle n
  always @(negedge clk) if (checking && en) begin
    int n; n = n_edge;
    #100;
    if (checking && en && n == n_edge)
      check(lclk == (n >= 11 && n <= 16), "LCLK wrong in a second half");
  end

  // one count bit changes at each rising edge
  always @(posedge clk) if (checking && en) begin
    logic [4:0] last_count, changed;
    last_count = dut.count;
    #100;
    changed = dut.count ^ last_count;
    if (checking && en)
      check((changed & (changed - 5'd1)) == 5'd0, "count changed more than one bit");
  end

  function automatic int expected_code(real v);
    int k; k = 0;
    for (int c = 0; c < 64; c++)
      if (v + S*(c - 31.5) - S/2.0 <= 0.0) k = c;
    return k;
  endfunction

  // EN rises at a random phase; run a whole calibration and check it
  task automatic calibrate(input real v, input string what);
    int k, ph;
    real resid;
    vos = v;
    ph = {$random(seed)} % 500;
    #(ph);
    checking = 1'b1;
    n_edge = 0; n_lclk = 0;
    en = 1'b1;
    wait (done === 1'b1 || n_edge >= 25);
    #1;
    check(done === 1'b1 && n_edge == 18, {what, ": DONE not at the 18th edge"});
    repeat (3) @(posedge clk);
    #100;
    k = expected_code(v);
    check(trim == k, $sformatf("%s: code %0d, expected %0d", what, trim, k));
    check(n_lclk == 6, $sformatf("%s: %0d LCLK strobes", what, n_lclk));
    resid = v + S*(trim - 31.5);
    if (v > -S*31.5 + S/2.0 && v < S*31.5 - S/2.0)
      check(resid > -S/2.0 - 1e-9 && resid <= S/2.0 + 1e-9,
            $sformatf("%s: residual %f mV beyond half a step", what, resid));
    else
      check(trim == 0 || trim == 63, {what, ": out of range but not at an end"});
    checking = 1'b0;
    en = 1'b0;
    #5;
    check(trim == 6'b100000 && cal && !done && !lclk, {what, ": EN low did not reset"});
    #(TCLK*2);
  endtask

  initial begin
    real offs[$];
    real v;
    en = 1'b0;
`ifndef GATE
    // random flip-flop states at time 0 with EN high (RTL register names)
    en = 1'b1;
    for (int r = 0; r < 40; r++) begin
      // deposit: procedural writes into the RTL's flip-flops, kept until their next edge
      dut.s1 = $random(seed); dut.s2 = $random(seed);
      dut.count = $random(seed);
      dut.msb_cleared = $random(seed); dut.lower = $random(seed);
      dut.cal_off = $random(seed); dut.done = $random(seed);
      dut.search = $random(seed);
      dut.lk_n = $random(seed); dut.lk_p = $random(seed);
      #(1 + ({$random(seed)} % 400));
      repeat (20) @(posedge clk);
      #100;
      check(done === 1'b1 && cal === 1'b0 && lclk === 1'b0,
            $sformatf("random state %0d: no DONE within 20 cycles", r));
    end
    en = 1'b0;
    #(TCLK*2);
`endif
    // offsets: both signs, in range and out of range, and random ones
    offs = '{0.0, 0.1, -0.1, 0.3, -0.3, 2.9, -2.9, 7.31, -7.31, 12.0, -12.0, 17.5, -17.5,
             17.9, -17.9, 18.5, -18.5, 25.0, -25.0, 40.0, -40.0};
    for (int r = 0; r < 30; r++) begin
      v = ($itor({$random(seed)} % 40001) - 20000.0) / 1000.0;
      offs.push_back(v);
    end
    foreach (offs[i]) calibrate(offs[i], $sformatf("Vos %0.3f mV", offs[i]));

    // EN dropped mid-search, then a fresh calibration
    for (int c = 3; c <= 18; c += 3) begin
      vos = -5.5;
      n_edge = 0; n_lclk = 0;
      en = 1'b1;
      wait (n_edge == c);
      #(150 + 10*c);
      en = 1'b0;
      #5;
      check(trim == 6'b100000 && cal && !done && !lclk,
            $sformatf("EN dropped in cycle %0d: no asynchronous reset", c));
      #(TCLK*2);
      calibrate(4.4, $sformatf("after EN dropped in cycle %0d", c));
    end

    // clock stopped before EN rises: DONE stays low; then it runs out 18 edges later
    @(negedge clk); clk_run = 1'b0;
    n_edge = 0;
    en = 1'b1;
    #20000;
    check(done === 1'b0 && lclk === 1'b0 && cal === 1'b1, "stopped clock: DONE or LCLK moved");
    clk_run = 1'b1; #(TCLK/2);
    wait (done === 1'b1 || n_edge >= 25);
    #1;
    check(n_edge == 18, "stopped clock: DONE not 18 edges after the clock ran");
    en = 1'b0; #(TCLK*2);
    // clock stopped mid-search (high) for 20 us: DONE stays low
    n_edge = 0;
    en = 1'b1;
    wait (n_edge == 13); #10; clk_run = 1'b0;
    #20000;
    check(done === 1'b0, "clock stopped mid-search: DONE rose");
    clk_run = 1'b1;
    wait (done === 1'b1 || n_edge >= 25);
    #1;
    check(n_edge == 18, "clock stopped mid-search: DONE not at the 18th edge");
    en = 1'b0; #(TCLK*2);

    $display("logic_failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
