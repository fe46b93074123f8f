* follower_loop: the follower's differential and common-mode loop gains (fdccii_core)
* The loops are broken for AC only at the 0 V sources VXPROBEP/VXPROBEN inside the follower,
* in series between each X node and the gates that sense it (the X pair and the CMFF pairs'
* X side): a gate is a high impedance, so a series injection there reads the loop gain with
* every device at its own DC point. T = -V(X) / V(gate side), taken with the two probes driven
* in antiphase (differential loop) and in phase (common-mode loop).
* Loads: Rx from gain_res between XP and XN, the trim_dac stand-in (9.15 uA and 50 fF a side),
* the user's wiring cwire on each of XP and XN (0, 0.5 and 1 pF; the worst is printed), Rz from
* gain_res, 2 pF on each Z output and an ideal CMFB stand-in on VCTL (diode nfet W=2 L=2 fed
* 5 uA + 45 uS x (Z CM - VDD/2)).
* Figures: pm_dm_deg, ugb_dm_mhz, pm_cm_deg, ugb_cm_mhz (worst phase margin over cwire, with
* the unity-gain frequency of that case).
.include $ROOT/spice/fdccii_core.spice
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
VCM cm 0 {vcm}
VD vd 0 0
EIP inp 0 vol='v(cm)+v(vd)/2'
EIN inn 0 vol='v(cm)-v(vd)/2'
XC vdd 0 inp inn cal calb xp xn zp zn vctl vbn vbnc vbpc en fdccii_core
XR xp xn zp zn 0 gain_res
IDP xp 0 9.15u
IDN xn 0 9.15u
CDP xp 0 50f
CDN xn 0 50f
CWP xp 0 1p
CWN xn 0 1p
CLP zp 0 2p
CLN zn 0 2p
VZC zc 0 {vdd/2}
EZCM zcm 0 vol='(v(zp)+v(zn))/2'
IQ vdd vctl 5u
GQ vdd vctl zcm zc 45u
XQ vctl vctl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
.control
set num_threads=1
set pmdw = 999
set pmcw = 999
set udw = 0
set ucw = 0
foreach cw 0 0.5p 1p
  alter cwp $cw
  alter cwn $cw
  foreach mode 1 0
    alter @v.xc.xf.vxprobep[acmag] = 1
    alter @v.xc.xf.vxproben[acmag] = 1
    if $mode = 1
      alter @v.xc.xf.vxproben[acphase] = 180
      ac dec 50 1e3 3e9
      let t = -(v(xp)-v(xn))/(v(xc.xf.xps)-v(xc.xf.xns))
    else
      alter @v.xc.xf.vxproben[acphase] = 0
      ac dec 50 1e3 3e9
      let t = -(v(xp)+v(xn))/(v(xc.xf.xps)+v(xc.xf.xns))
    end
    let tm = mag(t)
    let tp = cph(t)*180/pi
    let t0 = tm[0]
    let t0db = 20*log10(t0)
    meas ac fu when tm=1 fall=1
    meas ac ph find tp at=fu
    let pm = 180+ph
    let fum = fu/1e6
    echo "case loop $mode (1 dm, 0 cm) cwire $cw: t0_db $&t0db ugb_mhz $&fum pm_deg $&pm"
    if $mode = 1
      if pm < $pmdw
        set pmdw = "$&pm"
        set udw = "$&fum"
      end
    else
      if pm < $pmcw
        set pmcw = "$&pm"
        set ucw = "$&fum"
      end
    end
    destroy all
  end
end
echo "pm_dm_deg = $pmdw"
echo "ugb_dm_mhz = $udw"
echo "pm_cm_deg = $pmcw"
echo "ugb_cm_mhz = $ucw"
.endc
.end
