* shoal_analog: the analog of shoal-trim with its digital controls as pins
.subckt shoal_analog VDD VSS INP INN XP XN XSP XSN ZP ZN IBIAS EN CAL G20 HALFP D5 D4 D3 D2 D1 D0 LCLK COMP VCTL VCTLZ
xbias VDD VSS IBIAS EN ENB VBN VBNC VBPC IREFD bias_gen
* CALB for the input transmission gates: a kit inverter (x2 drive for the TG gates' 20 fF)
xcalb CAL VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_2
* G20B for the x20 switches in z_mirror (four TG gates and two pull devices)
xg20b G20 VSS VSS VDD VDD G20B sky130_fd_sc_hd__inv_2
xcore VDD VSS INP INN CAL CALB XP XN XSP XSN ZP ZN VCTLZ G20 G20B VBN VBNC VBPC EN fdccii_core
* VCTL and VCTLZ are the CMFB loop's two ends, joined outside (shoal_trim, or a bench)
xcmfb VDD VSS ZP ZN VCTL VBN EN ENB cmfb_amp
xdac VDD VSS D5 D4 D3 D2 D1 D0 CAL HALFP XP XN IREFD trim_dac
xlatch VDD VSS ZP ZN LCLK COMP strongarm_latch
.ends shoal_analog
