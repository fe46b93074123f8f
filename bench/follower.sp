* follower: fdccii_follower DC figures: Vx/Vy, rx, least X-branch current, TG on-resistance
* Biases stand in as the bias interface defines them (10 uA into each reference device).
* Rx from gain_res between XP and XN (its Rz pins tied to VSS); the trim_dac stands in as
* ideal sinks on XP and XN: 9.15 uA each (mid-code), or 18.3 uA all on XP (111111) or on XN (000000).
.param vcm=0.9
VDD vdd 0 {vdd}
IBN vdd vbn 10u
XRN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
IBNC vdd vbnc 10u
XRNC vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
IBPC vbpc 0 10u
XRPC vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
VEN en 0 {vdd}
VCAL cal 0 0
VCALB calb 0 {vdd}
* input: common mode vcm (source VCM, so that alter can move it), differential VD
VCM cm 0 {vcm}
VD vd 0 0
EIP inp 0 vol='v(cm)+v(vd)/2'
EIN inn 0 vol='v(cm)-v(vd)/2'
XF vdd 0 inp inn cal calb xp xn gxp gxn vbn vbnc vbpc en fdccii_follower
VAM xp xpr 0
XR xpr xn 0 0 0 gain_res
IDP xp 0 9.15u
IDN xn 0 9.15u
* test currents: ITP into XP, ITN into XN (rx), ITY into YP, ITYN into YN (TG on-resistance)
ITP 0 xp 0
ITN 0 xn 0
.control
save all @m.xf.xmxp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xf.xmxn.msky130_fd_pr__pfet_01v8_lvt[id]
op
print @m.xf.xmxp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xf.xmxn.msky130_fd_pr__pfet_01v8_lvt[id] v(xp) v(xn) v(gxp) v(gxn) v(xf.pl) v(xf.tx) v(xf.ty) v(xf.sxp) v(xf.nxp)
.endc
.end
