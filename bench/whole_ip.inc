* whole_ip.inc: the IP and its sources, after a view of sar_trim
.include $ROOT/spice/fdccii_core.spice
.include $ROOT/spice/shoal_analog.spice
.include $ROOT/spice/shoal_trim.spice
.param vcm=0.9
* Gear and KLU; a deck with the logic's cells in transistors adds bench/clock_breaks.inc
.option method=gear klu
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VCLKS clks 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
VENS ens 0 pwl(0 0 0.1u 0 0.102u {vdd})
* the drivers' own supply, so that VDD's current is the IP's
VDDB vddb 0 {vdd}
xclkdrv clks 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_2
xendrv ens 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
VCM cm 0 {vcm}
* the differential input: a step of DMSTEP at 12 us (calibration, power) or a sine of DMSIN peak at
* 10 kHz from 12 us (distortion_ip); each deck sets both before this file
VDM dm dms pwl(0 0 12u 0 12.001u {dmstep})
VDS dms 0 dc 0 sin(0 {dmsin} 10k 12u)
EIP inps cm dm 0 0.5
EIN inns cm dm 0 -0.5
RSP inps inp 1k
RSN inns inn 1k
xdut vdd 0 inp inn xp xn xp xn zp zn ibias clk en done trim5 trim4 trim3 trim2 trim1 trim0 shoal_trim
xr xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
