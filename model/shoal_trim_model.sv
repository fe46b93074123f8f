// shoal_trim_model: real-number model of shoal_analog, and of shoal_trim with the RTL search.

// Block-bench figures at tt from `signoff run signoff/shoal-trim.toml` of commit d1d06e8, each
// overridden by -DSHOAL_<NAME>=value or a generated include of `define lines before this file.
`ifndef SHOAL_FOL_RATIO
`define SHOAL_FOL_RATIO 0.995871
`endif
`ifndef SHOAL_COPY_RATIO
`define SHOAL_COPY_RATIO 1.000341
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
  parameter real FOL_RATIO    = `SHOAL_FOL_RATIO,
  parameter real COPY_RATIO   = `SHOAL_COPY_RATIO,
  parameter real RZ_RX        = `SHOAL_RZ_RX,
  parameter real RX_OHM       = `SHOAL_RX_OHM,
  parameter real IUNIT_UA     = `SHOAL_IUNIT_UA,
  parameter real DNL_MSB      = `SHOAL_DNL_MSB,
  parameter real IHALF_UA     = `SHOAL_IHALF_UA,
  parameter real VOS_PRE_MV   = `SHOAL_VOS_PRE_MV,
  parameter real VOS_LATCH_MV = `SHOAL_VOS_LATCH_MV,
  parameter real CMRR_DB      = `SHOAL_CMRR_DB,
  parameter real VCM_REF      = `SHOAL_VCM_REF
) (
  input  real        vid,   // V(INP) - V(INN), V
  input  real        vcm,   // (V(INP) + V(INN))/2, V
  input  logic       en,
  input  logic       cal,
  input  logic       lclk,
  input  logic [5:0] trim,
  output real        vod,   // V(ZP) - V(ZN), V
  output logic       comp
);
  localparam real A    = FOL_RATIO * COPY_RATIO * RZ_RX;
  localparam real GX   = FOL_RATIO / RX_OHM;
  localparam real CMRR = 10.0 ** (CMRR_DB / 20.0);

  // One mismatch draw: a bench may write these between calibrations (hierarchical assignment).
  real vos_pre_mv = VOS_PRE_MV, vos_latch_mv = VOS_LATCH_MV;
  real iunit_ua = IUNIT_UA, ihalf_ua = IHALF_UA, dnl_msb = DNL_MSB;

  // (I(XP) - I(XN))/2 in A
  function automatic real idac_half(input logic [5:0] k, input logic c, input real u_ua,
                                    input real h_ua, input real d);
    real ixp, ixn;
    ixp = 1e-6 * u_ua * ($itor(k) + d * k[5]);
    ixn = 1e-6 * u_ua * (63.0 - $itor(k) + d * !k[5]) + 1e-6 * h_ua * c;
    return (ixp - ixn) / 2.0;
  endfunction

  real vin, vcm_in, vos;
  assign vin    = cal ? 0.0 : vid;
  assign vcm_in = cal ? vcm + vid / 2.0 : vcm;
  assign vos    = 1e-3 * vos_pre_mv + (idac_half(trim, cal, iunit_ua, ihalf_ua, dnl_msb)
                  - idac_half(6'd32, 1'b0, iunit_ua, ihalf_ua, dnl_msb)) / GX;
  assign vod    = (en === 1'b1) ? A * (vin + vos + (vcm_in - VCM_REF) / CMRR) : 0.0;

  initial comp = 1'bx;
  always @(posedge lclk) comp = (vod - 1e-3 * vos_latch_mv > 0.0);
endmodule

// shoal_trim: the model above run by the same RTL search (rtl/sar_trim.sv)
// EN must fall once before the first calibration: the RTL's asynchronous reset acts on EN's
// falling edge, and LCLK stays x without one.
module shoal_trim_model #(
  parameter real FOL_RATIO    = `SHOAL_FOL_RATIO,
  parameter real COPY_RATIO   = `SHOAL_COPY_RATIO,
  parameter real RZ_RX        = `SHOAL_RZ_RX,
  parameter real RX_OHM       = `SHOAL_RX_OHM,
  parameter real IUNIT_UA     = `SHOAL_IUNIT_UA,
  parameter real DNL_MSB      = `SHOAL_DNL_MSB,
  parameter real IHALF_UA     = `SHOAL_IHALF_UA,
  parameter real VOS_PRE_MV   = `SHOAL_VOS_PRE_MV,
  parameter real VOS_LATCH_MV = `SHOAL_VOS_LATCH_MV,
  parameter real CMRR_DB      = `SHOAL_CMRR_DB,
  parameter real VCM_REF      = `SHOAL_VCM_REF
) (
  input  real        vid,
  input  real        vcm,
  input  logic       clk,
  input  logic       en,
  output real        vod,
  output logic [5:0] trim,
  output logic       done,
  output logic       cal,    // internal nets, brought out for benches
  output logic       lclk,
  output logic       comp
);
  shoal_analog_model #(
    .FOL_RATIO(FOL_RATIO), .COPY_RATIO(COPY_RATIO), .RZ_RX(RZ_RX), .RX_OHM(RX_OHM),
    .IUNIT_UA(IUNIT_UA), .DNL_MSB(DNL_MSB), .IHALF_UA(IHALF_UA), .VOS_PRE_MV(VOS_PRE_MV),
    .VOS_LATCH_MV(VOS_LATCH_MV), .CMRR_DB(CMRR_DB), .VCM_REF(VCM_REF)
  ) analog (.vid(vid), .vcm(vcm), .en(en), .cal(cal), .lclk(lclk), .trim(trim), .vod(vod),
            .comp(comp));
  sar_trim logic_ (.clk(clk), .en(en), .comp(comp), .trim(trim), .cal(cal), .lclk(lclk),
                   .done(done));
endmodule
