// sar_trim_cosim: sar_trim's gate netlist with vector ports for d_cosim
module sar_trim_cosim (
  input  logic [2:0] din,   // clk en comp
  output logic [8:0] dout   // nmsb trim[4:0] ncal lclk done
);
  logic [5:0] trim;
  logic       cal;
  sar_trim u_logic (
    .clk(din[2]), .en(din[1]), .comp(din[0]),
    .trim(trim), .cal(cal), .lclk(dout[1]), .done(dout[0])
  );
  // trim[5] and cal leave inverted, so that every output is 0 from time 0 as the bridges are
  assign dout[8]   = ~trim[5];
  assign dout[7:3] = trim[4:0];
  assign dout[2]   = ~cal;
endmodule
