* cmrr: DC common-mode rejection of shoal_analog
.include $ROOT/spice/fdccii_core.spice
.include $ROOT/spice/shoal_analog.spice
.option reltol=1e-6 vntol=1e-9 abstol=1e-14 klu
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VEN en 0 {vdd}
VCAL cal 0 0
VLCLK lclk 0 0
* DC points as plateaus of one transient on a scale of seconds, where every capacitance has
* settled: codes 0, 32, 63 from 0, 10 and 20 s; in each, (vdm, vcm) = (-1m, 0.9) (+1m, 0.9)
* (0, 0.8) (0, 0.9) (0, 1.0), read at 1.9, 3.9, 5.9, 7.9 and 9.9 s after its start.
* Workaround: ngspice 45's DC sweep re-solves each point from scratch here (gmin stepping);
* each transient step continues from the last.
VD5 d5 0 pwl(0 0 10 0 10.5 {vdd})
VD4 d4 0 pwl(0 0 20 0 20.5 {vdd})
VD3 d3 0 pwl(0 0 20 0 20.5 {vdd})
VD2 d2 0 pwl(0 0 20 0 20.5 {vdd})
VD1 d1 0 pwl(0 0 20 0 20.5 {vdd})
VD0 d0 0 pwl(0 0 20 0 20.5 {vdd})
VDM dm 0 pwl(0 -1m 2 -1m 2.5 1m 4 1m 4.5 0 10 0 10.5 -1m 12 -1m 12.5 1m 14 1m 14.5 0 20 0
+ 20.5 -1m 22 -1m 22.5 1m 24 1m 24.5 0)
VCM cm 0 pwl(0 0.9 4 0.9 4.5 0.8 6 0.8 6.5 0.9 8 0.9 8.5 1.0 10 1.0 10.5 0.9 14 0.9 14.5 0.8
+ 16 0.8 16.5 0.9 18 0.9 18.5 1.0 20 1.0 20.5 0.9 24 0.9 24.5 0.8 26 0.8 26.5 0.9 28 0.9 28.5 1.0)
EIP inps cm dm 0 0.5
EIN inns cm dm 0 -0.5
RSP inps inp 1k
RSN inns inn 1k
xa vdd 0 inp inn xp xn zp zn ibias en cal d5 d4 d3 d2 d1 d0 lclk comp shoal_analog
xr xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
.control
set num_threads=1
save v(zp) v(zn)
tran 0.1 30 0 0.25
let vod = v(zp) - v(zn)
let worst = 1000
foreach code 0 32 63
  let t0 = $code
  if $code = 32
    let t0 = 10
  end
  if $code = 63
    let t0 = 20
  end
  let v = vector(5)
  let j = 0
  while j < 5
* a failed meas keeps its old value: start from one that spoils the figures
    let vp = 1e3
    let tr = t0 + 2*j + 1.9
    meas tran vp find vod at=$&tr
    let v[j] = vp
    let j = j + 1
  end
  let adm = (v[1] - v[0])/2m
  let acm1 = abs(v[3] - v[2])/0.1
  let acm2 = abs(v[4] - v[3])/0.1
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
    let offset_pretrim_mv = 1000*v[3]/adm
    echo "offset_pretrim_mv = $&offset_pretrim_mv"
  end
  if cmrr_code < worst
    let worst = cmrr_code
  end
end
let cmrr_db = worst
echo "cmrr_db = $&cmrr_db"
.endc
.end
