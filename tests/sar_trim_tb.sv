// sar_trim_tb: the trim search against the real-number model, cases from tests/cases/
`timescale 1ns/1ps
module sar_trim_tb;
  localparam real TCLK = 500.0;          // 2 MHz
  // S and the trip point as the case files' expected codes assume
  localparam real S    = 0.57;           // step, mV input-referred (IUNIT_UA x RX_OHM)
  localparam real VLZ  = 0.2;            // latch trip point at Z, mV (0.02 mV at the input in x10)
  logic clk = 1'b0, en = 1'b0, gain = 1'b0;
  logic comp;
  logic [5:0] trim;
  logic cal, halfp, lclk, done, sat, g20;
  real  vid = 0.0, vcm = 0.9, vod;
  bit   clk_run = 1'b1;
  int   n_edge = 0;          // rising clock edges since EN rose
  int   n_all = 0;           // rising clock edges since time 0
  int   seq0 = 0;            // n_edge that started the running sequence (0: EN; else a GAIN restart)
  int   seq_prev = 0;        // the same for the sequence before it
  int   n_lclk = 0;          // LCLK strobes in the running sequence
  int   done_not_before = 0; // DONE may not rise before this edge (after a GAIN edge)
  int   g20_edge = 0;        // n_all when G20 last moved
  bit   checking = 1'b0;     // a calibration started by EN is under test
  bit   phases = 1'b0;       // cycle-by-cycle checks on (the sequence's numbering known)
  int   passed = 0, failed = 0;
  integer seed = 20240601;

  sar_trim dut (.clk(clk), .en(en), .comp(comp), .gain(gain), .trim(trim), .cal(cal),
                .halfp(halfp), .lclk(lclk), .done(done), .sat(sat), .g20(g20));
  shoal_analog_model #(
    .FOL_RATIO(1.0), .COPY_RATIO(1.0), .COPY_RATIO_X20(2.0), .RZ_RX(10.0), .RX_OHM(2000.0),
    .IUNIT_UA(0.285), .DNL_MSB(0.0), .IHALF_UA(0.285), .VOS_PRE_MV(0.0), .VOS_LATCH_MV(VLZ),
    .CMRR_DB(80.0), .VCM_REF(0.9)
  ) analog (.vid(vid), .vcm(vcm), .en(en), .cal(cal), .halfp(halfp), .g20(g20), .lclk(lclk),
            .trim(trim), .vod(vod), .comp(comp));

  always #(TCLK/2) if (clk_run) clk = ~clk;

  // the DONE register as each rising edge found it (done_q, a flip-flop output in the RTL and
  // the gate netlist alike)
  logic done_q_before = 1'b0;
  always @(posedge clk) begin
    n_all++;
    if (en) n_edge++;
    done_q_before = dut.done_q;
  end
  always @(posedge lclk) if (n_edge - seq0 >= 1) n_lclk++;
  always @(g20) g20_edge = n_all;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s (cycle %0d, trim %b, cal %b, halfp %b, lclk %b, done %b, sat %b, gain %b, g20 %b)",
               $time, what, n_edge, trim, cal, halfp, lclk, done, sat, gain, g20);
    end
  endtask

  // an x or z bit makes the XOR reduction x ($isunknown of a concatenation is 1 on known
  // values in Icarus 13)
  function automatic bit known();
    return (^{trim, cal, halfp, lclk, done, sat, g20}) !== 1'bx;
  endfunction

  // DONE high only at the present gain setting, and only after a whole sequence at it: checked
  // as DONE rises, as G20 moves, and 5 ns (a few cell delays) after each GAIN edge
  task automatic check_valid(input string what);
    if (checking && en === 1'b1 && done === 1'b1)
      check(gain === g20 && n_all - g20_edge >= 17,
            {"DONE high without a calibration at the present G20, ", what});
  endtask
  always @(posedge done) begin #0.01; check_valid("as DONE rose"); end
  always @(g20) begin #0.01; check_valid("as G20 moved"); end
  // no race at the restart: G20 moves only on an edge that found the DONE register low
  always @(g20) if (checking && en === 1'b1 && n_edge > 0)
    check(done_q_before === 1'b0, "G20 moved on an edge that found the DONE register high");
  always @(gain) begin #5; check_valid("5 ns after a GAIN edge"); end
  // after a GAIN edge, DONE stays low until the new calibration ends
  always @(posedge done) if (checking && en === 1'b1)
    check(n_edge >= done_not_before, $sformatf("DONE rose before edge %0d", done_not_before));

  // cycle n of a sequence, first half; after a GAIN edge the old sequence runs on with DONE low
  task automatic first_half(input int n, input bit old);
    check(known(), "unknown output in a first half");
    check(lclk === 1'b0, "LCLK high in a first half");
    check(cal === (n < 18), "CAL in the wrong cycle");
    check(done === (n >= 19 && !old), "DONE in the wrong cycle");
    check(halfp === (n == 17 && trim === 6'b111111), "HALFP in the wrong cycle");
    if (n < 18) check(sat === 1'b0, "SAT before the clamp test");
    if (n <= 10) check(trim === 6'b100000, "TRIM not 100000 before the search");
  endtask

  task automatic second_half(input int n);
    check(known(), "unknown output in a second half");
    check(lclk === ((n >= 11 && n <= 16) || (n == 17 && (trim === 6'd0 || trim === 6'd63))),
          "LCLK wrong in a second half");
  endtask

  // high phase of cycle n (checked 100 ns after the rising edge)
  always @(posedge clk) if (checking && phases && en) begin
    int e; e = n_edge;
    #100;
    if (checking && phases && en && e == n_edge) begin
      if (e >= seq0) first_half(e - seq0, 1'b0);
      else           first_half(e - seq_prev, 1'b1);
    end
  end
  // low phase of cycle n
  always @(negedge clk) if (checking && phases && en) begin
    int e; e = n_edge;
    #100;
    if (checking && phases && en && e == n_edge) second_half(e >= seq0 ? e - seq0 : e - seq_prev);
  end

  // one count bit changes at each rising edge, but where a GAIN change restarts the sequence
  always @(posedge clk) if (checking && phases && en) begin
    logic [4:0] last_count, changed;
    int e;
    last_count = dut.count;
    #100;
    e = n_edge;
    changed = dut.count ^ last_count;
    if (checking && phases && en && !(seq0 > 0 && e == seq0))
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
    seq0 = 0; seq_prev = 0; done_not_before = 0;
    checking = 1'b1;
    phases = 1'b1;
    en = 1'b1;
  endtask

  task automatic drop_en(input string what);
    checking = 1'b0;
    en = 1'b0;
    #5;
    check(known() && trim === 6'b100000 && cal === 1'b1 && halfp === 1'b0 && done === 1'b0 &&
          lclk === 1'b0 && sat === 1'b0 && g20 === 1'b0,
          {what, ": EN low did not reset every output to a known value"});
  endtask

  // GAIN toggled in the cycle now running (n_edge; 0: before the first edge): the restart comes
  // at the second rising edge, and DONE 19 edges after it
  task automatic toggle_gain(input string what);
    if (n_edge > 0) begin
      seq_prev = seq0;
      seq0 = n_edge + 2;
      n_lclk = 0;
    end
    done_not_before = (n_edge > 0) ? n_edge + 21 : 19;
    gain = ~gain;
    #5;
    check(done === 1'b0, {what, ": DONE not low 5 ns after the GAIN edge"});
  endtask

  // after EN rose: DONE at the expected edge (AT_MOST: by then), the code, the strobes, the
  // residual at the present gain, SAT, G20; then EN low
  task automatic finish_cal(input int kmin, input int kmax, input int done_edge,
                            input bit in_range, input string what, input bit at_most = 1'b0);
    real resid, vl;
    bit end_code;
    if (at_most) begin
      wait (n_edge >= done_edge);
      #100;
      check(done === 1'b1, $sformatf("%s: DONE low at edge %0d", what, done_edge));
    end else begin
      wait (done === 1'b1 || n_edge >= done_edge + 7);
      #1;
      check(done === 1'b1 && n_edge == done_edge,
            $sformatf("%s: DONE at edge %0d, expected %0d", what, n_edge, done_edge));
    end
    repeat (3) @(posedge clk);
    #100;
    check(known() && trim >= kmin && trim <= kmax,
          $sformatf("%s: code %0d, expected %0d to %0d", what, trim, kmin, kmax));
    end_code = (trim === 6'd0 || trim === 6'd63);
    if (!at_most)
      check(n_lclk == 6 + end_code, $sformatf("%s: %0d LCLK strobes", what, n_lclk));
    check(g20 === gain, {what, ": G20 not GAIN after DONE"});
    check(sat === !in_range, $sformatf("%s: SAT %b, expected %b", what, sat, !in_range));
    resid = vod / analog.a * 1e3;
    vl = VLZ / analog.a;
    if (in_range)
      check(resid > vl - S/2.0 - 1e-6 && resid <= vl + S/2.0 + 1e-6,
            $sformatf("%s: residual %f mV beyond half a step of the trip point", what, resid));
    else
      check(end_code, {what, ": out of range but not at an end"});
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

  // the case lines of a file, comments and blank lines left out, into lines; a file without one
  // fails (one file at a time: the run_ tasks follow one another)
  string lines[$];
  task automatic read_cases(input string name);
    integer fd; string line; bit ok;
    lines = {};
    fd = open_cases(name);
    if (fd == 0) return;
    forever begin
      next_line(fd, line, ok);
      if (!ok) break;
      lines.push_back(line);
    end
    $fclose(fd);
    check(lines.size() > 0, {name, ": no cases"});
  endtask

  task automatic one_offset(input bit g, input real v, input int kmin, input int kmax,
                            input int de, input bit inr);
    analog.vos_pre_mv = v;
    gain = g;
    wait_phase();
    raise_en();
    finish_cal(kmin, kmax, de, inr, $sformatf("Vos %0.3f mV, GAIN %b", v, g));
    gain = 1'b0;
  endtask

  task automatic run_offsets(input string name);
    real v; int kmin, kmax, de, inr;
    read_cases(name);
    foreach (lines[i]) begin
      if ($sscanf(lines[i], "%f %d %d %d %d", v, kmin, kmax, de, inr) != 5) begin
        check(0, {name, ": garbled line: ", lines[i]}); continue;
      end
      one_offset(1'b0, v, kmin, kmax, de, inr[0]);
    end
  endtask

  task automatic run_sat(input string name);
    real v; int g, kmin, kmax, de, inr;
    read_cases(name);
    foreach (lines[i]) begin
      if ($sscanf(lines[i], "%d %f %d %d %d %d", g, v, kmin, kmax, de, inr) != 6) begin
        check(0, {name, ": garbled line: ", lines[i]}); continue;
      end
      one_offset(g[0], v, kmin, kmax, de, inr[0]);
    end
  endtask

  task automatic run_en_drops(input string name);
    int c, h, low, kmin, kmax, de;
    real v;
    read_cases(name);
    foreach (lines[i]) begin
      if ($sscanf(lines[i], "%d %d %d %f %d %d %d", c, h, low, v, kmin, kmax, de) != 7) begin
        check(0, {name, ": garbled line: ", lines[i]}); continue;
      end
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
  endtask

  task automatic run_clock_stops(input string name);
    int c, level, stop_us, kmin, kmax, de;
    real v;
    logic [11:0] held;
    string what;
    read_cases(name);
    foreach (lines[i]) begin
      if ($sscanf(lines[i], "%d %d %d %f %d %d %d", c, level, stop_us, v, kmin, kmax, de) != 7) begin
        check(0, {name, ": garbled line: ", lines[i]}); continue;
      end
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
      held = {trim, cal, halfp, lclk, done, sat, g20};
      #(stop_us * 1000.0);
      check(known() && {trim, cal, halfp, lclk, done, sat, g20} === held, {what, ": an output moved"});
      if (c < de) check(done === 1'b0, {what, ": DONE rose"});
      clk_run = 1'b1;
      finish_cal(kmin, kmax, de, 1'b1, what);
    end
  endtask

  // GAIN toggled once, in a calibration or after DONE, with the clock running or stopped
  task automatic run_gain(input string name);
    int c, h, stop_us, g0, kmin, kmax, de;
    real v;
    logic [10:0] held;
    string what;
    read_cases(name);
    foreach (lines[i]) begin
      if ($sscanf(lines[i], "%d %d %d %d %f %d %d %d", c, h, stop_us, g0, v, kmin, kmax, de) != 8) begin
        check(0, {name, ": garbled line: ", lines[i]}); continue;
      end
      what = $sformatf("GAIN %0d to %0d in cycle %0d, half %0d%s, Vos %0.3f mV", g0, !g0[0], c, h,
                       stop_us > 0 ? $sformatf(", clock stopped %0d us", stop_us) : "", v);
      analog.vos_pre_mv = v;
      gain = g0[0];
      wait_phase();
      raise_en();
      if (c == 0) #5;
      else begin
        wait (n_edge == c);
        if (h == 2) @(negedge clk);
        if (stop_us > 0) begin
          #10; clk_run = 1'b0;
          #100;
        end else #120;
      end
      held = {trim, cal, halfp, lclk, sat, g20};
      toggle_gain(what);
      if (stop_us > 0) begin
        #(stop_us * 1000.0);
        check(known() && {trim, cal, halfp, lclk, sat, g20} === held,
              {what, ": an output other than DONE moved with the clock stopped"});
        check(done === 1'b0, {what, ": DONE not low with the clock stopped"});
        clk_run = 1'b1;
      end
      finish_cal(kmin, kmax, de, 1'b1, what);
      gain = 1'b0;
    end
  endtask

  // GAIN toggled and toggled back W ns later: DONE only with a calibration at the present G20
  task automatic run_gain_pulses(input string name);
    int c, h, w, g0, kmin, kmax, dmax;
    real v;
    string what;
    read_cases(name);
    foreach (lines[i]) begin
      if ($sscanf(lines[i], "%d %d %d %d %f %d %d %d", c, h, w, g0, v, kmin, kmax, dmax) != 8) begin
        check(0, {name, ": garbled line: ", lines[i]}); continue;
      end
      what = $sformatf("GAIN pulse of %0d ns from %0d in cycle %0d, half %0d, Vos %0.3f mV",
                       w, g0, c, h, v);
      analog.vos_pre_mv = v;
      gain = g0[0];
      wait_phase();
      raise_en();
      wait (n_edge == c);
      if (h == 2) @(negedge clk);
      #120;
      // the restart's edge depends on where the pulse falls: no cycle-by-cycle checks
      phases = 1'b0;
      gain = !g0[0];
      #5;
      check(done === 1'b0, {what, ": DONE not low 5 ns after the GAIN edge"});
      #(w - 5);
      gain = g0[0];
      finish_cal(kmin, kmax, dmax, 1'b1, what, 1'b1);
      gain = 1'b0;
    end
  endtask

  task automatic run_reset(input string name);
    real v; int kmin, kmax, de;
    read_cases(name);
    if (lines.size() == 0) return;
    if ($sscanf(lines[0], "%f %d %d %d", v, kmin, kmax, de) != 4) begin
      check(0, {name, ": garbled line: ", lines[0]});
      return;
    end
    // flip-flops unknown at time 0, the latch not yet strobed (COMP unknown)
    clk_run = 1'b0;
    en = 1'b1;
    #50;
    en = 1'b0;
    #5;
    check(known(), "reset test: unknown output after EN fell");
    check(trim === 6'b100000 && cal === 1'b1 && halfp === 1'b0 && done === 1'b0 &&
          lclk === 1'b0 && sat === 1'b0 && g20 === 1'b0, "reset test: EN low did not reset");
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
      gain = $random(seed);
      // deposit: procedural writes into the RTL's flip-flops, kept until their next edge
      dut.s1 = $random(seed); dut.s2 = $random(seed);
      dut.gs1 = $random(seed); dut.g20 = $random(seed);
      dut.count = $random(seed);
      dut.msb_cleared = $random(seed); dut.lower = $random(seed);
      dut.cal_off = $random(seed); dut.done_q = $random(seed);
      dut.search = $random(seed); dut.halfp = $random(seed); dut.sat = $random(seed);
      dut.lk_n = $random(seed); dut.lk_p = $random(seed);
      #(1 + ({$random(seed)} % 400));
      repeat (22) @(posedge clk);
      #100;
      check(done === 1'b1 && cal === 1'b0 && lclk === 1'b0 && halfp === 1'b0 && g20 === gain,
            $sformatf("random state %0d: no DONE within 22 cycles", r));
    end
    en = 1'b0;
    gain = 1'b0;
    #(TCLK*2);
`endif
    run_offsets("tests/cases/logic_offsets.txt");
    run_sat("tests/cases/logic_sat.txt");
    run_en_drops("tests/cases/logic_en_drops.txt");
    run_clock_stops("tests/cases/logic_clock_stops.txt");
    run_gain("tests/cases/logic_gain.txt");
    run_gain_pulses("tests/cases/logic_gain_pulses.txt");

    $display("logic_failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
