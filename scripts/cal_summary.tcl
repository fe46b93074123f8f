# cal_summary.tcl RUNDIR: the calibration figures of one `make cal` run
source [file join [file dirname [info script]] figures.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/cal_summary.tcl RUNDIR"
    exit 2
}
# samples are named CORNER_sample_N (x10) and CORNER_g20_1_sample_N (x20, the rows at g20 = 1);
# the first of each setting is the one of the least N
set status 0
foreach {setting pattern} {x10 {^[a-z]+_sample_} x20 {_g20_1_sample_}} {
    set logs {}
    foreach f [glob -nocomplain -directory [lindex $argv 0] spec/calibration/*_sample_*/run.log] {
        if {![regexp $pattern [file tail [file dirname $f]]]} continue
        regexp {_sample_([0-9]+)/run.log$} $f -> n
        lappend logs [list $n $f]
    }
    if {[llength $logs] == 0} {
        puts stderr "cal_summary: found no calibration run.log of a mismatch sample at $setting under [lindex $argv 0]"
        exit 1
    }
    set log [lindex [lsort -integer -index 0 $logs] 0 1]
    set figs [figures::parse_log [figures::read_file $log]]
    puts "$setting (GAIN = [expr {$setting eq "x20"}]):"
    foreach {name label} {
        offset_before_mv "offset before calibration (mV, input-referred)"
        offset_after_mv  "offset after calibration (mV, input-referred)"
        trim_code        "trim code"
        cal_cycles       "cycles from EN to DONE"
        gain_run         "gain measured in the run"
    } {
        if {[dict exists $figs $name]} {
            puts [format "  %-46s %s" $label [dict get $figs $name]]
        } else {
            puts stderr "cal_summary: $name is missing from $log"
            set status 1
        }
    }
    puts "  run: $log"
}
exit $status
