# sar_trim: synthesis to sky130_fd_sc_hd (typical library)
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/logic
read_liberty -lib $lib
read_slang rtl/sar_trim.sv
hierarchy -check -top sar_trim
synth -top sar_trim -flatten
# low-power and probe cells are left out: plain logic cells and flip-flops only
dfflibmap -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge
# constants from a tie cell
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO -singleton
setundef -zero
opt_clean -purge
check -assert
tee -o build/logic/sar_trim.stat stat -liberty $lib
# Verilog, not write_spice: Yosys gets this kit's port order wrong, so v2spice.tcl converts it
write_verilog -noattr -noexpr build/logic/sar_trim.v
