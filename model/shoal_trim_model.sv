// shoal_trim_model: real-number model of shoal_analog, and of shoal_trim with the RTL search.

// Block-bench figures at tt from `signoff run signoff/shoal-trim.toml` of commit d1d06e8, each
// overridden by -DSHOAL_<NAME>=value or a generated include of `define lines before this file.
`ifndef SHOAL_FOL_RATIO
`define SHOAL_FOL_RATIO 0.995871
`endif
`ifndef SHOAL_COPY_RATIO
`define SHOAL_COPY_RATIO 1.000341
`endif
// X-to-Z copy ratio with G20 = 1 (the second Z copies on): twice COPY_RATIO until a run of the
// transistors gives it
`ifndef SHOAL_COPY_RATIO_X20
`define SHOAL_COPY_RATIO_X20 (2.0 * `SHOAL_COPY_RATIO)
`endif
`ifndef SHOAL_RZ_RX
`define SHOAL_RZ_RX 9.99888
`endif
`ifndef SHOAL_RX_OHM
`define SHOAL_RX_OHM 1998.59
`endif
`ifndef SHOAL_IUNIT_UA
`define SHOAL_IUNIT_UA 0.281322
`endif
`ifndef SHOAL_DNL_MSB
`define SHOAL_DNL_MSB -0.0252103
`endif
`ifndef SHOAL_IHALF_UA
`define SHOAL_IHALF_UA 0.283082
`endif
`ifndef SHOAL_VOS_PRE_MV
`define SHOAL_VOS_PRE_MV -0.124601
`endif
`ifndef SHOAL_VOS_LATCH_MV
`define SHOAL_VOS_LATCH_MV 0.0753769
`endif
`ifndef SHOAL_CMRR_DB
`define SHOAL_CMRR_DB 76.4885
`endif
`ifndef SHOAL_VCM_REF
`define SHOAL_VCM_REF 0.9
`endif

module shoal_analog_model #(
  parameter real FOL_RATIO      = `SHOAL_FOL_RATIO,
  parameter real COPY_RATIO     = `SHOAL_COPY_RATIO,
  parameter real COPY_RATIO_X20 = `SHOAL_COPY_RATIO_X20,
  parameter real RZ_RX          = `SHOAL_RZ_RX,
  parameter real RX_OHM         = `SHOAL_RX_OHM,
  parameter real IUNIT_UA       = `SHOAL_IUNIT_UA,
  parameter real DNL_MSB        = `SHOAL_DNL_MSB,
  parameter real IHALF_UA       = `SHOAL_IHALF_UA,
  parameter real VOS_PRE_MV     = `SHOAL_VOS_PRE_MV,
  parameter real VOS_LATCH_MV   = `SHOAL_VOS_LATCH_MV,
  parameter real CMRR_DB        = `SHOAL_CMRR_DB,
  parameter real VCM_REF        = `SHOAL_VCM_REF
) (
  input  real        vid,   // V(INP) - V(INN), V
  input  real        vcm,   // (V(INP) + V(INN))/2, V
  input  logic       en,
  input  logic       cal,
  input  logic       halfp, // the half-step cell to XP (CAL = 1)
  input  logic       g20,   // the second Z copies on
  input  logic       lclk,
  input  logic [5:0] trim,
  output real        vod,   // V(ZP) - V(ZN), V
  output logic       comp
);
  localparam real A     = FOL_RATIO * COPY_RATIO * RZ_RX;      // x10
  localparam real A_X20 = FOL_RATIO * COPY_RATIO_X20 * RZ_RX;  // x20
  localparam real GX    = FOL_RATIO / RX_OHM;
  localparam real CMRR  = 10.0 ** (CMRR_DB / 20.0);

  // One mismatch draw: a bench may write these between calibrations (hierarchical assignment).
  real vos_pre_mv = VOS_PRE_MV, vos_latch_mv = VOS_LATCH_MV;
  real iunit_ua = IUNIT_UA, ihalf_ua = IHALF_UA, dnl_msb = DNL_MSB;

  // (I(XP) - I(XN))/2 in A; the half-step cell sinks from XN, or from XP with HALFP
  function automatic real idac_half(input logic [5:0] k, input logic c, input logic hp,
                                    input real u_ua, input real h_ua, input real d);
    real ixp, ixn;
    ixp = 1e-6 * u_ua * ($itor(k) + d * k[5]) + 1e-6 * h_ua * (c & hp);
    ixn = 1e-6 * u_ua * (63.0 - $itor(k) + d * !k[5]) + 1e-6 * h_ua * (c & !hp);
    return (ixp - ixn) / 2.0;
  endfunction

  // the differential gain now; the latch reads output volts, so its offset referred to the
  // input halves in x20
  real a, vin, vcm_in, vos;
  assign a      = (g20 === 1'b1) ? A_X20 : A;
  assign vin    = cal ? 0.0 : vid;
  assign vcm_in = cal ? vcm + vid / 2.0 : vcm;
  assign vos    = 1e-3 * vos_pre_mv + (idac_half(trim, cal, halfp, iunit_ua, ihalf_ua, dnl_msb)
                  - idac_half(6'd32, 1'b0, 1'b0, iunit_ua, ihalf_ua, dnl_msb)) / GX;
  assign vod    = (en === 1'b1) ? a * (vin + vos + (vcm_in - VCM_REF) / CMRR) : 0.0;

  initial comp = 1'bx;
  always @(posedge lclk) comp = (vod - 1e-3 * vos_latch_mv > 0.0);
endmodule

// shoal_trim: the model above run by the same RTL search (rtl/sar_trim.sv), with the model's
// parameters from the defines above
// EN must fall once before the first calibration: the RTL's asynchronous reset acts on EN's
// falling edge, and LCLK stays x without one.
module shoal_trim_model (
  input  real        vid,
  input  real        vcm,
  input  logic       clk,
  input  logic       en,
  input  logic       gain,
  output real        vod,
  output logic [5:0] trim,
  output logic       done,
  output logic       sat,
  output logic       cal,    // internal nets, brought out for benches
  output logic       halfp,
  output logic       g20,
  output logic       lclk,
  output logic       comp
);
  shoal_analog_model analog (.vid(vid), .vcm(vcm), .en(en), .cal(cal), .halfp(halfp), .g20(g20),
                             .lclk(lclk), .trim(trim), .vod(vod), .comp(comp));
  sar_trim logic_ (.clk(clk), .en(en), .comp(comp), .gain(gain), .trim(trim), .cal(cal),
                   .halfp(halfp), .lclk(lclk), .done(done), .sat(sat), .g20(g20));
endmodule
