// sar_trim_cosim: the gate netlist of sar_trim (build/logic/sar_trim.v) with one input and one
// output vector, for ngspice's d_cosim in the whole-IP benches (bench/sar_trim_cosim.spice).
// The instance's vectors list their bits MSB first. trim[5] and cal reset to 1 and leave as their
// inverses (nmsb, ncal), so that every output is 0 from time 0: the bridges start at 0, and the
// reset reaches the outputs a few ns later.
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
  assign dout[8]   = ~trim[5];
  assign dout[7:3] = trim[4:0];
  assign dout[2]   = ~cal;
endmodule
