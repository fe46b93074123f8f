# sar_trim: Magic's extraction of the routed GDS for LVS, run in the output folder
gds read $::env(GDS)
load sar_trim
select top cell
extract no all
extract all
ext2spice lvs
ext2spice -o $::env(SPICE_OUT)
quit -noprompt
