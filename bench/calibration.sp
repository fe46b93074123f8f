* calibration: the whole IP from EN rising to a calibrated output
* CLK 2 MHz from a pulse through a kit clock buffer, rising at 0.25 us + k 0.5 us; EN low from
* the start (the IP's reset), through a kit buffer, rising at 1.1 us; the inputs at vcm through
* 1 kOhm a side, zero differential until 15.5 us, then +2 mV for the gain of this same run.
* DONE is due at cycle 17.3 (9.75 us). The offset window (DONE + 1 to 5 us) must end before the
* gain step, so the bench prints no window figure when DONE comes after 10.4 us, and says why.
.include $ROOT/build/logic/sar_trim.spice
.include $ROOT/spice/fdccii_core.spice
.include $ROOT/spice/shoal_analog.spice
.include $ROOT/spice/shoal_trim.spice
.param vcm=0.9
* A time step across a clock edge that failed to converge left a flip-flop's master latch flipped
* (doc/design-notes.md): Gear, and the breakpoints below, with a 5 ns largest step elsewhere
.option reltol=1e-4 vntol=1e-7 method=gear klu
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VCLKS clks 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
VENS ens 0 pwl(0 0 1.1u 0 1.102u {vdd})
* breakpoints every 50 ps from 0.6 to 3.4 ns after each clock edge: no time step crosses an edge
VBREAK break 0 pwl(0n 0 0.6n 0 0.65n 0 0.7n 0 0.75n 0 0.8n 0 0.85n 0 0.9n 0 0.95n 0 1n 0
+ 1.05n 0 1.1n 0 1.15n 0 1.2n 0 1.25n 0 1.3n 0 1.35n 0 1.4n 0 1.45n 0 1.5n 0 1.55n 0 1.6n 0
+ 1.65n 0 1.7n 0 1.75n 0 1.8n 0 1.85n 0 1.9n 0 1.95n 0 2n 0 2.05n 0 2.1n 0 2.15n 0 2.2n 0
+ 2.25n 0 2.3n 0 2.35n 0 2.4n 0 2.45n 0 2.5n 0 2.55n 0 2.6n 0 2.65n 0 2.7n 0 2.75n 0 2.8n 0
+ 2.85n 0 2.9n 0 2.95n 0 3n 0 3.05n 0 3.1n 0 3.15n 0 3.2n 0 3.25n 0 3.3n 0 3.35n 0 3.4n 0
+ 250.6n 0 250.65n 0 250.7n 0 250.75n 0 250.8n 0 250.85n 0 250.9n 0 250.95n 0 251n 0 251.05n 0
+ 251.1n 0 251.15n 0 251.2n 0 251.25n 0 251.3n 0 251.35n 0 251.4n 0 251.45n 0 251.5n 0
+ 251.55n 0 251.6n 0 251.65n 0 251.7n 0 251.75n 0 251.8n 0 251.85n 0 251.9n 0 251.95n 0 252n 0
+ 252.05n 0 252.1n 0 252.15n 0 252.2n 0 252.25n 0 252.3n 0 252.35n 0 252.4n 0 252.45n 0
+ 252.5n 0 252.55n 0 252.6n 0 252.65n 0 252.7n 0 252.75n 0 252.8n 0 252.85n 0 252.9n 0
+ 252.95n 0 253n 0 253.05n 0 253.1n 0 253.15n 0 253.2n 0 253.25n 0 253.3n 0 253.35n 0 253.4n 0
+ 500n 0) r=0 td=0.25u
* the drivers' own supply, so that VDD's current is the IP's
VDDB vddb 0 {vdd}
xclkdrv clks 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_2
xendrv ens 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
VCM cm 0 {vcm}
VDM dm 0 pwl(0 0 15.5u 0 15.501u 2m)
EIP inps cm dm 0 0.5
EIN inns cm dm 0 -0.5
RSP inps inp 1k
RSN inns inn 1k
xdut vdd 0 inp inn xp xn zp zn ibias clk en done trim5 trim4 trim3 trim2 trim1 trim0 shoal_trim
xr xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
.control
set num_threads=1
save v(vdd) v(zp) v(zn) v(done) v(en) v(xdut.cal) v(xdut.lclk) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(VDD)
tran 1n 18.5u 0 5n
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
  echo "calibration: DONE never rose within 18.5 us; no figure"
  quit 1
end
let cal_cycles = (tdone - ten)/500n
echo "cal_cycles = $&cal_cycles"
if tdone > 10.4u
  echo "calibration: DONE at cycle $&cal_cycles, too late for the offset window before the gain step at 15.5 us; no window figure"
  quit 1
end
if tcal < 0
  echo "calibration: CAL never fell; no figure"
  quit 1
end
let cal_to_done_ns = (tdone - tcal)*1e9
echo "cal_to_done_ns = $&cal_to_done_ns"
let vod = v(zp) - v(zn)
let t1 = tdone + 1u
let t2 = tdone + 5u
meas tran vavg1 avg vod from=$&t1 to=$&t2
meas tran vavg2 avg vod from=16.5u to=18.5u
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
let ivdd = -i(VDD)
meas tran iavg avg ivdd from=$&tdone to=$&t2
let power_mw = 1000*vsup*iavg
echo "power_mw = $&power_mw"
.endc
.end
