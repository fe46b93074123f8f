# results_table.tcl TABLE README RUN: signoff's table of rows into the README
source [file join [file dirname [info script]] figures.tcl]
namespace eval results_table {}

proc results_table::check_table {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3 || ![string match "| Row | Limit | Worst |*" [lindex $lines 0]]} {
        error "not a signoff table: its first line is '[lindex $lines 0]'"
    }
    return [join $lines \n]
}

proc results_table::splice {readme table run} {
    set begin "<!-- results:begin -->"
    set end "<!-- results:end -->"
    set a [string first $begin $readme]
    set b [string first $end $readme]
    if {$a < 0 || $b < 0 || $b < $a} {
        error "README has no '$begin' ... '$end' section"
    }
    set head [string range $readme 0 [expr {$a + [string length $begin] - 1}]]
    set tail [string range $readme $b end]
    return "$head\n$run\n\n$table\n$tail"
}



if {[info exists argv0] && [file tail $argv0] eq "results_table.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/results_table.tcl TABLE.md README.md RUN-TEXT"
        exit 2
    }
    lassign $argv tablefile readmefile run
    if {[catch {
        set table [results_table::check_table [figures::read_file $tablefile]]
        set out [results_table::splice [figures::read_file $readmefile] $table $run]
    } err]} {
        puts stderr "results_table: $err"
        exit 1
    }
    set f [open $readmefile.tmp w]
    puts -nonewline $f $out
    close $f
    file rename -force $readmefile.tmp $readmefile
}
