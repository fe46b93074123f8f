* cmfb_loop: loop gain of the common-mode feedback that holds ZP and ZN at VDD/2 (the
* specification, Binding rows, cmfb_pm; the architecture, Budgets, CMFB loop; design review
* R10). shoal_analog with 2 pF on each Z output, gain_res placed, CAL = 0, LCLK = 0, code
* 100000, inputs at vcm. The loop is broken for AC only by a series injection on the 0 V
* source VCTLPROBE inside shoal_analog, from the cmfb_amp's VCTL diode (low impedance) to the
* z_mirror's control gates (high impedance), so the DC point stays as in the product.
* T(f) = -V(vctl side) / V(z_mirror side); pm_deg = 180 + phase(T) where |T| = 1.
* zcm_err_mv: Z common mode against VDD/2 at the DC point.
.include $ROOT/spice/fdccii_core.spice
.include $ROOT/spice/shoal_analog.spice
.param vcm=0.9
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VEN en 0 {vdd}
VCAL cal 0 0
VLCLK lclk 0 0
VD5 d5 0 {vdd}
VD4 d4 0 0
VD3 d3 0 0
VD2 d2 0 0
VD1 d1 0 0
VD0 d0 0 0
VIP inps 0 {vcm}
VIN inns 0 {vcm}
RSP inps inp 1k
RSN inns inn 1k
xa vdd 0 inp inn xp xn zp zn ibias en cal d5 d4 d3 d2 d1 d0 lclk comp shoal_analog
xr xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
.control
set num_threads=1
op
let zcm_err_mv = 1000*((v(zp) + v(zn))/2 - v(vdd)/2)
echo "zcm_err_mv = $&zcm_err_mv"
alter @v.xa.vctlprobe[acmag] = 1
ac dec 50 1k 1g
let tl = -v(xa.vctl)/v(xa.vctlz)
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac dc_gain_db find tdb at=1e3
echo "dc_gain_db = $&dc_gain_db"
let ugb = -1
meas ac ugb when tdb=0 fall=1
if ugb < 0
  echo "cmfb_loop: the loop gain never falls through 0 dB, so there is no phase margin to print"
else
  meas ac phu find tph at=$&ugb
  let ugb_mhz = ugb/1e6
  let pm_deg = 180 + phu
  echo "ugb_mhz = $&ugb_mhz"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
