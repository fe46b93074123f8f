* z_copy: X-to-Z copy error of z_mirror alone
* GXP, GXN: X-stage diodes at 49 uA; a +-2 mV antiphase step in series with their gates.
* XP, XN at 0.9 V and ZP, ZN at VDD/2 from sources; VCTL from a 5 uA diode; kit-diode biases.
*   copy_err_pct  100 (1 - dI(ZP)/dI(XP)), the worse side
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
* X-stage diodes
IGP gdp 0 49u
XDP gdp gdp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=8
VSP gdp gxp 0
IGN gdn 0 49u
XDN gdn gdn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=8
VSN gdn gxn 0
* X and Z held
VXP xp 0 0.9
VXN xn 0 0.9
VZP zp 0 {vdd/2}
VZN zn 0 {vdd/2}
XDUT vdd 0 gxp gxn xp xn zp zn vctl vbn vbnc vbpc z_mirror
.control
set num_threads=1
op
let xp0 = i(vxp)
let zp0 = i(vzp)
let xn0 = i(vxn)
let zn0 = i(vzn)
alter vsp dc = 0.002
alter vsn dc = -0.002
op
let errp = 100*(1 - (i(vzp)-zp0)/(i(vxp)-xp0))
let errn = 100*(1 - (i(vzn)-zn0)/(i(vxn)-xn0))
echo "copy_err_p_pct = $&errp"
echo "copy_err_n_pct = $&errn"
let worst = abs(errp)
if abs(errn) > worst
  let worst = abs(errn)
end
echo "copy_err_pct = $&worst"
.endc
.end
