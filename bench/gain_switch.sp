* gain_switch: the whole IP calibrated at x10, GAIN raised while DONE = 1, then lowered again;
* each mode's offset and gain after its calibration (the logic under d_cosim)
.include $ROOT/bench/sar_trim_cosim.spice
* GAIN edges at 13.1 and 28.1 us, clear of the clock's edges (every 0.25 us from 0.25 us);
* a 2 mV step of 1.5 us in each mode, at 11, 26 and 41 us, after each mode's DONE
.param dmstep=2m dmsin=0 g20=0 tg1=13.1u tg2=28.1u tstep=11u twidth=1.5u tper=15u
.include $ROOT/bench/whole_ip.inc
.control
set num_threads=1
save v(vdd) v(zp) v(zn) v(done) v(gain) v(xdut.g20) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n 42.6u 0 10n
let vsup = v(vdd)[0]
let half = vsup/2
let vod = v(zp) - v(zn)
* DONE's rises: the first calibration, then one after each GAIN edge
let td1 = -1
let td2 = -1
let td3 = -1
meas tran td1 when v(done)=$&half rise=1
meas tran td2 when v(done)=$&half rise=2
meas tran td3 when v(done)=$&half rise=3
if td3 < 0
  echo "gain_switch: DONE rose fewer than three times within 42.6 us; no figure"
  quit 1
end
let tg1 = 13.1u
let tg2 = 28.1u
if (td1 > 10.9u) or (td2 < tg1) or (td2 > 25.9u) or (td3 < tg2) or (td3 > 40.9u)
  echo "gain_switch: DONE at $&td1, $&td2, $&td3 s, outside the windows before each step; no figure"
  quit 1
end
* cycles of the 2 MHz clock from each GAIN edge to DONE
let done_cycles_x20 = (td2 - tg1)/500n
let done_cycles_x10 = (td3 - tg2)/500n
echo "done_cycles = $&done_cycles_x20"
echo "done_cycles = $&done_cycles_x10"
* DONE from 20 ns after each GAIN edge until 20 ns before it rises again: low at once (the pin
* is gated by GAIN = G20) and no pulse at the restart
let a1 = tg1 + 20n
let b1 = td2 - 20n
let a2 = tg2 + 20n
let b2 = td3 - 20n
meas tran dmax1 max v(done) from=$&a1 to=$&b1
meas tran dmax2 max v(done) from=$&a2 to=$&b2
echo "done_low_v = $&dmax1"
echo "done_low_v = $&dmax2"
* each mode: the offset over dm = 0 from 0.5 us after DONE to the step, the gain from the last
* 0.9 us of the step against that
let k = 0
foreach mode x10 x20 back
  if k = 0
    let tdn = td1
  end
  if k = 1
    let tdn = td2
  end
  if k = 2
    let tdn = td3
  end
  let ts = 11u + 15u*k
  let o1 = tdn + 0.5u
  let o2 = ts - 0.1u
  let s1 = ts + 0.6u
  let s2 = ts + 1.5u
  meas tran vz avg vod from=$&o1 to=$&o2
  meas tran vs avg vod from=$&s1 to=$&s2
  let g = (vs - vz)/2m
  if g < 5
    echo "gain_switch: gain $&g in mode $mode, no amplifier to refer the offset to; no figure"
    quit 1
  end
  let gdb = 20*log10(g)
  let off = 1000*vz/g
  echo "gain_{$mode}_db = $&gdb"
  echo "offset_mv = $&off"
  let k = k + 1
end
.endc
.end
