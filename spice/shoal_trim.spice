* shoal_trim: the IP, shoal_analog with the logic sar_trim
.subckt shoal_trim VDD VSS INP INN XP XN XSP XSN ZP ZN IBIAS CLK EN GAIN DONE SAT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
* G20 (GAIN after the logic's synchroniser) switches the x20 copies; HALFP is the clamp test's
xana VDD VSS INP INN XP XN XSP XSN ZP ZN IBIAS EN CAL G20 HALFP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LCLK COMP VCTL VCTL shoal_analog
* CLK comes from the microcontroller with edges of a few ns, and the kit's Liberty caps a clock
* pin's transition at 1.5 ns: a clock buffer gives the logic its own sharp edge.
xclkbuf CLK VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_4
* sar_trim from build/logic/sar_trim.spice, which a deck includes beside this file
xlogic VDD VSS CLKI EN COMP GAIN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL HALFP LCLK DONE SAT G20 sar_trim
.ends shoal_trim
