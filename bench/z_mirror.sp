* z_mirror: X-to-Z copy error and Z output resistance in shoal_analog
.include $ROOT/spice/fdccii_core.spice
.include $ROOT/spice/shoal_analog.spice
.param vcm=0.9 g20=0
.csparam g20={g20}
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VEN en 0 {vdd}
* CAL and code as the logic leaves them after a calibration at mid-code
VCAL cal 0 0
VLCLK lclk 0 0
VD5 d5 0 {vdd}
VD4 d4 0 0
VD3 d3 0 0
VD2 d2 0 0
VD1 d1 0 0
VD0 d0 0 0
* four DC points as plateaus of one transient on a scale of seconds, where every capacitance has
* settled: (vd, vzd) = (0, -0.3) (-10m, 0) (+10m, 0) (0, +0.3), read at 0.9, 2.9, 4.9 and 6.9 s.
* Workaround: ngspice 45's DC sweep re-solved its second and third points from scratch here
* (gmin stepping, about 1500 iterations each); each transient step continues from the last.
VVD vd 0 pwl(0 0 1 0 2 -10m 3 -10m 4 10m 5 10m 6 0 7 0)
VCM cm 0 {vcm}
EIP inps 0 vol='v(cm)+v(vd)/2'
EIN inns 0 vol='v(cm)-v(vd)/2'
RSP inps inp 1k
RSN inns inn 1k
* G20 = 1 turns the x20 copies on (the rows ..._x20); HALFP is the clamp test's, low here
VG20 g20 0 {g20*vdd}
VHALFP halfp 0 0
xa vdd 0 inp inn xp xn xpr xn zpo zno ibias en cal g20 halfp d5 d4 d3 d2 d1 d0 lclk comp vctl vctl shoal_analog
* ammeters: Rx, and each Z output
VAX xp xpr 0
VAZP zpo zp 0
VAZN zno zn 0
xr xpr xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
* ZP - ZN held at vzd with the common mode left to the CMFB loop: the copy reads the Z current
* into a differential short, and ROUT is each side's, with VCTL from the live cmfb_amp
VZD zp zn pwl(0 -0.3 1 -0.3 2 0 5 0 6 0.3 7 0.3)
.control
set num_threads=1
save i(vax) i(vazp) i(vazn)
tran 0.1 7 0 0.25
let izt = (i(vazp)-i(vazn))/2
let ix = vector(4)
let iz = vector(4)
let k = 0
foreach t 0.9 2.9 4.9 6.9
* a failed meas keeps its old value: start from one that spoils both figures
  let ix_plateau = 1
  let iz_plateau = 1
  meas tran ix_plateau find i(vax) at=$t
  meas tran iz_plateau find izt at=$t
  let ix[k] = ix_plateau
  let iz[k] = iz_plateau
  let k = k + 1
end
* against one copy at x10, two at x20
let ratio = (iz[2]-iz[1])/(ix[2]-ix[1])/(1 + g20)
let ce = (1-ratio)*100
echo "copy_err_pct = $&ce"
* each side moves 0.3 V in antiphase, so the CMFB (common-mode only) leaves VCTL where it was
let ro = -0.3/(iz[3]-iz[0])/1e6
echo "rout_mohm = $&ro"
.endc
.end
