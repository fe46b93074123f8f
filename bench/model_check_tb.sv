// model_check_tb: the model's gain, one calibration at zero input, and its trim range and step
`timescale 1ns / 1ps
module model_check_tb;
  real        vid = 0.0;
  real        vcm = `SHOAL_VCM_REF;
  logic       clk = 1'b0;
  logic       en;
  real        vod;
  logic [5:0] trim;
  logic       done, cal, lclk, comp;
  real        vod_zero, vod_plus, vod_minus, gain;

  shoal_trim_model dut (.vid(vid), .vcm(vcm), .clk(clk), .en(en), .vod(vod), .trim(trim),
                        .done(done), .cal(cal), .lclk(lclk), .comp(comp));

  // the analog model alone for the trim sweep: CAL = 0, the code from the bench
  real        sweep_vid = 0.0;
  real        sweep_vcm = `SHOAL_VCM_REF;
  logic [5:0] sweep_code = 6'd32;
  real        sweep_vod;
  logic       sweep_comp;
  real        sweep_gain, vos[64], step, step_max;

  shoal_analog_model sweep (.vid(sweep_vid), .vcm(sweep_vcm), .en(1'b1), .cal(1'b0), .lclk(1'b0),
                            .trim(sweep_code), .vod(sweep_vod), .comp(sweep_comp));

  always #250 clk = ~clk;

  initial begin
    // EN falls from x, which resets the logic as EN low does at power-up
    #10 en = 1'b0;
    #100 en = 1'b1;
    fork
      wait (done === 1'b1);
      #20000 $fatal(1, "model_check_tb: no DONE within 40 cycles");
    join_any
    disable fork;

    #1000 vod_zero = vod;
    vid = 10e-3;
    #10 vod_plus = vod;
    vid = -10e-3;
    #10 vod_minus = vod;
    gain = (vod_plus - vod_minus) / 20e-3;
    if (!(gain > 0.0)) $fatal(1, "model_check_tb: gain %g", gain);

    $display("gain_model_db = %.6f", 20.0 * $log10(gain));
    $display("offset_after_cal_model_mv = %.6f", 1e3 * vod_zero / gain);
    $display("trim_model = %0d", trim);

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
    $finish;
  end
endmodule
