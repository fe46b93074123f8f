* cmrr: DC common-mode rejection of shoal_analog over input common mode 0.8 to 1.0 V, codes 0, 32, 63
.include $ROOT/spice/fdccii_core.spice
.include $ROOT/spice/shoal_analog.spice
.param g20=0
.option reltol=1e-6 vntol=1e-9 abstol=1e-14 klu
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VEN en 0 {vdd}
VCAL cal 0 0
VLCLK lclk 0 0
VD5 d5 0 0
VD4 d4 0 0
VD3 d3 0 0
VD2 d2 0 0
VD1 d1 0 0
VD0 d0 0 0
VCM cm 0 0.9
VDM dm 0 0
EIP inps cm dm 0 0.5
EIN inns cm dm 0 -0.5
RSP inps inp 1k
RSN inns inn 1k
* G20 = 1 turns the x20 copies on (the rows ..._x20); HALFP is the clamp test's, low here
VG20 g20 0 {g20*vdd}
VHALFP halfp 0 0
xa vdd 0 inp inn xp xn xp xn zp zn ibias en cal g20 halfp d5 d4 d3 d2 d1 d0 lclk comp vctl vctl shoal_analog
xr xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
.control
set num_threads=1
let vsup = @vdd[dc]
let worst = 1000
foreach code 0 32 63
  setplot const
  let c = $code
  let k = 0
  foreach bit 5 4 3 2 1 0
    let b = floor(c/2^$bit) - 2*floor(c/2^($bit + 1))
    let vb = b*vsup
    alter vd{$bit} dc = $&vb
  end
  dc VDM -1m 1m 2m
  let vod_dm = v(zp) - v(zn)
  let adm = (vod_dm[1] - vod_dm[0])/2m
  set adm_s = "$&adm"
  dc VCM 0.8 1.0 0.1
  let adm = $adm_s
  let vod = v(zp) - v(zn)
  let acm1 = abs(vod[1] - vod[0])/0.1
  let acm2 = abs(vod[2] - vod[1])/0.1
  let acm = acm1
  if acm2 > acm1
    let acm = acm2
  end
* an exact zero still prints (240 dB at a gain of 10)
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
