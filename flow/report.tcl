# sar_trim: figures of the routed block (6_final.odb) at the slow and fast corners, and its CDL
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
# the project's SDC, not the flow's copy, so that the figures judge the committed constraints
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
# OpenRCX's extraction of the routed nets, written by the flow's final report
read_spef $::env(RESULTS)/6_final.spef
report_parasitic_annotation

puts "check_setup:"
check_setup -verbose
foreach corner {slow fast} {
    puts "\n== $corner: worst setup path"
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    puts "\n== $corner: worst hold path"
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}
foreach corner {slow fast} {
    # every check: setup and recovery (max), hold and removal (min)
    puts "figure setup_slack_${corner}_ns [sta::format_time [sta::worst_slack_scene [sta::find_scene $corner] max] 3]"
    puts "figure hold_slack_${corner}_ns [sta::format_time [sta::worst_slack_scene [sta::find_scene $corner] min] 3]"
}
report_parasitic_annotation -report_unannotated
set antennas [check_antennas]
if {![string is integer -strict $antennas]} { error "check_antennas gave no count: '$antennas'" }
puts "figure antenna_violations $antennas"
write_cdl -masters $::env(KIT_CDL) $::env(CDL_OUT)
