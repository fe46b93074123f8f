# cal_summary.tcl RUNDIR: the calibration figures of one `make cal` run, read from its run.log
# (offset before and after, code, cycles). Exits non-zero if the run or a figure is missing.
source [file join [file dirname [info script]] figures.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/cal_summary.tcl RUNDIR"
    exit 2
}
set logs [glob -nocomplain -directory [lindex $argv 0] spec/calibration/*/run.log]
if {[llength $logs] != 1} {
    puts stderr "cal_summary: expected one calibration run.log under [lindex $argv 0], found [llength $logs]"
    exit 1
}
set figs [figures::parse_log [figures::read_file [lindex $logs 0]]]
set missing 0
foreach {name label} {
    offset_before_mv "offset before calibration (mV, input-referred)"
    offset_after_mv  "offset after calibration (mV, input-referred)"
    trim_code        "trim code"
    cal_cycles       "cycles from EN to DONE"
    gain_run         "gain measured in the run"
} {
    if {[dict exists $figs $name]} {
        puts [format "%-48s %s" $label [dict get $figs $name]]
    } else {
        puts stderr "cal_summary: $name is missing from [lindex $logs 0]"
        set missing 1
    }
}
puts "run: [lindex $logs 0] (schematic)"
exit $missing
