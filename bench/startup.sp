* startup: the analog's start-up from power-down
.include $ROOT/spice/fdccii_core.spice
.include $ROOT/spice/shoal_analog.spice
.param vcm=0.9 g20=0
VDD vdd 0 pwl(0 0 5u {vdd})
VIB vib 0 pwl(0 0 5u {vdd})
IBIAS vib ibias 10u
VDDB vddb 0 pwl(0 0 5u {vdd})
VENS ens 0 pwl(0 0 8u 0 8.002u {vdd} 18u {vdd} 18.002u 0 19u 0 19.002u {vdd})
xendrv ens 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
VCALS cals 0 pwl(0 0 5u {vdd})
xcaldrv cals 0 0 vddb vddb cal sky130_fd_sc_hd__buf_2
VLCLK lclk 0 0
VD5 d5 0 pwl(0 0 5u {vdd})
VD4 d4 0 0
VD3 d3 0 0
VD2 d2 0 0
VD1 d1 0 0
VD0 d0 0 0
VCM cm 0 pwl(0 0 5u {vcm})
RSP cm inp 1k
RSN cm inn 1k
* G20 = 1 turns the x20 copies on (the rows ..._x20); HALFP is the clamp test's, low here
VG20 g20 0 {g20*vdd}
VHALFP halfp 0 0
xa vdd 0 inp inn xp xn xp xn zp zn ibias en cal g20 halfp d5 d4 d3 d2 d1 d0 lclk comp vctl vctl shoal_analog
xr xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
.control
set num_threads=1
save v(vdd) v(en) v(xp) v(xn) v(zp) v(zn)
tran 2n 29u 0 10n
let vh = v(en)[length(v(en))-1]/2
let vddf = v(vdd)[length(v(vdd))-1]
set worst = 0
set bad = 0
* settling to 2 mV of the value 8 to 10 us after each EN rise
foreach start 1 2
  if $start = 1
    meas tran ten when v(en)=$&vh rise=1
    let tfa = 16u
    let tfb = 18u
  else
    meas tran ten when v(en)=$&vh rise=2
    let tfa = 27u
    let tfb = 29u
  end
  foreach node xp xn zp zn
    meas tran vf avg v($node) from=$&tfa to=$&tfb
    let err = abs(v($node) - vf)
    meas tran eend max err from=$&tfa to=$&tfb
    if eend > 2m
      echo "startup: $node not within 2 mV of its final value 8 us after EN rise $start"
      set bad = 1
    end
    let tout = ten
    meas tran tout when err=2m cross=LAST from=$&ten to=$&tfa
    let ts = (tout - ten)*1e6
    echo "case start $start $node: settle_us $&ts final_v $&vf"
* extremes from EN rise until settled; a measure that fails leaves values that fail
    let lo = -99
    let hi = 99
    meas tran lo min v($node) from=$&ten to=$&tfa
    meas tran hi max v($node) from=$&ten to=$&tfa
    let over = hi - vddf
    echo "{$node}_vmin = $&lo"
    echo "{$node}_vmax_over_vdd = $&over"
    if ts > $worst
      set worst = "$&ts"
    end
  end
end
if $bad = 1
  echo "startup: a node never settled; no figure"
  quit 1
end
echo "settle_us = $worst"
.endc
.end
