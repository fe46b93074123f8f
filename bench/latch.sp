* latch: strongarm_latch offset (trip point of this mismatch sample), decision time at 1 mV, input capacitance in reset
* Inputs as the Z nodes drive them: 10 kOhm and 2 pF a side, common mode VDD/2.
* Run 1: the differential input ramps from -5 to +5 mV over 100 clock cycles (5 MHz, CLK
* high 100 ns); the first COMP rise marks the trip point (resolution 0.1 mV).
* Run 2 (same sample, alterparam and reset): one cycle at trip - 3 mV, then trip + 1 mV:
* t_decide from the CLK edge to COMP at VDD/2.
* Run 3: AC at 1 MHz into a second latch held in reset (CLK low): cin = Im(I)/(2 pi f).
.param vd0=-5m vd1=5m tr=20.1u tsw=0.2u
* tight tolerances: at the default reltol the solver's error decides inputs within about 1 mV
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
VDD vdd 0 {vdd}
* the strobe from the cell that drives LCLK in the logic, a kit xor2_1
VCLKS clks 0 PULSE(0 {vdd} 100n 1n 1n 99n 200n)
xclkdrv clks 0 0 0 vdd vdd clk sky130_fd_sc_hd__xor2_1
* differential input, split about VDD/2
VD vd 0 PWL(0 {vd0} {tsw} {vd0} {tsw+1n} {vd0} {tr} {vd1})
BP sp 0 V=v(vdd)/2 + v(vd)/2
BN sn 0 V=v(vdd)/2 - v(vd)/2
RP sp inp 10k
RN sn inn 10k
CP inp 0 2p
CN inn 0 2p
xl vdd 0 inp inn clk comp strongarm_latch
CC comp 0 5f
* input capacitance, reset (CLK at VSS)
VCM2 cm2 0 {vdd/2}
VAC inp2 cm2 DC 0 AC 1
xl2 vdd 0 inp2 cm2 0 comp2 strongarm_latch
.control
set num_threads=1
save v(vdd) v(clk) v(vd) v(comp) v(inp) v(inn)
tran 1n 20.1u
let vhalf = v(vdd)[0]/2
meas tran t_c when v(comp)=$&vhalf rise=1 td=0.25u
* the strobe edge before the rise (the buffer delays CLK by well under 100 ns)
let t_e = floor((t_c - 100e-9)/200e-9)*200e-9 + 100e-9
let trip = -5e-3 + 10e-3*(t_e - 0.2e-6)/(20.1e-6 - 0.2e-6)
set s_trip = "$&trip"
let tmp = vhalf
set s_vh = "$&tmp"
* run 2: trip - 1 mV for the first evaluation, trip + 1 mV from 0.2 us on
let a = trip - 3e-3
let b = trip + 1e-3
set s_a = "$&a"
set s_b = "$&b"
alterparam vd0=$s_a
alterparam vd1=$s_b
alterparam tr=0.201u
reset
tran 0.2n 0.6u
meas tran t_clk when v(clk)=$s_vh rise=2
meas tran t_cmp when v(comp)=$s_vh rise=1 td=0.25u
let t_decide_ns = (t_cmp - t_clk)*1e9
set s_td = "$&t_decide_ns"
ac lin 1 1e6 1e6
let cin = imag(-i(vac))/(2*pi*1e6)
let cin_ff = cin*1e15
let offset_mv = $s_trip * 1e3
let t_decide_ns = $s_td
echo "offset_mv = $&offset_mv"
echo "t_decide_ns = $&t_decide_ns"
echo "cin_ff = $&cin_ff"
.endc
.end
