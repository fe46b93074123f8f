// sar_trim_tb: the trim search against the real-number model, cases from tests/cases/
`timescale 1ns/1ps
module sar_trim_tb;
  localparam real TCLK = 500.0;          // 2 MHz
  // S and VL as the case files' expected codes assume
  localparam real S    = 0.57;           // step, mV input-referred (IUNIT_UA x RX_OHM)
  localparam real VL   = 0.02;           // latch trip point, mV input-referred (0.2 mV / 10)
  localparam real A    = 10.0;           // the model's gain with these parameters
  logic clk = 1'b0, en = 1'b0;
  logic comp;
  logic [5:0] trim;
  logic cal, lclk, done;
  real  vid = 0.0, vcm = 0.9, vod;
  bit   clk_run = 1'b1;
  int   n_edge = 0;          // rising clock edges since EN rose: cycle number
  int   n_lclk = 0;          // LCLK strobes in this calibration
  bit   checking = 1'b0;     // phase checks on (a calibration started by EN)
  int   passed = 0, failed = 0;
  integer seed = 20240601;

  sar_trim dut (.clk(clk), .en(en), .comp(comp), .trim(trim), .cal(cal), .lclk(lclk), .done(done));
  shoal_analog_model #(
    .FOL_RATIO(1.0), .COPY_RATIO(1.0), .RZ_RX(10.0), .RX_OHM(2000.0), .IUNIT_UA(0.285),
    .DNL_MSB(0.0), .IHALF_UA(0.285), .VOS_PRE_MV(0.0), .VOS_LATCH_MV(0.2), .CMRR_DB(80.0),
    .VCM_REF(0.9)
  ) analog (.vid(vid), .vcm(vcm), .en(en), .cal(cal), .lclk(lclk), .trim(trim), .vod(vod),
            .comp(comp));

  always #(TCLK/2) if (clk_run) clk = ~clk;

  always @(posedge clk) if (en) n_edge++;
  always @(posedge lclk) n_lclk++;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s (cycle %0d, trim %b, cal %b, lclk %b, done %b)",
               $time, what, n_edge, trim, cal, lclk, done);
    end
  endtask

  // an x or z bit makes the XOR reduction x ($isunknown of a concatenation is 1 on known
  // values in Icarus 13)
  function automatic bit known();
    return (^{trim, cal, lclk, done}) !== 1'bx;
  endfunction

  // high phase of cycle n (checked 100 ns after the rising edge)
  always @(posedge clk) if (checking && en) begin
    int n; n = n_edge;
    #100;
    if (checking && en && n == n_edge) begin
      check(known(), "unknown output in a first half");
      check(lclk === 1'b0, "LCLK high in a first half");
      check(cal === (n < 17), "CAL in the wrong cycle");
      check(done === (n >= 18), "DONE in the wrong cycle");
      if (n <= 10) check(trim === 6'b100000, "TRIM not 100000 before the search");
    end
  end
  // low phase of cycle n
  always @(negedge clk) if (checking && en) begin
    int n; n = n_edge;
    #100;
    if (checking && en && n == n_edge) begin
      check(known(), "unknown output in a second half");
      check(lclk === (n >= 11 && n <= 16), "LCLK wrong in a second half");
    end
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

  // EN rises 20 to 230 ns after a clock edge, never on one
  task automatic wait_phase();
    int ph;
    @(posedge clk);
    ph = 20 + {$random(seed)} % 211;
    if ({$random(seed)} % 2) ph += 250;
    #(ph);
  endtask

  task automatic raise_en();
    n_edge = 0; n_lclk = 0;
    checking = 1'b1;
    en = 1'b1;
  endtask

  task automatic drop_en(input string what);
    checking = 1'b0;
    en = 1'b0;
    #5;
    check(known() && trim === 6'b100000 && cal === 1'b1 && done === 1'b0 && lclk === 1'b0,
          {what, ": EN low did not reset every output to a known value"});
  endtask

  // after EN rose: DONE at the expected edge, the code, the strobes, the residual, then EN low
  task automatic finish_cal(input int kmin, input int kmax, input int done_edge,
                            input bit in_range, input string what);
    real resid;
    wait (done === 1'b1 || n_edge >= done_edge + 7);
    #1;
    check(done === 1'b1 && n_edge == done_edge,
          $sformatf("%s: DONE at edge %0d, expected %0d", what, n_edge, done_edge));
    repeat (3) @(posedge clk);
    #100;
    check(known() && trim >= kmin && trim <= kmax,
          $sformatf("%s: code %0d, expected %0d to %0d", what, trim, kmin, kmax));
    check(n_lclk == 6, $sformatf("%s: %0d LCLK strobes", what, n_lclk));
    resid = vod / A * 1e3;
    if (in_range)
      check(resid > VL - S/2.0 - 1e-6 && resid <= VL + S/2.0 + 1e-6,
            $sformatf("%s: residual %f mV beyond half a step of the trip point", what, resid));
    else
      check(trim === 6'd0 || trim === 6'd63, {what, ": out of range but not at an end"});
    drop_en(what);
    #(TCLK*2);
  endtask

  // the next case line of a file into line, skipping comments and blank lines; ok = 0 at the end
  task automatic next_line(input integer fd, output string line, output bit ok);
    int r;
    ok = 1'b0;
    while (!ok && !$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      if (r == 0) break;
      if (line.len() > 0 && line[0] != "#" && line[0] != "\n") ok = 1'b1;
    end
  endtask

  function automatic integer open_cases(input string name);
    integer fd;
    fd = $fopen(name, "r");
    if (fd == 0) begin
      failed++;
      $display("FAIL: cannot read %s", name);
    end
    return fd;
  endfunction

  task automatic run_offsets(input string name);
    integer fd; string line; int n = 0; bit ok;
    real v; int kmin, kmax, de, inr;
    fd = open_cases(name);
    if (fd == 0) return;
    forever begin
      next_line(fd, line, ok);
      if (!ok) break;
      if ($sscanf(line, "%f %d %d %d %d", v, kmin, kmax, de, inr) != 5) begin
        check(0, {name, ": garbled line: ", line}); continue;
      end
      n++;
      analog.vos_pre_mv = v;
      wait_phase();
      raise_en();
      finish_cal(kmin, kmax, de, inr[0], $sformatf("Vos %0.3f mV", v));
    end
    $fclose(fd);
    check(n > 0, {name, ": no cases"});
  endtask

  task automatic run_en_drops(input string name);
    integer fd; string line; int n = 0; bit ok;
    int c, h, low, kmin, kmax, de;
    real v;
    fd = open_cases(name);
    if (fd == 0) return;
    forever begin
      next_line(fd, line, ok);
      if (!ok) break;
      if ($sscanf(line, "%d %d %d %f %d %d %d", c, h, low, v, kmin, kmax, de) != 7) begin
        check(0, {name, ": garbled line: ", line}); continue;
      end
      n++;
      analog.vos_pre_mv = -v;
      wait_phase();
      raise_en();
      wait (n_edge == c);
      if (h == 2) @(negedge clk);
      #120;
      drop_en($sformatf("EN dropped in cycle %0d, half %0d", c, h));
      #(low - 5);
      analog.vos_pre_mv = v;
      raise_en();
      finish_cal(kmin, kmax, de, 1'b1,
                 $sformatf("EN dropped in cycle %0d, half %0d, raised %0d ns later, Vos %0.3f mV",
                           c, h, low, v));
    end
    $fclose(fd);
    check(n > 0, {name, ": no cases"});
  endtask

  task automatic run_clock_stops(input string name);
    integer fd; string line; int n = 0; bit ok;
    int c, level, stop_us, kmin, kmax, de;
    real v;
    logic [8:0] held;
    string what;
    fd = open_cases(name);
    if (fd == 0) return;
    forever begin
      next_line(fd, line, ok);
      if (!ok) break;
      if ($sscanf(line, "%d %d %d %f %d %d %d", c, level, stop_us, v, kmin, kmax, de) != 7) begin
        check(0, {name, ": garbled line: ", line}); continue;
      end
      n++;
      what = $sformatf("clock stopped %s after edge %0d for %0d us, Vos %0.3f mV",
                       level ? "high" : "low", c, stop_us, v);
      analog.vos_pre_mv = v;
      wait_phase();
      if (c == 0) begin
        if (level) @(posedge clk); else @(negedge clk);
        #10; clk_run = 1'b0;
        #100;
        raise_en();
      end else begin
        raise_en();
        wait (n_edge == c);
        if (!level) @(negedge clk);
        #10; clk_run = 1'b0;
      end
      #100;
      held = {trim, cal, lclk, done};
      #(stop_us * 1000.0);
      check(known() && {trim, cal, lclk, done} === held, {what, ": an output moved"});
      if (c < de) check(done === 1'b0, {what, ": DONE rose"});
      clk_run = 1'b1;
      finish_cal(kmin, kmax, de, 1'b1, what);
    end
    $fclose(fd);
    check(n > 0, {name, ": no cases"});
  endtask

  task automatic run_reset(input string name);
    integer fd; string line; int n = 0; bit ok;
    real v; int kmin, kmax, de;
    fd = open_cases(name);
    if (fd == 0) return;
    next_line(fd, line, ok);
    if (!ok || $sscanf(line, "%f %d %d %d", v, kmin, kmax, de) != 4) begin
      check(0, {name, ": no case, or a garbled one"});
      $fclose(fd);
      return;
    end
    $fclose(fd);
    // flip-flops unknown at time 0, the latch not yet strobed (COMP unknown)
    clk_run = 1'b0;
    en = 1'b1;
    #50;
    en = 1'b0;
    #5;
    check(known(), "reset test: unknown output after EN fell");
    check(trim === 6'b100000 && cal === 1'b1 && done === 1'b0 && lclk === 1'b0,
          "reset test: EN low did not reset");
    clk_run = 1'b1;
    @(posedge clk); #100;
    check(known(), "reset test: unknown output after a clock edge with EN low");
    @(negedge clk); #100;
    analog.vos_pre_mv = v;
    raise_en();
    @(posedge clk); #1;
    check(known(), "reset test: unknown output after the first clock edge with EN high");
    finish_cal(kmin, kmax, de, 1'b1, $sformatf("reset test, Vos %0.3f mV", v));
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    run_reset("tests/cases/logic_reset.txt");

`ifndef GATE
    // random flip-flop states with EN high (RTL register names)
    analog.vos_pre_mv = 1.0;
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
    run_offsets("tests/cases/logic_offsets.txt");
    run_en_drops("tests/cases/logic_en_drops.txt");
    run_clock_stops("tests/cases/logic_clock_stops.txt");

    $display("logic_failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
