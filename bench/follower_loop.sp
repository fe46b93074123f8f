* follower_loop: the follower's loop gains, on the real blocks, with plain and 50 Ohm force lines
.param vcm=0.9 rforce=0 g20=0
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
RSP cm inp 1k
RSN cm inn 1k
xbias vdd 0 ibias en enb vbn vbnc vbpc irefd bias_gen
xcalb cal 0 0 vdd vdd calb sky130_fd_sc_hd__inv_2
XF vdd 0 inp inn cal calb xp xn xsp xsn gxp gxn vbn vbnc vbpc en fdccii_follower
* G20 = 1 turns the x20 copies on (the rows ..._x20); G20B as shoal_analog makes it
VG20 g20 0 {g20*vdd}
xg20b g20 0 0 vdd vdd g20b sky130_fd_sc_hd__inv_2
XZ vdd 0 gxp gxn xp xn zp zn vctl g20 g20b vbn vbnc vbpc z_mirror
* force lines from the X pins to Rx; 1 mOhm stands for none, as ngspice makes 0 Ohm 1e-12 with a warning
RFP xp rxp {max(rforce, 1m)}
RFN xn rxn {max(rforce, 1m)}
* loop breaks at the X-sense gates, a high impedance, joined to the force lines at Rx
VPRP xsp rxp 0
VPRN xsn rxn 0
xcmfb vdd 0 zp zn vctl vbn en enb cmfb_amp
VHALFP halfp 0 0
xdac vdd 0 d5 d4 d3 d2 d1 d0 cal halfp xp xn irefd trim_dac
xlatch vdd 0 zp zn lclk comp strongarm_latch
XR rxp rxn zp zn 0 gain_res
* user's wiring, at Rx (CW) or at the X pins (CP)
CWP rxp 0 1p
CWN rxn 0 1p
CPP xp 0 0
CPN xn 0 0
CLP zp 0 2p
CLN zn 0 2p
.control
set num_threads=1
set pmdw = 999
set pmcw = 999
set udw = 0
set ucw = 0
set pmdf = 999
set pmcf = 999
set udf = 0
set ucf = 0
* cases: 1 plain force lines; 50 Ohm in each with the wiring at Rx (2) or at the X pins (3)
foreach case 1 2 3
  if $case = 1
    alterparam rforce=0
  else
    alterparam rforce=50
  end
  reset
  foreach cw 0 0.5p 1p
    if $case = 3
      alter cwp 0
      alter cwn 0
      alter cpp $cw
      alter cpn $cw
    else
      alter cwp $cw
      alter cwn $cw
    end
    foreach mode 1 0
      alter @vprp[acmag] = 1
      alter @vprn[acmag] = 1
      if $mode = 1
        alter @vprn[acphase] = 180
        ac dec 50 1e3 3e9
        let t = -(v(rxp)-v(rxn))/(v(xsp)-v(xsn))
      else
        alter @vprn[acphase] = 0
        ac dec 50 1e3 3e9
        let t = -(v(rxp)+v(rxn))/(v(xsp)+v(xsn))
      end
      let tm = mag(t)
      let tp = cph(t)*180/pi
      let t0 = tm[0]
      let t0db = 20*log10(t0)
      meas ac fu when tm=1 fall=1
      meas ac ph find tp at=fu
      let pm = 180+ph
      let fum = fu/1e6
      echo "case $case loop $mode (1 dm, 0 cm) cwire $cw: t0_db $&t0db ugb_mhz $&fum pm_deg $&pm"
      if $case = 1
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
      else
        if $mode = 1
          if pm < $pmdf
            set pmdf = "$&pm"
            set udf = "$&fum"
          end
        else
          if pm < $pmcf
            set pmcf = "$&pm"
            set ucf = "$&fum"
          end
        end
      end
      destroy all
    end
  end
end
echo "pm_dm_deg = $pmdw"
echo "ugb_dm_mhz = $udw"
echo "pm_cm_deg = $pmcw"
echo "ugb_cm_mhz = $ucw"
echo "pm_dm_force50_deg = $pmdf"
echo "ugb_dm_force50_mhz = $udf"
echo "pm_cm_force50_deg = $pmcf"
echo "ugb_cm_force50_mhz = $ucf"
.endc
.end
