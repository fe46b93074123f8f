* distortion_ip: the whole IP after its own calibration (logic under d_cosim), then 20 mV peak
* differential at 10 kHz from 12 us: second and third harmonic of ZP - ZN over two whole periods
* after one period of settling. Outside CI: make distortion-ip (results in doc/records/).
.include $ROOT/bench/sar_trim_cosim.spice
.param dmstep=0 dmsin=20m g20=0 tg1=1 tg2=2 tstep=12u twidth=1 tper=2
.include $ROOT/bench/whole_ip.inc
.control
set num_threads=1
save v(vdd) v(zp) v(zn) v(done) v(en) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* 50 ns steps at most: 2000 a period, as the distortion bench
tran 1n 312u 0 50n
let half = v(vdd)[0]/2
let tdone = -1
meas tran tdone when v(done)=$&half rise=1
if tdone < 0
  echo "distortion_ip: DONE never rose; no figure"
  quit 1
end
if tdone > 11u
  echo "distortion_ip: DONE after 11 us, within the sine's first period; no figure"
  quit 1
end
* the code that the search left, read at 11.5 us
let ti = 11.5u
let code = 0
foreach b 5 4 3 2 1 0
  meas tran vb find v(trim$b) at=$&ti
  if vb > half
    let code = code + 2^$b
  end
end
echo "trim_code = $&code"
let vo = v(zp) - v(zn)
let wf = 2*pi*10e3
let ph = time - 12u
let s1 = vo*sin(wf*ph)
let c1 = vo*cos(wf*ph)
let s2 = vo*sin(2*wf*ph)
let c2 = vo*cos(2*wf*ph)
let s3 = vo*sin(3*wf*ph)
let c3 = vo*cos(3*wf*ph)
meas tran as1 integ s1 from=112u to=312u
meas tran ac1 integ c1 from=112u to=312u
meas tran as2 integ s2 from=112u to=312u
meas tran ac2 integ c2 from=112u to=312u
meas tran as3 integ s3 from=112u to=312u
meas tran ac3 integ c3 from=112u to=312u
let a1 = sqrt(as1^2 + ac1^2)
let vout_peak_mv = a1/100u*1e3
let hd2_db = 20*log10(sqrt(as2^2 + ac2^2)/a1)
let hd3_db = 20*log10(sqrt(as3^2 + ac3^2)/a1)
echo "vout_peak_mv = $&vout_peak_mv"
echo "hd2_db = $&hd2_db"
echo "hd3_db = $&hd3_db"
.endc
.end
