# sar_trim: 2 MHz from the IP's clock buffer, EN asynchronous, COMP from the latch
set period 500.0
create_clock -name clk -period $period [get_ports clk]
# the outside clock's jitter is far below a ns at 2 MHz
set_clock_uncertainty 0.1 [get_clocks clk]

# the sign-off derate of 5 % early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers: CLK from the IP's clkbuf_4 (spice/shoal_trim.spice); COMP from the latch's output
# inverter (pfet W 1, nfet W 0.5, about inv_1); EN and GAIN from the chip's buffers, taken as
# buf_2
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports comp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {en gain}]

# loads: TRIM, CAL and HALFP each drive one DAC inverter (L 0.5, about 4 fF) and wire; LCLK the
# latch's tail and four reset pfets (about 20 fF); G20 four TG gates and two pull devices in
# z_mirror (about 30 fF); DONE and SAT leave the IP
set_load 0.010 [get_ports {trim[*] cal halfp}]
set_load 0.025 [get_ports lclk]
set_load 0.030 [get_ports g20]
set_load 0.050 [get_ports {done sat}]

# COMP: the strobe starts at the falling edge (50 %) and the latch decides within 25 ns,
# so COMP is settled by 55 %; 60 % with margin. It moves only after
# LCLK falls, which the rising edge that samples it causes: -min 0.
set_input_delay -max [expr {0.60 * $period}] -clock clk [get_ports comp]
set_input_delay -min 0 -clock clk [get_ports comp]

# EN: asynchronous; its fall resets every flip-flop, its rise may come anywhere in a cycle.
# Recovery is checked at the next edge of either sense (lk_n is on the falling one), so a
# quarter cycle still leaves the release a quarter cycle to reach every flip-flop.
set_input_delay -max [expr {0.25 * $period}] -clock clk [get_ports en]
set_input_delay -min 0 -clock clk [get_ports en]
# no removal check on EN: after its rise every flip-flop but the synchroniser's first keeps
# its reset value until s2 is high, so a release on either side of an edge is safe
set_false_path -hold -from [get_ports en]

# GAIN: asynchronous, into its two-flip-flop synchroniser (gs1, then G20) like EN: a quarter
# cycle for the setup check, no hold check. Its path to the DONE pin (DONE = the DONE register
# and GAIN = G20) is combinational and unclocked, so that DONE falls with the clock stopped.
set_input_delay -max [expr {0.25 * $period}] -clock clk [get_ports gain]
set_input_delay -min 0 -clock clk [get_ports gain]
set_false_path -hold -from [get_ports gain]
set_false_path -from [get_ports gain] -to [get_ports done]

# TRIM, CAL, HALFP, G20: settled within the first 10 % of a cycle, so that the DAC, the Z copies
# and the front end have the rest of the first half to settle before the strobe. No hold
# needed outside: -min 0.
set_output_delay -max [expr {0.90 * $period}] -clock clk [get_ports {trim[*] cal halfp g20}]
set_output_delay -min 0 -clock clk [get_ports {trim[*] cal halfp g20}]
# LCLK follows each clock edge (rise: strobe ends, fall: strobe starts) within 10 %: 40 %
# against the next edge of either sense, the two edges being half a cycle apart
set_output_delay -max [expr {0.40 * $period}] -clock clk [get_ports lclk]
set_output_delay -max [expr {0.40 * $period}] -clock clk -clock_fall -add_delay [get_ports lclk]
set_output_delay -min 0 -clock clk -add_delay [get_ports lclk]
set_output_delay -min 0 -clock clk -clock_fall -add_delay [get_ports lclk]
# DONE and SAT: read by the outside logic through its own synchroniser; half a cycle
set_output_delay -max [expr {0.50 * $period}] -clock clk [get_ports {done sat}]
set_output_delay -min 0 -clock clk [get_ports {done sat}]
