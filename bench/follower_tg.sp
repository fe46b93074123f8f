* follower_tg: fdccii_follower input TG on-resistance, block alone
.param vcm=0.9
VDD vdd 0 {vdd}
* biases
IBN vdd vbn 10u
XRN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
IBNC vdd vbnc 10u
XRNC vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
IBPC vbpc 0 10u
XRPC vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
VEN en 0 {vdd}
* CAL from SEL (0 or 1)
VSEL sel 0 0
ECAL cal 0 vol='v(vdd)*v(sel)'
ECALB calb 0 vol='v(vdd)*(1-v(sel))'
* inputs and X at the common mode
VCM cm 0 {vcm}
EIP inp 0 cm 0 1
EIN inn 0 cm 0 1
EXP xp 0 cm 0 1
EXN xn 0 cm 0 1
* X-stage gates one Vsg below VDD, so that every node has an operating point
VGXP gxp 0 {vdd-0.45}
VGXN gxn 0 {vdd-0.45}
XF vdd 0 inp inn cal calb xp xn xp xn gxp gxn vbn vbnc vbpc en fdccii_follower
* test currents into YP and YN
ITY 0 xf.yp 0
ITYN 0 xf.yn 0
.control
set num_threads=1
set ronw = 0
foreach c 0.8 0.9 1.0
  alter @vcm[dc] = $c
  alter @vsel[dc] = 0
  dc ity 0 1u 1u
  let r = (v(xf.yp)[1]-v(xf.yp)[0])/1u
  set r1 = "$&r"
  dc ityn 0 1u 1u
  let r = (v(xf.yn)[1]-v(xf.yn)[0])/1u
  set r2 = "$&r"
  alter @vsel[dc] = 1
  dc ityn 0 1u 1u
  let r = (v(xf.yn)[1]-v(xf.yn)[0])/1u
  set r3 = "$&r"
  echo "case cm $c: tg1 $r1 tg2 $r2 tg3 $r3 ohm"
  foreach s $r1 $r2 $r3
    if $s > $ronw
      set ronw = $s
    end
  end
end
let rk = $ronw/1000
echo "ron_tg_kohm = $&rk"
.endc
.end
