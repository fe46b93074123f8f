* logic_tran: sar_trim's cells in transistors, one calibration vector
.include $ROOT/build/logic/sar_trim.spice
.param tclk=0.5u
* tighter than the default tolerances: at ff the default let the solver step past clock
* edges inside the flip-flops (missed captures, one flip-flop late)
.option reltol=1e-4 vntol=1e-7 method=gear klu
VDD vdd 0 {vdd}
* half-supply reference for the measures
BVH vh 0 V=v(vdd)/2
* 24 clock periods, the last rising edge at 11.75 us; stopped low from 12 us, and GAIN rises at
* 12.5 us: DONE must fall with the clock stopped
VCLK clk0 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n 24)
xclkbuf clk0 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
.include $ROOT/bench/clock_breaks.inc
VEN en 0 PWL(0 0 1u 0 1.001u {vdd})
* COMP after each LCLK rise at 6.5, 7.0, 7.5, 8.0, 8.5, 9.0 us (+20 ns): 1 0 1 1 0 0
VCOMP comp 0 PWL(0 0 6.52u 0 6.521u {vdd} 7.02u {vdd} 7.021u 0 7.52u 0 7.521u {vdd} 8.52u {vdd} 8.521u 0)
VGAIN gain 0 PWL(0 0 12.5u 0 12.501u {vdd})
xlogic vdd 0 clk en comp gain t5 t4 t3 t2 t1 t0 cal halfp lclk done sat g20 sar_trim
C5 t5 0 5f
C4 t4 0 5f
C3 t3 0 5f
C2 t2 0 5f
C1 t1 0 5f
C0 t0 0 5f
CCAL cal 0 5f
CL lclk 0 5f
CD done 0 5f
CH halfp 0 5f
CS sat 0 5f
* G20 drives four TG gates and two pull devices in z_mirror
CG g20 0 30f
.control
set num_threads=1
save v(vdd) v(vh) v(clk) v(en) v(comp) v(gain) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(cal) v(halfp) v(lclk) v(done) v(sat) v(g20) i(vdd)
tran 1n 13u 0 5n
let tclk = 0.5e-6
meas tran t_en when v(en)=v(vh) rise=1
meas tran t_first when v(clk)=v(vh) rise=1 td=1.001u
meas tran t_done when v(done)=v(vh) rise=1
meas tran t_calfall when v(cal)=v(vh) fall=1 td=1.001u
meas tran t_lclk when v(lclk)=v(vh) rise=1 td=1.001u
meas tran t_lclk6 when v(lclk)=v(vh) rise=6 td=1.001u
* after the sixth strobe (9.0 to 9.25 us) none more: the clamp test's would be at 9.5 us
meas tran lclk_after max v(lclk) from=9.3u to=12.4u
meas tran b5 find v(t5) at=11.5u
meas tran b4 find v(t4) at=11.5u
meas tran b3 find v(t3) at=11.5u
meas tran b2 find v(t2) at=11.5u
meas tran b1 find v(t1) at=11.5u
meas tran b0 find v(t0) at=11.5u
meas tran halfp_max max v(halfp) from=1.001u to=12.4u
meas tran sat_end find v(sat) at=11.5u
meas tran g20_end find v(g20) at=11.5u
meas tran done_pre find v(done) at=12.45u
meas tran done_gain_stopped_v find v(done) at=12.55u
meas tran done_gain_stopped_max_v max v(done) from=12.55u to=13u
meas tran i_off avg i(vdd) from=0.1u to=0.9u
meas tran i_done avg i(vdd) from=10.5u to=11.5u
let done_cycles = floor((t_done - t_first)/tclk + 1e-3) + 1
let cal_off_cycle = floor((t_calfall - t_first)/tclk + 1e-3) + 1
let lclk_first_cycle = floor((t_lclk - t_first)/tclk + 1e-3) + 1
let lclk_last_cycle = floor((t_lclk6 - t_first)/tclk + 1e-3) + 1
let vh = v(vh)[0]
let trim_code = 32*(b5 gt vh) + 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
* TRIM 010011 for COMP 1 0 1 1 0 0, CAL falling at the 18th edge and DONE at the 19th; at an
* inner code no clamp strobe (the sixth strobe is the last), HALFP never high, SAT and G20 low;
* DONE still high just before the GAIN edge
let vector_ok = (trim_code eq 19) and (done_cycles eq 19) and (cal_off_cycle eq 18) and (lclk_first_cycle eq 11) and (lclk_last_cycle eq 16) and (lclk_after lt vh) and (halfp_max lt vh) and (sat_end lt vh) and (g20_end lt vh) and (done_pre gt vh)
let idd_en_low_ua = -i_off*1e6
let idd_after_done_ua = -i_done*1e6
echo "done_cycles = $&done_cycles"
echo "cal_off_cycle = $&cal_off_cycle"
echo "lclk_first_cycle = $&lclk_first_cycle"
echo "lclk_last_cycle = $&lclk_last_cycle"
echo "trim_code = $&trim_code"
echo "vector_ok = $&vector_ok"
echo "idd_en_low_ua = $&idd_en_low_ua"
echo "idd_after_done_ua = $&idd_after_done_ua"
echo "done_gain_stopped_v = $&done_gain_stopped_v"
echo "done_gain_stopped_max_v = $&done_gain_stopped_max_v"
.endc
.end
