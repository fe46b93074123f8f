# figures.tcl: reading what the benches print and what signoff records
package require Tcl 8.6
package require csv

namespace eval figures {}

proc figures::parse_log {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            lappend out $name $value
        }
    }
    return $out
}

proc figures::read_file {path} {
    if {![file readable $path]} {
        error "no such file: $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc figures::read_values {path} {
    set text [figures::read_file $path]
    set lines [split [string trimright $text \n] \n]
    set header [csv::split [lindex $lines 0]]
    if {$header ne {row where value unit netlist}} {
        error "$path: unexpected header '$header'"
    }
    set rows {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set cells [csv::split $line]
        if {[llength $cells] != 5 || ![string is double -strict [lindex $cells 2]]} {
            error "$path line $n: cannot parse '$line'"
        }
        lassign $cells row where value unit netlist
        lappend rows [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $rows
}

# The margin of a value against its bounds: negative outside; the least margin is the worst.
proc figures::margin {value min max} {
    set m Inf
    if {$min ne ""} { set m [expr {min($m, $value - $min)}] }
    if {$max ne ""} { set m [expr {min($m, $max - $value)}] }
    return $m
}

proc figures::worst {rows row min max} {
    set best ""
    foreach r $rows {
        if {[dict get $r row] ne $row} continue
        set m [figures::margin [dict get $r value] $min $max]
        if {$best eq "" || $m < [lindex $best 0]} {
            set best [list $m [dict get $r value] [dict get $r where]]
        }
    }
    if {$best eq ""} {
        error "row $row has no value"
    }
    return [lrange $best 1 2]
}
