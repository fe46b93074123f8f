* trim_dac: the trim DAC's currents, range and DNL
.param vcm=0.9
.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 ccal=0 chalfp=0 ven=1
VDD vdd 0 {vdd}
* IREFD from the IP's bias_gen; IBIAS from its own source, so that VDD's current is the DAC's and bias_gen's
VIB vib 0 {vdd}
IBIAS vib ibias 10u
VEN en 0 {ven*vdd}
xbias vdd 0 ibias en enb vbn vbnc vbpc irefd bias_gen
VD5 d5 0 {c5*vdd}
VD4 d4 0 {c4*vdd}
VD3 d3 0 {c3*vdd}
VD2 d2 0 {c2*vdd}
VD1 d1 0 {c1*vdd}
VD0 d0 0 {c0*vdd}
VCAL cal 0 {ccal*vdd}
VHALFP halfp 0 {chalfp*vdd}
VXP xp 0 {vcm}
VXN xn 0 {vcm}
xdac vdd 0 d5 d4 d3 d2 d1 d0 cal halfp xp xn irefd trim_dac
* gain_res, to turn the unit current into input-referred volts (unit x Rx at this corner)
xr rxp 0 rzp 0 0 gain_res
VRX rxp 0 0.1
VRZ rzp 0 0
.control
set num_threads=1
* Values are kept in control variables across the reset of each operating point.
* Rx at this corner
op
let tmp = 0.1/(-i(vrx))
set s_rx = "$&tmp"
* full code on XP, CAL = 0
alterparam c5=1
alterparam c4=1
alterparam c3=1
alterparam c2=1
alterparam c1=1
alterparam c0=1
reset
op
let tmp = -i(vxp)
set s_ifs_p = "$&tmp"
let tmp = -i(vxn)
set s_ileak_n = "$&tmp"
* same code, CAL = 1: XN then carries only the half-step cell
alterparam ccal=1
reset
op
let tmp = -i(vxn)
set s_ihalf = "$&tmp"
let tmp = -i(vxp)
set s_ip63c = "$&tmp"
* same, HALFP = 1 (the clamp test): the cell on XP, code 64 at code 63
alterparam chalfp=1
reset
op
let tmp = -i(vxp)
set s_ip63h = "$&tmp"
let tmp = -i(vxn)
set s_in63h = "$&tmp"
alterparam chalfp=0
* output resistance of XP, full code, CAL = 0, X over 0.8 to 1.0 V
alterparam ccal=0
reset
dc vxp 0.8 1.0 0.01
let gp = deriv(-i(vxp))
let tmp = 1/vecmax(gp)
set s_rout_p = "$&tmp"
* code 000000, CAL = 0: all on XN
alterparam c5=0
alterparam c4=0
alterparam c3=0
alterparam c2=0
alterparam c1=0
alterparam c0=0
reset
op
let tmp = -i(vxn)
set s_ifs_n = "$&tmp"
let tmp = -i(vxp)
set s_ip0 = "$&tmp"
dc vxn 0.8 1.0 0.01
let gn = deriv(-i(vxn))
let tmp = 1/vecmax(gn)
set s_rout_n = "$&tmp"
* same code, CAL = 0, HALFP = 1: the cell stays off, XP carries only leakage
alterparam chalfp=1
reset
op
let tmp = -i(vxp)
set s_ip0h = "$&tmp"
alterparam chalfp=0
* code 100000
alterparam c5=1
reset
op
let tmp = -i(vxp)
set s_ip32 = "$&tmp"
* code 011111
alterparam c5=0
alterparam c4=1
alterparam c3=1
alterparam c2=1
alterparam c1=1
alterparam c0=1
reset
op
let tmp = -i(vxp)
set s_ip31 = "$&tmp"
* code 000001 (LSB alone)
alterparam c4=0
alterparam c3=0
alterparam c2=0
alterparam c1=0
reset
op
let tmp = -i(vxp)
set s_ip1 = "$&tmp"
* EN low: IREFD stopped, no current
alterparam ven=0
alterparam c0=0
reset
op
let tmp = -i(vxp) - i(vxn) - i(vdd)
set s_ioff = "$&tmp"
let tmp = -i(vdd)
set s_ioffvdd = "$&tmp"
let rx = $s_rx
let ifs_p = $s_ifs_p
let ileak_n = $s_ileak_n
let ihalf = $s_ihalf
let rout_p = $s_rout_p
let ifs_n = $s_ifs_n
let ip0 = $s_ip0
let rout_n = $s_rout_n
let ip32 = $s_ip32
let ip31 = $s_ip31
let ip1 = $s_ip1
let ioff = $s_ioff
let ip63c = $s_ip63c
let ip63h = $s_ip63h
let in63h = $s_in63h
let ip0h = $s_ip0h
let unit = ifs_p/63
let unit_ua = unit*1e6
let lsb_ua = (ip1 - ip0)*1e6
let step_mv = unit*rx*1e3
let range_mv = 31.5*unit*rx*1e3
let half_ua = ihalf*1e6
let half_off_ua = ileak_n*1e6
let half_shift_lsb = ihalf/(2*unit)
let halfp_shift_lsb = ((ip63h - in63h) - (ip63c - ihalf))/(2*unit)
let halfp_off_ua = ip0h*1e6
let sign_ok = (ip32 - ip0) gt 16*unit
let rout_mohm = rout_p/1e6
if rout_n < rout_p
  let rout_mohm = rout_n/1e6
end
let dnl_lsb = (ip32 - ip31)/unit - 1
let fs_mismatch_pct = 100*(ifs_n - ifs_p)/ifs_p
let full_scale_ua = ifs_p*1e6
let off_na = ioff*1e9
let ioffvdd = $s_ioffvdd
let off_vdd_na = ioffvdd*1e9
let rx_ohm = rx
echo "rx_ohm = $&rx_ohm"
echo "unit_ua = $&unit_ua"
echo "lsb_ua = $&lsb_ua"
echo "full_scale_ua = $&full_scale_ua"
echo "step_mv = $&step_mv"
echo "range_mv = $&range_mv"
echo "half_ua = $&half_ua"
echo "half_off_ua = $&half_off_ua"
echo "half_shift_lsb = $&half_shift_lsb"
echo "halfp_shift_lsb = $&halfp_shift_lsb"
echo "halfp_off_ua = $&halfp_off_ua"
echo "sign_ok = $&sign_ok"
echo "rout_mohm = $&rout_mohm"
echo "dnl_lsb = $&dnl_lsb"
echo "fs_side_mismatch_pct = $&fs_mismatch_pct"
echo "off_na = $&off_na"
echo "off_vdd_na = $&off_vdd_na"
.endc
.end
