# cal_summary.tcl RUNDIR: the calibration figures of one `make cal` run
source [file join [file dirname [info script]] figures.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/cal_summary.tcl RUNDIR"
    exit 2
}
# samples are named CORNER_sample_N; the first is the one of the least N
set logs {}
foreach f [glob -nocomplain -directory [lindex $argv 0] spec/calibration/*_sample_*/run.log] {
    regexp {_sample_([0-9]+)/run.log$} $f -> n
    lappend logs [list $n $f]
}
if {[llength $logs] == 0} {
    puts stderr "cal_summary: found no calibration run.log of a mismatch sample under [lindex $argv 0]"
    exit 1
}
set logs [list [lindex [lsort -integer -index 0 $logs] 0 1]]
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
