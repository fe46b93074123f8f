* bandwidth: -3 dB differential bandwidth of shoal_analog with 2 pF on each Z output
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
* a bridge sensor's 1 kOhm a side
VIP inps 0 dc {vcm} ac 0.5
VIN inns 0 dc {vcm} ac 0.5 180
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
ac dec 40 1k 1g
let g = vdb(zp,zn)
wrdata bandwidth_ac.txt g
meas ac g0 find g at=1e3
let gm3 = g0 - 3
meas ac f3 when g=$&gm3 fall=1
let f3db_mhz = f3/1e6
let gain_lf_db = g0
echo "f3db_mhz = $&f3db_mhz"
echo "gain_lf_db = $&gain_lf_db"
.endc
.end
