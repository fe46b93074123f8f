// sar_trim_cosim: sar_trim's gate netlist with vector ports for d_cosim
module sar_trim_cosim (
  input  logic [3:0]  din,   // clk en comp gain
  output logic [11:0] dout   // nmsb trim[4:0] ncal halfp lclk done sat g20
);
  logic [5:0] trim;
  logic       cal;
  sar_trim u_logic (
    .clk(din[3]), .en(din[2]), .comp(din[1]), .gain(din[0]),
    .trim(trim), .cal(cal), .halfp(dout[4]), .lclk(dout[3]), .done(dout[2]), .sat(dout[1]),
    .g20(dout[0])
  );
  // trim[5] and cal leave inverted, so that every output is 0 from time 0 as the bridges are
  assign dout[11]   = ~trim[5];
  assign dout[10:6] = trim[4:0];
  assign dout[5]    = ~cal;
endmodule
