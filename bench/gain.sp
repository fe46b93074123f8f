* gain: differential gain of shoal_analog, sense joined to force at Rx
.include $ROOT/spice/fdccii_core.spice
.include $ROOT/spice/shoal_analog.spice
.param vcm=0.9 fsig=1k rforce=0 force50=0 g20=0
* force50 = 1 measures each frequency again with 50 Ohm in each force line (row gain_force50)
.csparam force50={force50}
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
* a bridge sensor's 1 kOhm a side; 20 mV peak differential in x10, 10 mV in x20 (the linear
* input range halves: the architecture, Second gain setting)
VIP inps 0 dc {vcm} sin({vcm} {10m/(1+g20)} {fsig})
VIN inns 0 dc {vcm} sin({vcm} {-10m/(1+g20)} {fsig})
RSP inps inp 1k
RSN inns inn 1k
* G20 = 1 turns the x20 copies on (the rows ..._x20); HALFP is the clamp test's, low here
VG20 g20 0 {g20*vdd}
VHALFP halfp 0 0
xa vdd 0 inp inn xp xn rxp rxn zp zn ibias en cal g20 halfp d5 d4 d3 d2 d1 d0 lclk comp vctl vctl shoal_analog
* force lines from the X pins to Rx; 1 mOhm stands for none, as ngspice makes 0 Ohm 1e-12 with a warning
RFP xp rxp {max(rforce, 1m)}
RFN xn rxn {max(rforce, 1m)}
xr rxp rxn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
.control
set num_threads=1
if force50 = 1
  set forces = ( 0 50 )
else
  set forces = ( 0 )
end
foreach f 100 1e3 1e4 1e5
  foreach rf $forces
    alterparam fsig=$f
    alterparam rforce=$rf
    reset
    let per = 1/$f
    let tstop = 2*per
    let tmax = per/200
    tran $&tmax $&tstop 0 $&tmax
    let vo = v(zp) - v(zn)
    let vi = v(inps) - v(inns)
* fundamentals over the second period
    let w = 2*pi*$f
    let so = vo*sin(w*time)
    let co = vo*cos(w*time)
    let si = vi*sin(w*time)
    let ci = vi*cos(w*time)
    meas tran aso integ so from=$&per to=$&tstop
    meas tran aco integ co from=$&per to=$&tstop
    meas tran asi integ si from=$&per to=$&tstop
    meas tran aci integ ci from=$&per to=$&tstop
    let gain = sqrt(aso^2 + aco^2)/sqrt(asi^2 + aci^2)
* each force line's gain kept in the const plot at full precision, for the difference
    set run = $curplot
    setplot const
    let gain_{$rf} = {$run}.gain
    destroy $run
  end
  let gain_db = 20*log10(gain_0)
  echo "gain_db = $&gain_db"
  echo "gain_at_{$f}hz_db = $&gain_db"
  if $f = 1e3
    echo "gain_vv = $&gain_0"
  end
  if force50 = 1
    let gain_force50_db = 20*log10(gain_50)
    let gain_force50_delta_db = gain_force50_db - gain_db
    echo "gain_force50_db = $&gain_force50_db"
    echo "gain_force50_delta_db = $&gain_force50_delta_db"
  end
end
.endc
.end
