// model_check_tb: the model's gain and one calibration at zero input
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
    $finish;
  end
endmodule
