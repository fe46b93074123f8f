* cmrr: DC common-mode rejection of shoal_analog over the input common mode 0.8 to 1.0 V (the
* specification, Binding rows, cmrr; the architecture, Benches). For each code 000000, 100000
* and 111111: the differential gain Adm from +-1 mV about 0.9 V, and the common-mode gain of
* each 0.1 V half (0.8..0.9, 0.9..1.0) from a DC sweep with zero differential input.
* cmrr_db = 20 log10(Adm / |Acm|), the worst of the two halves and three codes.
* offset_pretrim_mv: input-referred offset at 0.9 V, code 100000 (V(ZP) - V(ZN) over Adm).
* |Acm| is floored at 1e-12 (240 dB at a gain of 10) so that an exact zero still prints.
* CAL = 0, LCLK = 0, gain_res placed, 2 pF on each Z output, IBIAS 10 uA from VDD.
.include $ROOT/spice/fdccii_core.spice
.include $ROOT/spice/shoal_analog.spice
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 vdm=0
.option reltol=1e-6 vntol=1e-9 abstol=1e-14
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VEN en 0 {vdd}
VCAL cal 0 0
VLCLK lclk 0 0
VD5 d5 0 {b5*vdd}
VD4 d4 0 {b4*vdd}
VD3 d3 0 {b3*vdd}
VD2 d2 0 {b2*vdd}
VD1 d1 0 {b1*vdd}
VD0 d0 0 {b0*vdd}
VCM cm 0 0.9
VIP inps cm {vdm/2}
VIN cm inns {vdm/2}
RSP inps inp 1k
RSN inns inn 1k
xa vdd 0 inp inn xp xn zp zn ibias en cal d5 d4 d3 d2 d1 d0 lclk comp shoal_analog
xr xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
.control
set num_threads=1
let worst = 1000
foreach code 0 32 63
  setplot const
  let c = $code
  let bit5 = floor(c/32) - 2*floor(c/64)
  let bit4 = floor(c/16) - 2*floor(c/32)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit0 = c - 2*floor(c/2)
  alterparam b5=$&bit5
  alterparam b4=$&bit4
  alterparam b3=$&bit3
  alterparam b2=$&bit2
  alterparam b1=$&bit1
  alterparam b0=$&bit0
  alterparam vdm=1m
  reset
  op
  let vop = v(zp) - v(zn)
  set vop_s = "$&vop"
  alterparam vdm=-1m
  reset
  op
  let von = v(zp) - v(zn)
  set von_s = "$&von"
  alterparam vdm=0
  reset
  dc VCM 0.8 1.0 0.1
  let adm = ($vop_s - $von_s)/2m
  let vod = v(zp) - v(zn)
  let acm1 = abs(vod[1] - vod[0])/0.1
  let acm2 = abs(vod[2] - vod[1])/0.1
  let acm = acm1
  if acm2 > acm1
    let acm = acm2
  end
  if acm < 1e-12
    let acm = 1e-12
  end
  let cmrr_code = 20*log10(abs(adm)/acm)
  echo "cmrr_code{$code}_db = $&cmrr_code"
  echo "adm_code{$code} = $&adm"
  if $code = 32
    let offset_pretrim_mv = 1000*vod[1]/adm
    echo "offset_pretrim_mv = $&offset_pretrim_mv"
  end
  set cc_s = "$&cmrr_code"
  setplot const
  if $cc_s < worst
    let worst = $cc_s
  end
end
setplot const
let cmrr_db = worst
echo "cmrr_db = $&cmrr_db"
.endc
.end
