// model_check_tb: the model's gain in x10 and x20, one calibration at zero input, its trim
// range and step, and its clamp test just inside and just beyond either end of the range
`timescale 1ns / 1ps
module model_check_tb;
  real        vid = 0.0;
  real        vcm = `SHOAL_VCM_REF;
  logic       clk = 1'b0;
  logic       en;
  logic       gain = 1'b0;
  real        vod;
  logic [5:0] trim;
  logic       done, sat, cal, halfp, g20, lclk, comp;
  real        vod_zero, vod_plus, vod_minus, gain_x10, gain_x20;

  shoal_trim_model dut (.vid(vid), .vcm(vcm), .clk(clk), .en(en), .gain(gain), .vod(vod),
                        .trim(trim), .done(done), .sat(sat), .cal(cal), .halfp(halfp), .g20(g20),
                        .lclk(lclk), .comp(comp));

  // the analog model alone for the trim sweep: CAL = 0, the code from the bench
  real        sweep_vid = 0.0;
  real        sweep_vcm = `SHOAL_VCM_REF;
  logic [5:0] sweep_code = 6'd32;
  real        sweep_vod;
  logic       sweep_comp;
  real        sweep_gain, vos[64], step, step_max;

  shoal_analog_model sweep (.vid(sweep_vid), .vcm(sweep_vcm), .en(1'b1), .cal(1'b0),
                            .halfp(1'b0), .g20(1'b0), .lclk(1'b0), .trim(sweep_code),
                            .vod(sweep_vod), .comp(sweep_comp));

  // and with CAL = 1, no pre-trim offset: the search's shift at a code, with or without HALFP
  logic [5:0] probe_code = 6'd0;
  logic       probe_halfp = 1'b0;
  real        probe_vod;
  logic       probe_comp;

  shoal_analog_model probe (.vid(0.0), .vcm(`SHOAL_VCM_REF), .en(1'b1), .cal(1'b1),
                            .halfp(probe_halfp), .g20(1'b0), .lclk(1'b0), .trim(probe_code),
                            .vod(probe_vod), .comp(probe_comp));

  always #250 clk = ~clk;

  // DONE within 40 cycles, or the bench fails
  task automatic wait_done(input string what);
    fork
      wait (done === 1'b1);
      #20000 $fatal(1, "model_check_tb: no DONE within 40 cycles %s", what);
    join_any
    disable fork;
  endtask

  // the differential gain at the model's output, from +-v of input
  task automatic measure_gain(input real v, output real g);
    vid = v;
    #10 vod_plus = vod;
    vid = -v;
    #10 vod_minus = vod;
    vid = 0.0;
    g = (vod_plus - vod_minus) / (2.0 * v);
    if (!(g > 0.0)) $fatal(1, "model_check_tb: gain %g", g);
  endtask

  // the input-referred shift of the search at a code with CAL = 1 (x10)
  function automatic real shift(input real vod_probe);
    return vod_probe / sweep_gain;
  endfunction

  // one calibration at a pre-trim offset (V); returns whether it ended at the code and SAT given
  task automatic clamp_case(input real v, input logic [5:0] k, input logic s, output int ok);
    en = 1'b0;
    #1000 dut.analog.vos_pre_mv = 1e3 * v;
    en = 1'b1;
    wait_done($sformatf("at a pre-trim offset of %g mV", 1e3 * v));
    #1000 ok = (trim === k && sat === s);
    $display("model_check_tb: pre-trim %.6f mV: code %0d, SAT %b (expected %0d, %b)",
             1e3 * v, trim, sat, k, s);
  endtask

  initial begin
    real vl, b0, c1, b63, c63;
    int  ok, n_inside, n_beyond;
    // EN falls from x, which resets the logic as EN low does at power-up
    #10 en = 1'b0;
    #100 en = 1'b1;
    wait_done("after EN");

    #1000 vod_zero = vod;
    measure_gain(10e-3, gain_x10);
    $display("gain_model_db = %.6f", 20.0 * $log10(gain_x10));
    $display("offset_after_cal_model_mv = %.6f", 1e3 * vod_zero / gain_x10);
    $display("trim_model = %0d", trim);

    // x20: GAIN raised, a calibration at the new setting, then the gain with 10 mV peak
    gain = 1'b1;
    #2000 wait_done("after GAIN rose");
    #1000 if (g20 !== 1'b1) $fatal(1, "model_check_tb: G20 %b after GAIN rose", g20);
    vod_zero = vod;
    measure_gain(5e-3, gain_x20);
    $display("gain_x20_model_db = %.6f", 20.0 * $log10(gain_x20));
    $display("offset_after_cal_x20_model_mv = %.6f", 1e3 * vod_zero / gain_x20);
    gain = 1'b0;
    #2000 wait_done("after GAIN fell");

    // gain at code 100000
    sweep_vid = 10e-3;
    #10 vod_plus = sweep_vod;
    sweep_vid = -10e-3;
    #10 vod_minus = sweep_vod;
    sweep_vid = 0.0;
    sweep_gain = (vod_plus - vod_minus) / 20e-3;
    if (!(sweep_gain > 0.0)) $fatal(1, "model_check_tb: sweep gain %g", sweep_gain);

    // input-referred offset of every code
    for (int k = 0; k < 64; k++) begin
      sweep_code = k;
      #10 vos[k] = sweep_vod / sweep_gain;
    end

    // range as the trim_dac bench gives it (half the span of 000000 to 111111); the step is the
    // largest between adjacent codes, so never less than the span over 63
    step_max = vos[1] - vos[0];
    for (int k = 2; k < 64; k++) begin
      step = vos[k] - vos[k - 1];
      if (step > step_max) step_max = step;
    end
    $display("model_trim_range_mv = %.6f", 1e3 * (vos[63] - vos[0]) / 2.0);
    $display("model_trim_step_mv = %.6f", 1e3 * step_max);

    // The clamp test (x10). The latch trips when the input-referred offset with the search's
    // shift exceeds vl. At 000000 the null lies beyond the range above b0 (COMP = 1 at code 0),
    // and the search ends at 000000 above c1 (COMP = 1 at its last trial, 000001). At 111111
    // it lies beyond below b63 (COMP = 0 at code 63 with HALFP, code 64), and the search ends
    // at 111111 below c63. Offsets a tenth of the way into each interval from its edge.
    probe.vos_pre_mv = 0.0;
    vl = 1e-3 * dut.analog.vos_latch_mv / sweep_gain;
    probe_code = 6'd0;  probe_halfp = 1'b0; #10 b0  = vl - shift(probe_vod);
    probe_code = 6'd1;  probe_halfp = 1'b0; #10 c1  = vl - shift(probe_vod);
    probe_code = 6'd63; probe_halfp = 1'b1; #10 b63 = vl - shift(probe_vod);
    probe_code = 6'd63; probe_halfp = 1'b0; #10 c63 = vl - shift(probe_vod);
    if (!(b0 > c1 && c63 > b63)) $fatal(1, "model_check_tb: clamp intervals %g %g %g %g", c1, b0, b63, c63);
    n_inside = 0; n_beyond = 0;
    clamp_case(b0 - 0.1 * (b0 - c1), 6'd0, 1'b0, ok);    n_inside += ok;
    clamp_case(b63 + 0.1 * (c63 - b63), 6'd63, 1'b0, ok); n_inside += ok;
    clamp_case(b0 + 0.1 * (b0 - c1), 6'd0, 1'b1, ok);    n_beyond += ok;
    clamp_case(b63 - 0.1 * (c63 - b63), 6'd63, 1'b1, ok); n_beyond += ok;
    $display("model_sat_inside = %0d", n_inside);
    $display("model_sat_beyond = %0d", n_beyond);
    $finish;
  end
endmodule
