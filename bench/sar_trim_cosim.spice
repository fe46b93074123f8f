* sar_trim's gate netlist under d_cosim, for the whole-IP benches
* Time-step breakpoints every 0.5 ns for 6 ns after each clock edge (every 250 ns from 0.25 us):
* Icarus under d_cosim cannot step back, and an analog step across an edge that ngspice rejected
* after the logic had taken the edge stopped a run with "time reversal in Icarus Shim VPI"
* (calibration, ss, G20 rising at 0.75 us; doc/design-notes.md, The logic under d_cosim: a
* rejected step after the logic's edge).
VCOSIMBREAK cosim_break 0 pwl(0n 0 0.5n 0 1n 0 1.5n 0 2n 0 2.5n 0 3n 0 3.5n 0 4n 0 4.5n 0 5n 0 5.5n 0 6n 0 250n 0) r=0 td=0.25u
.subckt sar_trim VDD VSS CLK EN COMP GAIN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL HALFP LCLK DONE SAT G20
* one threshold: a band between in_low and in_high reads as unknown, which the flip-flops store
.model cosim_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model cosim_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
.model cosim_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_trim_cosim.vvp"]
ain [CLK EN COMP GAIN] [dclk den dcomp dgain] cosim_in
alogic [dclk den dcomp dgain] [d5 d4 d3 d2 d1 d0 dcal dhalfp dlclk ddone dsat dg20] cosim_gates
aout [d5 d4 d3 d2 d1 d0 dcal dhalfp dlclk ddone dsat dg20] [a5 a4 a3 a2 a1 a0 acal ahalfp alclk adone asat ag20] cosim_out
* TRIM5 and CAL come inverted (bench/sar_trim_cosim.v), so that the operating point is the reset
xb5 a5 VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__inv_2
xb4 a4 VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
xb3 a3 VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
xb2 a2 VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
xb1 a1 VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
xb0 a0 VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
xbcal acal VSS VSS VDD VDD CAL sky130_fd_sc_hd__inv_2
xbhalfp ahalfp VSS VSS VDD VDD HALFP sky130_fd_sc_hd__buf_2
xblclk alclk VSS VSS VDD VDD LCLK sky130_fd_sc_hd__buf_2
xbdone adone VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
xbsat asat VSS VSS VDD VDD SAT sky130_fd_sc_hd__buf_2
xbg20 ag20 VSS VSS VDD VDD G20 sky130_fd_sc_hd__buf_2
.ends sar_trim
