* follower: fdccii_follower DC figures: Vx/Vy, rx, least X-branch current, TG on-resistance
* Biases stand in as the bias interface defines them (10 uA into each reference device).
* Rx from gain_res between XP and XN (its Rz pins tied to VSS). The trim_dac stands in as ideal
* sinks on XP and XN: 9.15 uA each (mid-code), 18.3 uA all on XP (111111) or all on XN (000000).
* Figures:
*  vx_vy          differential Vx/Vy at mid-code, +-1 mV about zero input
*  xcm_off_mv     X common mode less Y common mode at zero input, mid-code
*  ibranch_min_ua least X-stage PMOS current over vid = +-30 mV and codes 111111, 000000
*  rx_ohm         worst differential X resistance over the same four cases: the intrinsic
*                 resistance that adds to Rx in the gain (2 rx / Rx). A differential test current
*                 (+i into XP, -i into XN) gives dVxd = i (2 rx || Rx); rx is taken with Rx removed
*                 from that parallel: rx = (z Rx / (Rx - z)) / 2, z = dVxd / i
*  rx_side_ohm    the same with one X driven alone (+-1 uA into XP, then into XN): it includes
*                 the common-mode loop's output resistance, so it is not the gain term
*  ron_tg_kohm    worst on-resistance of the three input TGs over CM 0.8, 0.9 and 1.0 V
*                 (1 uA forced into the Y node through the conducting TG)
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
* input: common mode from VCM, differential from VD
VCM cm 0 {vcm}
VD vd 0 0
EIP inp 0 vol='v(cm)+v(vd)/2'
EIN inn 0 vol='v(cm)-v(vd)/2'
XF vdd 0 inp inn cal calb xp xn gxp gxn vbn vbnc vbpc en fdccii_follower
VAM xp xpr 0
XR xpr xn 0 0 0 gain_res
IDP xp 0 9.15u
IDN xn 0 9.15u
* test currents into XP, XN and the internal Y nodes
ITP 0 xp 0
ITN 0 xn 0
* differential test current: +i into XP, -i into XN (1 uA per volt of VTD)
VTD td 0 0
GTDP 0 xp td 0 1u
GTDN xn 0 td 0 1u
ITY 0 xf.yp 0
ITYN 0 xf.yn 0
.control
set num_threads=1
save all @m.xf.xmxp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xf.xmxn.msky130_fd_pr__pfet_01v8_lvt[id]
* Rx at this corner
alter @vd[dc] = 0.01
op
let rxv = (v(xpr)-v(xn))/i(vam)
set rxs = "$&rxv"
alter @vd[dc] = 0
* Vx/Vy
dc vd -1m 1m 1m
let vxd = v(xp)-v(xn)
let g = (vxd[2]-vxd[0])/2m
echo "vx_vy = $&g"
let xcm = ((v(xp)[1]+v(xn)[1])/2 - v(xf.yp)[1])*1000
echo "xcm_off_mv = $&xcm"
* four full-signal cases: DAC on XP or on XN, vid = -30 or +30 mV
set imin = 1
set rxw = 0
set rsw = 0
foreach dac 1 0
  if $dac = 1
    alter @idp[dc] = 18.3u
    alter @idn[dc] = 0
  else
    alter @idp[dc] = 0
    alter @idn[dc] = 18.3u
  end
  foreach vid -0.03 0.03
    alter @vd[dc] = $vid
    dc itp -1u 1u 1u
    let ibp = @m.xf.xmxp.msky130_fd_pr__pfet_01v8_lvt[id]
    let ibn = @m.xf.xmxn.msky130_fd_pr__pfet_01v8_lvt[id]
    let ip1 = ibp[1]
    let in1 = ibn[1]
    let z = (v(xp)[2]-v(xp)[0])/2u
    let rxp = z*$rxs/($rxs - z)
    set sip = "$&ip1"
    set sin = "$&in1"
    set srp = "$&rxp"
    if ip1 < $imin
      set imin = "$&ip1"
    end
    if in1 < $imin
      set imin = "$&in1"
    end
    if rxp > $rsw
      set rsw = "$&rxp"
    end
    dc itn -1u 1u 1u
    let z = (v(xn)[2]-v(xn)[0])/2u
    let rxn = z*$rxs/($rxs - z)
    set srn = "$&rxn"
    if rxn > $rsw
      set rsw = "$&rxn"
    end
    dc vtd -1 1 1
    let vxd = v(xp)-v(xn)
    let z = (vxd[2]-vxd[0])/2u
    let rxd = z*$rxs/($rxs - z)/2
    if rxd > $rxw
      set rxw = "$&rxd"
    end
    echo "case dac_on_xp=$dac vid=$vid: ixp=$sip ixn=$sin rx=$&rxd rx_side_p=$srp rx_side_n=$srn"
  end
end
let imu = $imin*1e6
echo "ibranch_min_ua = $&imu"
echo "rx_ohm = $rxw"
echo "rx_side_ohm = $rsw"
alter @idp[dc] = 9.15u
alter @idn[dc] = 9.15u
alter @vd[dc] = 0
* TG on-resistance at CM 0.8, 0.9, 1.0 V
set ronw = 0
foreach c 0.8 0.9 1.0
  alter @vcm[dc] = $c
  alter @vcal[dc] = 0
  alter @vcalb[dc] = $&v(vdd)
  dc ity 0 1u 1u
  let r1 = (v(xf.yp)[1]-v(xf.yp)[0])/1u
  set s1 = "$&r1"
  dc ityn 0 1u 1u
  let r2 = (v(xf.yn)[1]-v(xf.yn)[0])/1u
  set s2 = "$&r2"
  alter @vcal[dc] = $&v(vdd)
  alter @vcalb[dc] = 0
  dc ityn 0 1u 1u
  let r3 = (v(xf.yn)[1]-v(xf.yn)[0])/1u
  let r1 = $s1
  let r2 = $s2
  echo "tg at cm=$c: tg1=$s1 tg2=$s2 tg3=$&r3"
  if r1 > $ronw
    set ronw = "$&r1"
  end
  if r2 > $ronw
    set ronw = "$&r2"
  end
  if r3 > $ronw
    set ronw = "$&r3"
  end
end
let rk = $ronw/1000
echo "ron_tg_kohm = $&rk"
.endc
.end
