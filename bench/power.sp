* power: the whole IP from DONE to 5 us after it
.include $ROOT/build/logic/sar_trim.spice
.param dmstep=2m dmsin=0 g20=0 tg1=1 tg2=2 tstep=12u twidth=1 tper=2
.include $ROOT/bench/whole_ip.inc
.include $ROOT/bench/clock_breaks.inc
.control
set num_threads=1
save v(vdd) v(done) i(VDD)
tran 1n 14.5u 0 5n
let vsup = v(vdd)[0]
let half = vsup/2
meas tran tdone when v(done)=$&half rise=1
let t2 = tdone + 5u
if t2 > 14.5u
  echo "power: DONE at $&tdone s, too late for 5 us of running before 14.5 us; no figure"
  quit 1
end
let ivdd = -i(VDD)
meas tran iavg avg ivdd from=$&tdone to=$&t2
let power_mw = 1000*vsup*iavg
echo "power_mw = $&power_mw"
.endc
.end
