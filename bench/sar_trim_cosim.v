// sar_trim_cosim: the gate netlist of sar_trim (build/logic/sar_trim.v) with one input and one
// output vector, for ngspice's d_cosim in the whole-IP benches (bench/sar_trim_cosim.spice).
// The instance's vectors list their bits MSB first.
module sar_trim_cosim (
  input  logic [2:0] din,   // clk en comp
  output logic [8:0] dout   // trim[5:0] cal lclk done
);
  sar_trim u_logic (
    .clk(din[2]), .en(din[1]), .comp(din[0]),
    .trim(dout[8:3]), .cal(dout[2]), .lclk(dout[1]), .done(dout[0])
  );
endmodule
