* latch: strongarm_latch offset, decision time at 1 mV, input capacitance in reset
* Each bisection trial strobes once from reset: kickback left on the 2 pF by an earlier decision
* moves the trip by about +-0.1 mV.
* tight tolerances: at the default reltol the solver's error decides inputs within about 1 mV
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
VDD vdd 0 {vdd}
* the strobe from the cell that drives LCLK in the logic, a kit xor2_1
VCLKS clks 0 PULSE(0 {vdd} 100n 1n 1n 99n 200n)
xclkdrv clks 0 0 0 vdd vdd clk sky130_fd_sc_hd__xor2_1
* differential input, split about VDD/2; the control block rewrites the PWL for each run
VD vd 0 PWL(0 0 200n 0 201n 0)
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
save v(vdd) v(clk) v(comp) i(vac)
let lo = -6.4e-3
let hi = 6.4e-3
repeat 8
  let mid = (lo + hi)/2
  alter @vd[pwl] = [ 0 $&mid 200n $&mid 201n $&mid ]
  tran 0.2n 190n
  let vc = v(comp)[length(v(comp)) - 1]
  let vh = v(vdd)[0]/2
  if vc > vh
    let hi = mid
  else
    let lo = mid
  end
  destroy all
end
* a bracket that never moved from an end may hold no trip point: try that end itself
let out = 0
if lo = -6.4e-3
  alter @vd[pwl] = [ 0 -6.4e-3 200n -6.4e-3 201n -6.4e-3 ]
  tran 0.2n 190n
  if v(comp)[length(v(comp)) - 1] > v(vdd)[0]/2
    let out = 1
  end
  destroy all
end
if hi = 6.4e-3
  alter @vd[pwl] = [ 0 6.4e-3 200n 6.4e-3 201n 6.4e-3 ]
  tran 0.2n 190n
  if v(comp)[length(v(comp)) - 1] < v(vdd)[0]/2
    let out = 1
  end
  destroy all
end
let trip = (lo + hi)/2
* run 2: trip - 3 mV for the first evaluation, trip + 1 mV from 0.2 us on
let a = trip - 3e-3
let b = trip + 1e-3
alter @vd[pwl] = [ 0 $&a 200n $&a 201n $&b ]
tran 0.2n 0.4u
let vh = v(vdd)[0]/2
meas tran t_clk when v(clk)=$&vh rise=2
meas tran t_cmp when v(comp)=$&vh rise=1 td=0.25u
let t_decide_ns = (t_cmp - t_clk)*1e9
let offset_mv = trip*1e3
set s_td = "$&t_decide_ns"
set s_off = "$&offset_mv"
set s_out = "$&out"
ac lin 1 1e6 1e6
let cin_ff = imag(-i(vac))/(2*pi*1e6)*1e15
if $s_out = 0
  echo "offset_mv = $s_off"
else
  echo "no trip point within +-6.4 mV: offset_mv not given"
end
echo "t_decide_ns = $s_td"
echo "cin_ff = $&cin_ff"
.endc
.end
