* follower: the FDCCII follower's DC figures, on the real blocks
.param vcm=0.9 vid=0 g20=0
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
VCM cm 0 {vcm}
VD vd 0 0
EIP inpd 0 vol='v(cm)+v(vd)/2'
EIN innd 0 vol='v(cm)-v(vd)/2'
RSP inpd inp 1k
RSN innd inn 1k
xbias vdd 0 ibias en enb vbn vbnc vbpc irefd bias_gen
xcalb cal 0 0 vdd vdd calb sky130_fd_sc_hd__inv_2
XF vdd 0 inp inn cal calb xp xn xpr xn gxp gxn vbn vbnc vbpc en fdccii_follower
VAMZ vdd vddz 0
* G20 = 1 turns the x20 copies on (the rows ..._x20); G20B as shoal_analog makes it
VG20 g20 0 {g20*vdd}
xg20b g20 0 0 vdd vdd g20b sky130_fd_sc_hd__inv_2
XZ vddz 0 gxp gxn xp xn zp zn vctl g20 g20b vbn vbnc vbpc z_mirror
xcmfb vdd 0 zp zn vctl vbn en enb cmfb_amp
VADP xp xdp 0
VADN xn xdn 0
VHALFP halfp 0 0
xdac vdd 0 d5 d4 d3 d2 d1 d0 cal halfp xdp xdn irefd trim_dac
xlatch vdd 0 zp zn lclk comp strongarm_latch
VAM xp xpr 0
XR xpr xn zp zn 0 gain_res
CLP zp 0 2p
CLN zn 0 2p
* differential test current: +i into XP, -i into XN (1 uA per volt of VTD)
VTD td 0 0
GTDP 0 xp td 0 1u
GTDN xn 0 td 0 1u
* test current into YP, YN
ITY 0 xf.yp 0
ITYN 0 xf.yn 0
.control
set num_threads=1
op
let rxv = (v(xpr)-v(xn))/i(vam)
set rxs = "$&rxv"

* Vx/Vy
dc vd -1m 1m 1m
let vxd = v(xp)-v(xn)
let vyd = v(xf.yp)-v(xf.yn)
let g = (vxd[2]-vxd[0])/(vyd[2]-vyd[0])
echo "vx_vy = $&g"
let xcm = ((v(xp)[1]+v(xn)[1])/2 - (v(xf.yp)[1]+v(xf.yn)[1])/2)*1000
echo "xcm_off_mv = $&xcm"

* full signal, DAC all on XP (111111) or all on XN (000000)
set imin = 1
set rxw = 0
foreach code 63 0
  if $code = 63
    alter @vd4[dc] = $&v(vdd)
    alter @vd3[dc] = $&v(vdd)
    alter @vd2[dc] = $&v(vdd)
    alter @vd1[dc] = $&v(vdd)
    alter @vd0[dc] = $&v(vdd)
  else
    alter @vd5[dc] = 0
    alter @vd4[dc] = 0
    alter @vd3[dc] = 0
    alter @vd2[dc] = 0
    alter @vd1[dc] = 0
    alter @vd0[dc] = 0
  end
  foreach vid -0.03 0.03
    alter @vd[dc] = $vid
    dc vtd -1 1 1
* X-stage currents from the z_mirror's supply and the DAC and Rx ammeters
    let isum = i(vamz)[1]/2
    let idiff = i(vadp)[1] - i(vadn)[1] + 2*i(vam)[1]
    let ixp = (isum + idiff)/2
    let ixn = (isum - idiff)/2
    let vxd = v(xp)-v(xn)
    let z = (vxd[2]-vxd[0])/2u
* Rx taken out of the parallel
    let rxd = z*$rxs/($rxs - z)/2
    echo "case code=$code vid=$vid: ixp $&ixp ixn $&ixn rx $&rxd"
    if ixp < $imin
      set imin = "$&ixp"
    end
    if ixn < $imin
      set imin = "$&ixn"
    end
    if rxd > $rxw
      set rxw = "$&rxd"
    end
  end
end
let imu = $imin*1e6
echo "ibranch_min_ua = $&imu"
echo "rx_ohm = $rxw"
alter @vd5[dc] = $&v(vdd)
alter @vd4[dc] = 0
alter @vd3[dc] = 0
alter @vd2[dc] = 0
alter @vd1[dc] = 0
alter @vd0[dc] = 0
alter @vd[dc] = 0

* TG on-resistance at CM 0.8, 0.9, 1.0 V: the drop across the TG for 1 uA
set ronw = 0
foreach c 0.8 0.9 1.0
  alter @vcm[dc] = $c
  alter @vcal[dc] = 0
  dc ity 0 1u 1u
  let r1 = ((v(xf.yp)[1]-v(xf.yp)[0]) - (v(inp)[1]-v(inp)[0]))/1u
  set s1 = "$&r1"
  dc ityn 0 1u 1u
  let r2 = ((v(xf.yn)[1]-v(xf.yn)[0]) - (v(inn)[1]-v(inn)[0]))/1u
  set s2 = "$&r2"
  alter @vcal[dc] = $&v(vdd)
  dc ityn 0 1u 1u
  let r3 = ((v(xf.yn)[1]-v(xf.yn)[0]) - (v(inp)[1]-v(inp)[0]))/1u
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
