# sar_trim: Netgen LVS of Magic's extraction against the routed gate netlist (write_cdl)
set layout [readnet spice $::env(LAYOUT)]
# the reference: the kit's cells, then the gate netlist that instantiates them
set ref [readnet spice $::env(KIT_SPICE)]
readnet spice $::env(REFERENCE) $ref
lvs "$layout sar_trim" "$ref sar_trim" $::env(SETUP) $::env(REPORT) -json
