* sat: the whole IP's clamp test on transistors. A bench current IXP/2 into pin XP and IXP/2 out of
* pin XN (IXP differential) puts the null at code 32 + IXP/(2 units); the trim range ends at codes
* 0 and 64 (code 63 with HALFP), so +-63 units is half a step inside and +-65 units half a step
* beyond (the architecture, Calibration sequence). The unit is 0.2813 uA at tt (bench trim_dac).
* The current is split between the pins because 18 uA into XP alone carries 9 uA of common mode
* a side into the Z copies, beyond the 5 uA that VCTL trims: Z's common mode then leaves its range
* and the search fails (doc/design-notes.md, Benches: the clamp test's current).
.include $ROOT/bench/sar_trim_cosim.spice
.param dmstep=0 dmsin=0 g20=0 tg1=1 tg2=2 tstep=12u twidth=1 tper=2 ixp=0
.include $ROOT/bench/whole_ip.inc
IXP 0 xp {ixp/2}
IXN xn 0 {ixp/2}
.control
set num_threads=1
save v(vdd) v(done) v(sat) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n 10.5u 0 10n
let vsup = v(vdd)[0]
let half = vsup/2
let tdone = -1
meas tran tdone when v(done)=$&half rise=1
if tdone < 0
  echo "sat: DONE never rose within 10.5 us; no figure"
  quit 1
end
let t1 = tdone + 0.2u
meas tran vsat find v(sat) at=$&t1
meas tran b5 find v(trim5) at=$&t1
meas tran b4 find v(trim4) at=$&t1
meas tran b3 find v(trim3) at=$&t1
meas tran b2 find v(trim2) at=$&t1
meas tran b1 find v(trim1) at=$&t1
meas tran b0 find v(trim0) at=$&t1
let trim_code = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let sat = vsat gt half
echo "trim_code = $&trim_code"
echo "sat = $&sat"
.endc
.end
