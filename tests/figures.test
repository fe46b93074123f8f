# tcltest cases of scripts/figures.tcl, scripts/results_table.tcl and scripts/cal_summary.tcl
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]
source [file join $root scripts results_table.tcl]

test parse_log-1 {reads name = number lines, skips the rest} -body {
    figures::parse_log "Circuit: x\ngain_db = 19.98\nnote: words = more\n  vn_nv =6.0e-1\n"
} -result {gain_db 19.98 vn_nv 6.0e-1}

test parse_log-2 {an empty value is not a figure} -body {
    figures::parse_log "cmrr_db = \n"
} -result {}

test read_values-1 {reads signoff's values.csv} -setup {
    set f [makeFile "row,where,value,unit,netlist\ngain,tt temp=-40 vcm=0.8,19.98,dB,schematic\n" v1.csv]
} -body {
    dict get [lindex [figures::read_values $f] 0] where
} -cleanup { removeFile v1.csv } -result {tt temp=-40 vcm=0.8}

test read_values-2 {a line it cannot parse is an error} -setup {
    set f [makeFile "row,where,value,unit,netlist\ngain,tt,abc,dB,schematic\n" v2.csv]
} -body {
    figures::read_values $f
} -cleanup { removeFile v2.csv } -returnCodes error -match glob -result {*line 2: cannot parse*}

test read_values-3 {a missing file is an error} -body {
    figures::read_values /nonexistent/values.csv
} -returnCodes error -result {no such file: /nonexistent/values.csv}

test worst-1 {worst is the least margin, inside or out} -body {
    set rows [list [dict create row gain where a value 19.6] [dict create row gain where b value 20.4] \
                   [dict create row gain where c value 19.55] [dict create row bw where d value 1]]
    figures::worst $rows gain 19.5 20.5
} -result {19.55 c}

test worst-2 {a row with no value is an error} -body {
    figures::worst {} gain 19.5 20.5
} -returnCodes error -result {row gain has no value}

test splice-1 {the table goes between the markers, under the run line} -body {
    results_table::splice "# T\n<!-- results:begin -->\nold\n<!-- results:end -->\nrest\n" \
        "| Row | Limit | Worst |\n|---|\n| a |" "From run X."
} -result "# T\n<!-- results:begin -->\nFrom run X.\n\n| Row | Limit | Worst |\n|---|\n| a |\n<!-- results:end -->\nrest\n"

test splice-2 {no markers: an error, nothing written} -body {
    results_table::splice "# T\n" "| Row |" "run"
} -returnCodes error -match glob -result {README has no*}

test check_table-1 {refuses a file that is not signoff's table} -body {
    results_table::check_table "hello\nworld\nmore"
} -returnCodes error -match glob -result {not a signoff table*}

test cal_summary-1 {a run folder with no log: non-zero exit and a clear word} -body {
    set d [makeDirectory emptyrun]
    set rc [catch {exec tclsh [file join $root scripts cal_summary.tcl] $d} out]
    list $rc [string match "*found no calibration run.log*" $out]
} -cleanup { removeDirectory emptyrun } -result {1 1}

test cal_summary-2 {reads the first sample's figures of each setting} -setup {
    set d [makeDirectory run2]
    foreach s {tt_sample_70002 tt_sample_70001 tt_g20_1_sample_70001} { file mkdir $d/spec/calibration/$s }
    set f [open $d/spec/calibration/tt_sample_70001/run.log w]
    puts $f "offset_before_mv = 3.5\noffset_after_mv = 0.1\ntrim_code = 38\ncal_cycles = 18.3\ngain_run = 9.9"
    close $f
    set f [open $d/spec/calibration/tt_sample_70002/run.log w]
    puts $f "offset_before_mv = 9\n"
    close $f
    set f [open $d/spec/calibration/tt_g20_1_sample_70001/run.log w]
    puts $f "offset_before_mv = 3.4\noffset_after_mv = 0.2\ntrim_code = 37\ncal_cycles = 18.3\ngain_run = 19.8"
    close $f
} -body {
    set out [exec tclsh [file join $root scripts cal_summary.tcl] $d]
    list [regexp {x10[^\n]*\n[^\n]*before calibration[^\n]*3.5} $out] [regexp {trim code +38} $out] \
        [regexp {x20[^\n]*\n[^\n]*before calibration[^\n]*3.4} $out] [regexp {gain measured in the run +19.8} $out]
} -cleanup { removeDirectory run2 } -result {1 1 1 1}

test cal_summary-3 {an x10 run without the x20 one: non-zero exit, the setting named} -setup {
    set d [makeDirectory run3]
    file mkdir $d/spec/calibration/tt_sample_70001
    set f [open $d/spec/calibration/tt_sample_70001/run.log w]
    puts $f "offset_before_mv = 3.5\noffset_after_mv = 0.1\ntrim_code = 38\ncal_cycles = 18.3\ngain_run = 9.9"
    close $f
} -body {
    set rc [catch {exec tclsh [file join $root scripts cal_summary.tcl] $d} out]
    list $rc [string match "*found no calibration run.log of a mismatch sample at x20*" $out]
} -cleanup { removeDirectory run3 } -result {1 1}

cleanupTests
