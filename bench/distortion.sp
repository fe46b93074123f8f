* distortion: second and third harmonic of shoal_analog's differential output at 20 mV peak
* differential input (the architecture, Budgets, linear input range), CAL = 0, at the trim code
* that nulls this sample's offset, found here by a six-step search over operating points.
.include $ROOT/spice/fdccii_core.spice
.include $ROOT/spice/shoal_analog.spice
.param vcm=0.9 fsig=10k g20=0
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VEN en 0 {vdd}
VCAL cal 0 0
VLCLK lclk 0 0
* the code, set by the search below (000000 here)
VD5 d5 0 0
VD4 d4 0 0
VD3 d3 0 0
VD2 d2 0 0
VD1 d1 0 0
VD0 d0 0 0
* a bridge sensor's 1 kOhm a side, 10 mV peak each, in antiphase
VIP inps 0 dc {vcm} sin({vcm} 10m {fsig})
VIN inns 0 dc {vcm} sin({vcm} -10m {fsig})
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
* tolerances tight enough that the nominal circuit reads below -90 dB (design notes, distortion)
option reltol=1e-5 vntol=1e-8 abstol=1e-14
* ---- the search: a set bit raises ZP - ZN (the sign rule); keep the bit while ZP - ZN < 0 ----
* Shell variables carry the search across the operating points' plots.
op
let vh = v(vdd)
set vhs = "$&vh"
set code = 0
set w = 32
foreach bit 5 4 3 2 1 0
  alter vd$bit dc = $vhs
  op
  let vo = v(zp) - v(zn)
  if vo > 0
    alter vd$bit dc = 0
  else
    let t = $code + $w
    set code = "$&t"
  end
  let t = $w/2
  set w = "$&t"
end
* the search ends at the last code below the null; the code above may sit nearer
let vlo = abs(v(zp) - v(zn))
set vlos = "$&vlo"
if $code < 63
  let rest = $code + 1
  foreach bit 5 4 3 2 1 0
    let wb = 2^$bit
    if rest >= wb
      alter vd$bit dc = $vhs
      let rest = rest - wb
    else
      alter vd$bit dc = 0
    end
  end
  op
  let vhi = abs(v(zp) - v(zn))
  if vhi < $vlos
    let t = $code + 1
    set code = "$&t"
    set vlos = "$&vhi"
  else
    let rest = $code
    foreach bit 5 4 3 2 1 0
      let wb = 2^$bit
      if rest >= wb
        alter vd$bit dc = $vhs
        let rest = rest - wb
      else
        alter vd$bit dc = 0
      end
    end
  end
end
let vos_mv = $vlos*1e3
echo "trim_code = $code"
echo "vout_offset_mv = $&vos_mv"
* ---- the transient: one period to settle, then two whole periods for the Fourier sums ----
* (times in the constant plot, which every plot sees)
setplot const
let per = 1/10e3
let tstop = 3*per
let tmax = per/2000
tran $&tmax $&tstop 0 $&tmax
let vo = v(zp) - v(zn)
let wf = 2*pi*10e3
let s1 = vo*sin(wf*time)
let c1 = vo*cos(wf*time)
let s2 = vo*sin(2*wf*time)
let c2 = vo*cos(2*wf*time)
let s3 = vo*sin(3*wf*time)
let c3 = vo*cos(3*wf*time)
let ta = per
meas tran as1 integ s1 from=$&ta to=$&tstop
meas tran ac1 integ c1 from=$&ta to=$&tstop
meas tran as2 integ s2 from=$&ta to=$&tstop
meas tran ac2 integ c2 from=$&ta to=$&tstop
meas tran as3 integ s3 from=$&ta to=$&tstop
meas tran ac3 integ c3 from=$&ta to=$&tstop
let a1 = sqrt(as1^2 + ac1^2)
let a2 = sqrt(as2^2 + ac2^2)
let a3 = sqrt(as3^2 + ac3^2)
* the fundamental's peak, for the record: 2/T times the sum over a window of T = 2 periods
let vout_peak_mv = a1/per*1e3
let hd2_db = 20*log10(a2/a1)
let hd3_db = 20*log10(a3/a1)
echo "vout_peak_mv = $&vout_peak_mv"
echo "hd2_db = $&hd2_db"
echo "hd3_db = $&hd3_db"
.endc
.end
