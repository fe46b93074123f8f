* shoal_analog: the analog of shoal-trim with its digital controls as pins
* (the architecture, Blocks and ports). DC, AC and noise benches drive CAL = 0, LCLK = 0 and a
* fixed code D5..D0 here, so that no operating point rests on flip-flop states (design
* review R1). Leaves: bias_gen, fdccii_core (follower + z_mirror), cmfb_amp, trim_dac,
* strongarm_latch. The gain resistors are the user's, on XP/XN and ZP/ZN.
*
* VCTLPROBE is a 0 V source in the CMFB loop, from the cmfb_amp's VCTL diode (low impedance)
* to the z_mirror's control gates (high impedance): the cmfb_loop bench injects on it to read
* the loop gain without moving the DC point. It is a wire in the product.
.subckt shoal_analog VDD VSS INP INN XP XN ZP ZN IBIAS EN CAL D5 D4 D3 D2 D1 D0 LCLK COMP
xbias VDD VSS IBIAS EN ENB VBN VBNC VBPC IREFD bias_gen
* CALB for the input transmission gates: a kit inverter (x2 drive for the TG gates' 20 fF)
xcalb CAL VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_2
xcore VDD VSS INP INN CAL CALB XP XN ZP ZN VCTLZ VBN VBNC VBPC EN fdccii_core
xcmfb VDD VSS ZP ZN VCTL VBN EN ENB cmfb_amp
VCTLPROBE VCTLZ VCTL 0
xdac VDD VSS D5 D4 D3 D2 D1 D0 CAL XP XN IREFD trim_dac
xlatch VDD VSS ZP ZN LCLK COMP strongarm_latch
.ends shoal_analog
