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
* GAIN: G20 from the start, toggled at TG1 and back at TG2 (the deck's parameters g20, tg1 and
* tg2; 1 s for a run without a toggle), through a buffer as EN
VGAINS gains 0 pwl(0 {g20*vdd} {tg1} {g20*vdd} {tg1+2n} {(1-g20)*vdd} {tg2} {(1-g20)*vdd} {tg2+2n} {g20*vdd})
xgaindrv gains 0 0 vddb vddb gain sky130_fd_sc_hd__buf_2
VCM cm 0 {vcm}
* the differential input: a pulse of DMSTEP at TSTEP, TWIDTH long, every TPER (calibration and
* power: one step at 12 us; gain_switch: one in each mode) and a sine of DMSIN peak at 10 kHz from
* 12 us (distortion_ip); each deck sets these and g20, tg1, tg2 before this file
VDM dm dms pulse(0 {dmstep} {tstep} 1n 1n {twidth} {tper})
VDS dms 0 dc 0 sin(0 {dmsin} 10k 12u)
EIP inps cm dm 0 0.5
EIN inns cm dm 0 -0.5
RSP inps inp 1k
RSN inns inn 1k
xdut vdd 0 inp inn xp xn xp xn zp zn ibias clk en gain done sat trim5 trim4 trim3 trim2 trim1 trim0 shoal_trim
xr xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
