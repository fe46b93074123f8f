* bias_gen bench
.include $ROOT/spice/fdccii_core.spice
* EN low for 2 us with IBIAS forced
.param ten=2u g20=0
* Gear with reltol 1e-4. The trapezoidal rule stopped on a too small step just after EN rose
* (ss, 85 C), and so did Gear at the default reltol (tt, 85 C, merged extraction).
.option method=gear reltol=1e-4
VDD vdd 0 {vdd}
* leaf supply ammeter, IBIAS outside it
VAM vdd vddl 0
IB vdd ibias 10u
VENS ens 0 PWL(0 0 {ten} 0 {ten+1n} {vdd})
VDDB vddb 0 {vdd}
xendrv ens 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
X1 vddl 0 ibias en enb vbn vbnc vbpc irefd bias_gen
* loads as in shoal_analog
VCAL cal 0 0
VLCLK lclk 0 0
VD5 d5 0 {vdd}
VD4 d4 0 0
VCM cm 0 0.9
RSP cm inp 1k
RSN cm inn 1k
xcalb cal 0 0 vdd vdd calb sky130_fd_sc_hd__inv_2
* G20 = 1 turns the x20 copies on (the rows ..._x20); G20B as shoal_analog makes it
VG20 g20 0 {g20*vdd}
xg20b g20 0 0 vdd vdd g20b sky130_fd_sc_hd__inv_2
xcore vdd 0 inp inn cal calb xp xn xp xn zp zn vctl g20 g20b vbn vbnc vbpc en fdccii_core
xcmfb vdd 0 zp zn vctl vbn en enb cmfb_amp
* IREFD into the trim_dac, behind an ammeter
VIR irefd ird 0
VHALFP halfp 0 0
xdac vdd 0 d5 d4 d4 d4 d4 d4 cal halfp xp xn ird trim_dac
xlatch vdd 0 zp zn lclk comp strongarm_latch
XR xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
* reference diodes of the interface
IRN vdd rnc 10u
XRN rnc rnc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
IRP rpc 0 10u
XRP rpc rpc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
.control
save v(vdd) v(ibias) v(vbn) v(vbnc) v(vbpc) v(enb) v(rnc) v(rpc) i(vam) i(vir)
tran 1n 8u 0 1n
meas tran vdv find v(vdd) at=7.9u
meas tran vpin find v(ibias) at=1.9u
meas tran ioff avg i(vam) from=1.5u to=1.9u
meas tran vbnf find v(vbn) at=7.9u
meas tran vbncf find v(vbnc) at=7.9u
meas tran vbpcf find v(vbpc) at=7.9u
meas tran vrn find v(rnc) at=7.9u
meas tran vrp find v(rpc) at=7.9u
meas tran iref avg i(vir) from=7u to=7.9u
meas tran ion avg i(vam) from=7u to=7.9u
* settling to +-1 % after EN
let outn = abs(v(vbn) - vbnf) gt 0.01*vbnf
let tsn = vecmax(time*outn) - 2u
let outc = abs(v(vbnc) - vbncf) gt 0.01*vbncf
let tsc = vecmax(time*outc) - 2u
let outp = abs(v(vbpc) - vbpcf) gt 0.01*(vdv - vbpcf)
let tsp = vecmax(time*outp) - 2u
let ts_all = max(tsn, max(tsc, tsp))
let irefd_ua = iref*1e6
let idd_off_ua = ioff*1e6
let itot_ua = ion*1e6 + 10
let vbnc_err_mv = (vbncf - vrn)*1e3
let vbpc_err_mv = (vbpcf - vrp)*1e3
let t_settle_us = tsn*1e6
let t_settle_all_us = ts_all*1e6
echo "vbn_v = $&vbnf"
echo "vbnc_v = $&vbncf"
echo "vbpc_v = $&vbpcf"
echo "irefd_ua = $&irefd_ua"
echo "ibias_pin_off_v = $&vpin"
echo "idd_off_ua = $&idd_off_ua"
echo "t_settle_us = $&t_settle_us"
echo "t_settle_all_us = $&t_settle_all_us"
echo "vbnc_err_mv = $&vbnc_err_mv"
echo "vbpc_err_mv = $&vbpc_err_mv"
echo "itot_ua = $&itot_ua"
.endc
.end
