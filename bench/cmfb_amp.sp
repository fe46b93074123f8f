* cmfb_amp bench, in the IP's own CMFB loop
.include $ROOT/spice/fdccii_core.spice
.param vcm=0.9 g20=0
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
VCM cm 0 {vcm}
RSP cm inp 1k
RSN cm inn 1k
* shoal_analog written out, for an ammeter on the leaf's supply
xbias vdd 0 ibias en enb vbn vbnc vbpc irefd bias_gen
xcalb cal 0 0 vdd vdd calb sky130_fd_sc_hd__inv_2
* G20 = 1 turns the x20 copies on (the rows ..._x20); G20B as shoal_analog makes it
VG20 g20 0 {g20*vdd}
xg20b g20 0 0 vdd vdd g20b sky130_fd_sc_hd__inv_2
xcore vdd 0 inp inn cal calb xp xn xp xn zp zn vctlz g20 g20b vbn vbnc vbpc en fdccii_core
VAM vdd vddc 0
xcmfb vddc 0 zp zn vctl vbn en enb cmfb_amp
* VCTLPROBE swept -60 to +60 mV as a transient on a scale of seconds (0 V at 7 s). Workaround:
* ngspice 45's DC sweep solved every point of this deck from scratch (gmin stepping).
VCTLPROBE vctlz vctl pwl(0 -0.06 1 -0.06 13 0.06)
VHALFP halfp 0 0
xdac vdd 0 d5 d4 d3 d2 d1 d0 cal halfp xp xn irefd trim_dac
xlatch vdd 0 zp zn lclk comp strongarm_latch
XR xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
.control
set num_threads=1
* the VCTL current is the leaf's VCTL diode's (the z_mirror's control sinks are its copies)
save v(vdd) v(zp) v(zn) v(xcmfb.vref) i(vam) @m.xcmfb.xmnv.msky130_fd_pr__nfet_01v8[id]
tran 0.1 13 0 0.25
let ictl = @m.xcmfb.xmnv.msky130_fd_pr__nfet_01v8[id]
let zcm = (v(zp)+v(zn))/2
* a failed meas keeps its old value: start from ones that spoil the figures
let vbal = 1
let gmz = 1
let vref = 1
let ic0 = 1
let idd = 1
meas tran vbal find zcm when ictl=5u
let gcm = deriv(ictl)/deriv(zcm)
meas tran gmz find gcm when ictl=5u
meas tran vref find v(xcmfb.vref) at=7
meas tran ic0 find ictl at=7
meas tran idd find i(vam) at=7
let vbal_err_mv = (vbal - v(vdd)[0]/2)*1e3
let gm_cm_us = gmz*1e6
let vref_err_mv = (vref - v(vdd)[0]/2)*1e3
let ictl_loop_ua = ic0*1e6
let idd_ua = idd*1e6
set svref = "$&vref_err_mv"
set sictl = "$&ictl_loop_ua"
set sidd = "$&idd_ua"
set sbal = "$&vbal_err_mv"
set sgm = "$&gm_cm_us"
* EN low: bias_gen stops VBN and drives ENB high
alter @ven[dc] = 0
op
let idd_off_ua = i(vam)*1e6
echo "vbal_err_mv = $sbal"
echo "gm_cm_us = $sgm"
echo "vref_err_mv = $svref"
echo "ictl_loop_ua = $sictl"
echo "idd_ua = $sidd"
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
