* noise: input-referred noise density of shoal_analog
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
* a bridge sensor's 1 kOhm a side, noiseless here so that the figure is the amplifier's own
VIP inps 0 dc {vcm} ac 1
VIN inns 0 dc {vcm}
RSP inps inp 1k noisy=0
RSN inns inn 1k noisy=0
* G20 = 1 turns the x20 copies on (the rows ..._x20); HALFP is the clamp test's, low here
VG20 g20 0 {g20*vdd}
VHALFP halfp 0 0
xa vdd 0 inp inn xp xn xp xn zp zn ibias en cal g20 halfp d5 d4 d3 d2 d1 d0 lclk comp vctl vctl shoal_analog
xr xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
.control
set num_threads=1
* VIP alone, so inoise is the differential input noise. No KLU here: it breaks .noise.
noise v(zp,zn) VIP lin 1 10k 10k
setplot noise1
let vn_nv = inoise_spectrum*1e9
let vout_nv = onoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
echo "vout_nv = $&vout_nv"
.endc
.end
