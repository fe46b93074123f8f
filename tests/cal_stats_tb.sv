// cal_stats_tb: shoal_trim_model calibrated over mismatch draws (scripts/cal_stats.tcl)
`timescale 1ns/1ps
module cal_stats_tb;
  localparam real TCLK = 500.0;
  logic clk = 1'b0, en = 1'b1;
  real  vid = 0.0, vcm = `SHOAL_VCM_REF, vod;
  logic [5:0] trim;
  logic done, sat, cal, halfp, g20, lclk, comp;
  int   n_edge = 0;

  shoal_trim_model dut (.vid(vid), .vcm(vcm), .clk(clk), .en(en), .gain(1'b0), .vod(vod),
                        .trim(trim), .done(done), .sat(sat), .cal(cal), .halfp(halfp), .g20(g20),
                        .lclk(lclk), .comp(comp));

  always #(TCLK/2) clk = ~clk;
  always @(posedge clk) if (en) n_edge++;

  integer seed;

  // standard normal draw (Box-Muller) from the fixed-seed generator
  function automatic real gauss();
    real u1, u2;
    longint r1, r2;
    r1 = {32'd0, $random(seed)};
    r2 = {32'd0, $random(seed)};
    u1 = (real'(r1) + 0.5) / 4294967296.0;
    u2 = (real'(r2) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  initial begin
    integer fin, fout, r, draws, edge_done;
    string  corner;
    real    vos_m, vos_s, lat_s, step_m, step_s, dnl_m, dnl_s, stp, vbefore;
    #1 en = 1'b0;  // EN low as VDD ramps: the RTL's asynchronous reset acts on EN's falling edge
    fin = $fopen("build/model/cal_stats_in.txt", "r");
    fout = $fopen("build/model/cal_stats_out.txt", "w");
    if (fin == 0 || fout == 0) begin
      $display("cal_stats_tb: cannot open build/model/cal_stats_in.txt or cal_stats_out.txt");
      $finish;
    end
    forever begin
      // one line a corner
      r = $fscanf(fin, "%s %d %d %f %f %f %f %f %f %f", corner, seed, draws, vos_m, vos_s,
                  lat_s, step_m, step_s, dnl_m, dnl_s);
      if (r != 10) break;
      for (int d = 1; d <= draws; d++) begin
        vbefore = vos_m + vos_s * gauss();
        stp    = step_m + step_s * gauss();
        dut.analog.vos_pre_mv   = vbefore;
        dut.analog.vos_latch_mv = lat_s * gauss();
        dut.analog.iunit_ua     = stp * 1e3 * dut.analog.FOL_RATIO / dut.analog.RX_OHM;
        dut.analog.ihalf_ua     = dut.analog.iunit_ua;
        dut.analog.dnl_msb      = dnl_m + dnl_s * gauss();
        @(posedge clk); #(100 + ({$random(seed)} % 300));
        n_edge = 0;
        en = 1'b1;
        wait (done === 1'b1 || n_edge >= 25);
        edge_done = (done === 1'b1) ? n_edge : 0;
        repeat (2) @(posedge clk);
        #100;
        // one line a draw
        $fdisplay(fout, "%s %0d %.6f %.6f %0d %0d", corner, d, vbefore,
                  vod / dut.analog.A * 1e3, trim, edge_done);
        en = 1'b0;
        #(TCLK);
      end
    end
    $fclose(fout);
    $finish;
  end
endmodule
