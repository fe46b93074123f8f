* cmfb_loop: loop gain of the common-mode feedback, by Middlebrook's double injection at the
* break between VCTL (cmfb_amp's output) and VCTLZ (the remover gates): the voltage ratio alone
* reads the loop gain only where the load side's impedance far exceeds the driver's, which the
* gates' capacitance on VCTLZ does not give near the crossover
.include $ROOT/spice/fdccii_core.spice
.include $ROOT/spice/shoal_analog.spice
.param vcm=0.9 g20=0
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
* G20 = 1 turns the x20 copies on (the rows ..._x20); HALFP is the clamp test's, low here
VG20 g20 0 {g20*vdd}
VHALFP halfp 0 0
xa vdd 0 inp inn xp xn xp xn zp zn ibias en cal g20 halfp d5 d4 d3 d2 d1 d0 lclk comp vctl vctlz shoal_analog
* the loop's break, a wire at DC; IINJ injects the second run's current into VCTLZ
VBREAK vctlz vctl 0
IINJ 0 vctlz 0
xr xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
.control
set num_threads=1
op
let zcm_err_mv = 1000*((v(zp) + v(zn))/2 - v(vdd)/2)
echo "zcm_err_mv = $&zcm_err_mv"
* loop broken for AC only at VBREAK and IINJ, so the DC point is the product's
* run 1, voltage injection: Tv = -v(vctl)/v(vctlz)
alter @vbreak[acmag] = 1
alter @iinj[acmag] = 0
ac dec 50 1k 1g
let tv = -v(vctl)/v(vctlz)
* run 2, current injection with VBREAK at zero: i(vbreak) flows from VCTLZ into cmfb_amp's
* output, the rest of the 1 A into the remover gates; Ti is their ratio, signed as a loop gain
alter @vbreak[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1k 1g
let ti = i(vbreak)/(1 - i(vbreak))
* T = (Tv Ti - 1)/(Tv + Ti + 2), independent of the impedances at the break
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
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
