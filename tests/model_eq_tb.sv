// model_eq_tb: shoal_analog_model against its equations, written out again here
`timescale 1ns/1ps
module model_eq_tb #(
  parameter real FOL_RATIO = 0.995871, COPY_RATIO = 1.000341, COPY_RATIO_X20 = 2.0 * COPY_RATIO,
  parameter real RZ_RX = 9.99888,
  parameter real RX_OHM = 1998.59, IUNIT_UA = 0.281322, DNL_MSB = -0.0252103,
  parameter real IHALF_UA = 0.283082, VOS_PRE_MV = -0.124601, VOS_LATCH_MV = 0.0753769,
  parameter real CMRR_DB = 76.4885, VCM_REF = 0.9
);
  real vid = 0.0, vcm = VCM_REF, vod;
  logic en = 1'b1, cal = 1'b0, halfp = 1'b0, g20 = 1'b0, lclk = 1'b0, comp;
  logic [5:0] trim = 6'd32;
  int failed = 0;

  shoal_analog_model #(
    .FOL_RATIO(FOL_RATIO), .COPY_RATIO(COPY_RATIO), .COPY_RATIO_X20(COPY_RATIO_X20),
    .RZ_RX(RZ_RX), .RX_OHM(RX_OHM),
    .IUNIT_UA(IUNIT_UA), .DNL_MSB(DNL_MSB), .IHALF_UA(IHALF_UA), .VOS_PRE_MV(VOS_PRE_MV),
    .VOS_LATCH_MV(VOS_LATCH_MV), .CMRR_DB(CMRR_DB), .VCM_REF(VCM_REF)
  ) m (.*);

  // expected figures
  localparam real GAIN = FOL_RATIO * COPY_RATIO * RZ_RX;
  localparam real GAIN_X20 = FOL_RATIO * COPY_RATIO_X20 * RZ_RX;
  localparam real STEP = IUNIT_UA * 1e-6 * RX_OHM / FOL_RATIO;           // V per code
  localparam real HALF = IHALF_UA * 1e-6 * RX_OHM / (2.0 * FOL_RATIO);   // V, CAL = 1

  task automatic near(input real got, input real want, input string what);
    if (!(got - want <= 1e-9 * (1.0 + (want < 0 ? -want : want)) &&
          want - got <= 1e-9 * (1.0 + (want < 0 ? -want : want)))) begin
      failed++;
      $display("MISS %s: %g, expected %g", what, got, want);
    end
  endtask

  task automatic at(input real d, input logic [5:0] k, input logic c, input real cm,
                    output real r);
    vid = d; trim = k; cal = c; vcm = cm;
    #1;
    r = vod;
  endtask

  // the latch 1 uV above its trip point at Z, held between strobes, then 1 uV below it
  task automatic latch_trip(input real g, input string mode);
    real v, r;
    lclk = 1'b0; #1;
    v = (VOS_LATCH_MV * 1e-3 + 1e-6) / g - VOS_PRE_MV * 1e-3;
    at(v, 6'd32, 1'b0, VCM_REF, r);
    lclk = 1'b1; #1;
    if (comp !== 1'b1) begin failed++; $display("MISS latch, %s: %b at 1 uV above its trip", mode, comp); end
    lclk = 1'b0; #1;
    v = (VOS_LATCH_MV * 1e-3 - 1e-6) / g - VOS_PRE_MV * 1e-3;
    at(v, 6'd32, 1'b0, VCM_REF, r);
    if (comp !== 1'b1) begin failed++; $display("MISS latch, %s: did not hold between strobes", mode); end
    lclk = 1'b1; #1;
    if (comp !== 1'b0) begin failed++; $display("MISS latch, %s: %b at 1 uV below its trip", mode, comp); end
  endtask

  initial begin
    real a, b;
    real r3, r4, r5, r6, r7, r8, r9, r10, r11, r12, r13, r14, r15, r16;
    // gain, code 32, CAL = 0
    at(1e-3, 6'd32, 1'b0, VCM_REF, a);
    at(-1e-3, 6'd32, 1'b0, VCM_REF, b);
    near((a - b) / 2e-3, GAIN, "gain");
    // pre-trim offset at code 32, CAL = 0
    at(0.0, 6'd32, 1'b0, VCM_REF, r3);
    near(r3 / GAIN, VOS_PRE_MV * 1e-3, "pre-trim offset");
    // one step from 32 to 33 raises V(ZP,ZN); 31 to 32 carries the MSB's DNL; 0 to 63
    at(0.0, 6'd33, 1'b0, VCM_REF, r4);
    at(0.0, 6'd32, 1'b0, VCM_REF, r5);
    near((r4 - r5) / GAIN, STEP, "step 32-33");
    at(0.0, 6'd32, 1'b0, VCM_REF, r6);
    at(0.0, 6'd31, 1'b0, VCM_REF, r7);
    near((r6 - r7) / GAIN, STEP * (1.0 + DNL_MSB), "MSB step 31-32");
    at(0.0, 6'd63, 1'b0, VCM_REF, r8);
    at(0.0, 6'd0, 1'b0, VCM_REF, r9);
    near((r8 - r9) / GAIN, STEP * (63.0 + DNL_MSB), "span 0-63");
    at(0.0, 6'd20, 1'b0, VCM_REF, r10);
    at(0.0, 6'd32, 1'b0, VCM_REF, r11);
    near((r10 - r11) / GAIN, -12.0 * STEP - DNL_MSB * STEP, "code 20");
    // CAL = 1: input disconnected, half-step cell on
    at(5e-3, 6'd32, 1'b1, VCM_REF, r12);
    near(r12 / GAIN,
         VOS_PRE_MV * 1e-3 - HALF + 2.5e-3 / (10.0 ** (CMRR_DB / 20.0)), "CAL = 1 at 5 mV input");
    at(0.0, 6'd32, 1'b1, VCM_REF, r13);
    near(r13 / GAIN, VOS_PRE_MV * 1e-3 - HALF, "CAL = 1 shift");
    // HALFP with CAL = 1: the half-step cell from XP instead, a shift of twice HALF the other way;
    // HALFP alone does nothing
    halfp = 1'b1;
    at(0.0, 6'd32, 1'b1, VCM_REF, r13);
    near(r13 / GAIN, VOS_PRE_MV * 1e-3 + HALF, "CAL = 1, HALFP = 1 shift");
    at(0.0, 6'd32, 1'b0, VCM_REF, r13);
    near(r13 / GAIN, VOS_PRE_MV * 1e-3, "HALFP = 1 with CAL = 0");
    halfp = 1'b0;
    // x20: the gain, and the same input-referred offset, step and CM term
    g20 = 1'b1;
    at(1e-3, 6'd32, 1'b0, VCM_REF, a);
    at(-1e-3, 6'd32, 1'b0, VCM_REF, b);
    near((a - b) / 2e-3, GAIN_X20, "x20 gain");
    at(0.0, 6'd33, 1'b0, VCM_REF + 0.1, r4);
    at(0.0, 6'd32, 1'b0, VCM_REF + 0.1, r5);
    near((r4 - r5) / GAIN_X20, STEP, "x20 step 32-33");
    near(r5 / GAIN_X20, VOS_PRE_MV * 1e-3 + 0.1 / (10.0 ** (CMRR_DB / 20.0)), "x20 offset and CM term");
    g20 = 1'b0;
    // common mode
    at(0.0, 6'd32, 1'b0, VCM_REF + 0.1, r14);
    at(0.0, 6'd32, 1'b0, VCM_REF, r15);
    near((r14 - r15) / GAIN, 0.1 / (10.0 ** (CMRR_DB / 20.0)), "CM term");
    // EN low: Z undriven
    en = 1'b0;
    at(1e-3, 6'd40, 1'b0, VCM_REF, r16);
    near(r16, 0.0, "EN low");
    en = 1'b1;
    // latch: decides at the rising LCLK on V(ZP,ZN) against its trip point, then holds; in x20
    // the same trip point at Z is half of it at the input
    if (comp !== 1'bx) begin failed++; $display("MISS latch: %b before the first strobe", comp); end
    latch_trip(GAIN, "x10");
    g20 = 1'b1;
    latch_trip(GAIN_X20, "x20");
    g20 = 1'b0;
    $display("model_eq: gain %g, x20 gain %g, step %g mV, half-step shift %g mV", GAIN, GAIN_X20,
             STEP * 1e3, HALF * 1e3);
    $display("model_eq_failures = %0d", failed);
    $finish;
  end
endmodule
