# layout_summary.tcl CELL REPORT_JSON: one drawn cell's signoff figures
package require json

namespace eval layout_summary {
    proc item_text {checks name} {
        if {![dict exists $checks $name items]} { error "report has no $name check" }
        set texts {}
        foreach item [dict get $checks $name items] {
            lappend texts "[dict get $item status]: [dict get $item text]"
        }
        if {![llength $texts]} { error "report's $name check has no items" }
        return [join $texts "; "]
    }

    # lines to print, from the report's text; an error where a section is missing
    proc summary {cell text} {
        if {[catch {json::json2dict $text} report]} { error "report is not JSON" }
        foreach key {verdict figures checks} {
            if {![dict exists $report $key]} { error "report has no $key" }
        }
        set figures [dict get $report figures]
        set checks [dict get $report checks]
        foreach figure [list $cell.area_um2 $cell.wiring_fF] {
            if {![dict exists $figures $figure]} { error "report has no $figure" }
        }
        set lines [list "$cell, extracted layout:"]
        lappend lines "  DRC    [item_text $checks drc]"
        lappend lines "  LVS    [item_text $checks lvs]"
        lappend lines [format "  area   %.1f um2" [dict get $figures $cell.area_um2]]
        lappend lines [format "  wiring %.1f fF" [dict get $figures $cell.wiring_fF]]
        lappend lines "  rows   [item_text $checks spec]"
        lappend lines "  SIGNOFF [dict get $report verdict]"
        return $lines
    }
}

if {[info exists argv0] && [file tail $argv0] eq "layout_summary.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/layout_summary.tcl CELL REPORT_JSON"
        exit 2
    }
    lassign $argv cell path
    if {![file readable $path]} { puts stderr "layout_summary: no report $path"; exit 1 }
    set f [open $path]; set text [read $f]; close $f
    if {[catch {layout_summary::summary $cell $text} lines]} {
        puts stderr "layout_summary: $path: $lines"
        exit 1
    }
    puts [join $lines \n]
    exit [expr {[string match "*SIGNOFF PASS" [lindex $lines end]] ? 0 : 1}]
}
