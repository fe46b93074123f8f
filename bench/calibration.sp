* calibration: the whole IP, shoal_trim with its logic at transistor level, from EN rising to a
* calibrated output (the specification, Binding rows, offset_after_cal and cal_time, power; the
* architecture, Calibration sequence and Benches). CLK 2 MHz, 50 %, rising at 0.25 us + k 0.5 us;
* EN low from the start (the IP's reset: design review R4), rising at 1.1 us; inputs at vcm
* with zero differential input until 15.5 us, then +2 mV for the gain of this same run;
* gain_res placed, 2 pF on each Z output, IBIAS 10 uA from VDD.
* Figures:
*   cal_cycles        EN rise to DONE rise, in clock cycles
*   cal_to_done_ns    CAL falling to DONE rising (design review R6: one cycle)
*   offset_before_mv  V(ZP) - V(ZN) at the end of the settle (cycle 10, code 100000, half-unit
*                     cell on) over the gain
*   offset_after_mv   V(ZP) - V(ZN) averaged over 1 to 5 us after DONE, over the gain
*   gain_run          (avg over 16.5..18.5 us - avg over 1..5 us after DONE) / 2 mV
*   trim_code         TRIM5..TRIM0 1 us after DONE, as a number 0..63
*   power_mw          VDD times the supply current averaged over the 5 us after DONE, clock
*                     running, IBIAS's 10 uA included (the specification, Binding rows, power)
.include $ROOT/build/logic/sar_trim.spice
.include $ROOT/spice/fdccii_core.spice
.include $ROOT/spice/shoal_analog.spice
.include $ROOT/spice/shoal_trim.spice
.param vcm=0.9
* The sky130 flip-flops miss captures at the default tolerances (seen in logic_tran at ff); at
* ff with mismatch the trapezoidal rule still stepped the cycle counter by 3 from odd counts, or
* stopped on "timestep too small" at the first clock edge, at a 1 ns and at a 0.25 ns largest
* step; Gear integration at 1 ns counted right on the same seeds.
.option reltol=1e-4 vntol=1e-7 method=gear
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VCLK clk 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
VEN en 0 pwl(0 0 1.1u 0 1.101u {vdd})
VCM cm 0 {vcm}
VDM dm 0 pwl(0 0 15.5u 0 15.501u 2m)
EIP inp cm dm 0 0.5
EIN inn cm dm 0 -0.5
xdut vdd 0 inp inn xp xn zp zn ibias clk en done trim5 trim4 trim3 trim2 trim1 trim0 shoal_trim
xr xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
.control
set num_threads=1
save v(vdd) v(zp) v(zn) v(done) v(en) v(xdut.cal) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(VDD) v(clk)
tran 1n 18.5u 0 1n
let vsup = v(vdd)[0]
let half = vsup/2
meas tran ten when v(en)=$&half rise=1
meas tran tdone when v(done)=$&half rise=1
meas tran tcal when v(xdut.cal)=$&half fall=1
let cal_cycles = (tdone - ten)/500n
let cal_to_done_ns = (tdone - tcal)*1e9
echo "cal_cycles = $&cal_cycles"
echo "cal_to_done_ns = $&cal_to_done_ns"
let vod = v(zp) - v(zn)
let t1 = tdone + 1u
let t2 = tdone + 5u
meas tran vavg1 avg vod from=$&t1 to=$&t2
meas tran vavg2 avg vod from=16.5u to=18.5u
let gain_run = (vavg2 - vavg1)/2m
echo "gain_run = $&gain_run"
meas tran vbefore find vod at=6.24u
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
let ivdd = -i(VDD)
meas tran iavg avg ivdd from=$&tdone to=$&t2
let power_mw = 1000*vsup*iavg
echo "power_mw = $&power_mw"
.endc
.end
