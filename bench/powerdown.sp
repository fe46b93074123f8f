* powerdown: the IP with EN low and with a stopped clock
.include $ROOT/build/logic/sar_trim.spice
.include $ROOT/spice/fdccii_core.spice
.include $ROOT/spice/shoal_analog.spice
.include $ROOT/spice/shoal_trim.spice
.param vcm=0.9 g20=0
* the whole-IP transient of the calibration bench (tolerances, Gear, KLU)
.option reltol=1e-4 vntol=1e-7 method=gear klu
VDD vdd 0 pwl(0 0 10u {vdd})
* IBIAS from its own supply, so that VDD's current is the IP's alone
VIB vib 0 pwl(0 0 10u {vdd})
IBIAS vib ibias 10u
VCLK clks 0 pwl(0 0 12u 0 12.002u {vdd} 12.25u {vdd} 12.252u 0 12.5u 0 12.502u {vdd} 12.75u {vdd} 12.752u 0
+ 13u 0 13.002u {vdd} 13.25u {vdd} 13.252u 0 13.5u 0 13.502u {vdd} 13.75u {vdd} 13.752u 0
+ 14u 0 14.002u {vdd} 14.25u {vdd} 14.252u 0 14.5u 0 14.502u {vdd} 14.75u {vdd} 14.752u 0
+ 15u 0 15.002u {vdd} 15.25u {vdd} 15.252u 0 15.5u 0 15.502u {vdd} 15.75u {vdd} 15.752u 0
+ 16u 0 16.002u {vdd} 16.25u {vdd} 16.252u 0 16.5u 0 16.502u {vdd} 16.75u {vdd} 16.752u 0
+ 17u 0 17.002u {vdd} 17.25u {vdd} 17.252u 0 17.5u 0 17.502u {vdd} 17.75u {vdd} 17.752u 0
+ 18u 0 18.002u {vdd} 18.25u {vdd} 18.252u 0 18.5u 0 18.502u {vdd} 18.75u {vdd} 18.752u 0
+ 19u 0 19.002u {vdd} 19.25u {vdd} 19.252u 0 19.5u 0 19.502u {vdd} 19.75u {vdd} 19.752u 0)
VEN ens 0 pwl(0 0 21u 0 21.002u {vdd} 26u {vdd} 26.002u 0)
* CLK and EN through kit buffers on the bench's own supply
xclkdrv clks 0 0 vib vib clk sky130_fd_sc_hd__clkbuf_2
xendrv ens 0 0 vib vib en sky130_fd_sc_hd__buf_2
VIP inps 0 pwl(0 0 10u {vcm})
VIN inns 0 pwl(0 0 10u {vcm})
RSP inps inp 1k
RSN inns inn 1k
* GAIN low (x10), or high with VDD (g20 = 1: EN low must still hold G20 low, design review Z5)
VGAIN gain 0 pwl(0 0 10u {g20*vdd})
xdut vdd 0 inp inn xp xn xp xn zp zn ibias clk en gain done sat trim5 trim4 trim3 trim2 trim1 trim0 shoal_trim
xr xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
.control
set num_threads=1
save v(vdd) v(done) v(ibias) i(VDD)
tran 5n 30u 0 20n
let ivdd = -i(VDD)
meas tran ioff avg ivdd from=16u to=20u
let idd_off_ua = ioff*1e6
echo "idd_off_ua = $&idd_off_ua"
meas tran vib20 find v(ibias) at=20u
let ibias_off_v = vib20
echo "ibias_off_v = $&ibias_off_v"
* DONE from VDD 1.0 V: below it the cells are not yet logic (0.29 V at VDD 0.48 V)
meas tran tv1 when v(vdd)=1.0 rise=1
meas tran doff max v(done) from=$&tv1 to=20u
let done_off_v = doff
echo "done_off_v = $&done_off_v"
meas tran dramp max v(done) from=0 to=20u
let done_ramp_v = dramp
echo "done_ramp_v = $&done_ramp_v"
meas tran dstop max v(done) from=21u to=30u
let done_stopped_v = dstop
echo "done_stopped_v = $&done_stopped_v"
meas tran iaft avg ivdd from=28u to=30u
let idd_after_ua = iaft*1e6
echo "idd_after_ua = $&idd_after_ua"
.endc
.end
