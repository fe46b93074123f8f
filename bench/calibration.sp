* calibration: the whole IP from EN to a calibrated output, the logic under d_cosim: the offset
* over DONE + 0.5 to 1.5 us, then a 2 mV step at 11 us for the gain that refers it to the input
.include $ROOT/bench/sar_trim_cosim.spice
.param dmstep=2m dmsin=0 g20=0 tg1=1 tg2=2 tstep=11u twidth=1 tper=2
.include $ROOT/bench/whole_ip.inc
.control
set num_threads=1
save v(vdd) v(zp) v(zn) v(done) v(en) v(xdut.cal) v(xdut.lclk) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n 12.5u 0 10n
wrdata calibration_tran.txt v(zp) v(zn) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(xdut.cal) v(xdut.lclk)
let vsup = v(vdd)[0]
let half = vsup/2
let ten = -1
let tdone = -1
let tcal = -1
let tstrobe = -1
meas tran ten when v(en)=$&half rise=1
meas tran tdone when v(done)=$&half rise=1
meas tran tcal when v(xdut.cal)=$&half fall=1
meas tran tstrobe when v(xdut.lclk)=$&half rise=1
if tdone < 0
  echo "calibration: DONE never rose within 12.5 us; no figure"
  quit 1
end
let cal_cycles = (tdone - ten)/500n
echo "cal_cycles = $&cal_cycles"
if tdone > 9.4u
  echo "calibration: DONE at cycle $&cal_cycles, too late for the offset window before the gain step at 11 us; no window figure"
  quit 1
end
if tcal < 0
  echo "calibration: CAL never fell; no figure"
  quit 1
end
let cal_to_done_ns = (tdone - tcal)*1e9
echo "cal_to_done_ns = $&cal_to_done_ns"
let vod = v(zp) - v(zn)
let t1 = tdone + 0.5u
let t2 = tdone + 1.5u
meas tran vavg1 avg vod from=$&t1 to=$&t2
meas tran vavg2 avg vod from=11.6u to=12.5u
let gain_run = (vavg2 - vavg1)/2m
echo "gain_run = $&gain_run"
if gain_run < 5
  echo "calibration: gain $&gain_run in this run, no amplifier to refer the offset to; no offset figure"
  quit 1
end
if tstrobe < 0
  echo "calibration: LCLK never rose; no offset_before figure"
  quit 1
end
let tbefore = tstrobe - 2n
meas tran vbefore find vod at=$&tbefore
let offset_before_mv = 1000*vbefore/gain_run
let offset_after_mv = 1000*vavg1/gain_run
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
meas tran b5 find v(trim5) at=$&t1
meas tran b4 find v(trim4) at=$&t1
meas tran b3 find v(trim3) at=$&t1
meas tran b2 find v(trim2) at=$&t1
meas tran b1 find v(trim1) at=$&t1
meas tran b0 find v(trim0) at=$&t1
let trim_code = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
echo "trim_code = $&trim_code"
.endc
.end
