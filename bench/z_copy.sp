* z_copy: X-to-Z copy error of z_mirror alone
.param g20=0
VDD vdd 0 {vdd}
* biases
IBN vdd vbn 10u
XRN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
IBNC vdd vbnc 10u
XRNC vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
IBPC vbpc 0 10u
XRPC vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
IQ vdd vctl 5u
XQ vctl vctl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
* X-stage diodes (MXP's size), the step in series with their gates (GXP down, GXN up)
VSTEP step 0 0
IGP gdp 0 49u
XDP gdp gdp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.9 W=34 nf=8
ESP gdp gxp step 0 1
IGN gdn 0 49u
XDN gdn gdn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.9 W=34 nf=8
ESN gxn gdn step 0 1
* X and Z held
VXP xp 0 0.9
VXN xn 0 0.9
VZP zp 0 {vdd/2}
VZN zn 0 {vdd/2}
* G20 = 1 turns the x20 copies on; G20B its complement (the cell alone: sources, no inverter)
VG20 g20 0 {g20*vdd}
VG20B g20b 0 {(1-g20)*vdd}
XDUT vdd 0 gxp gxn xp xn zp zn vctl g20 g20b vbn vbnc vbpc z_mirror
.control
set num_threads=1
dc vstep -0.002 0.002 0.004
let errp = 100*(1 - (i(vzp)[1]-i(vzp)[0])/(i(vxp)[1]-i(vxp)[0]))
let errn = 100*(1 - (i(vzn)[1]-i(vzn)[0])/(i(vxn)[1]-i(vxn)[0]))
echo "copy_err_p_pct = $&errp"
echo "copy_err_n_pct = $&errn"
let worst = abs(errp)
if abs(errn) > worst
  let worst = abs(errn)
end
echo "copy_err_pct = $&worst"
.endc
.end
