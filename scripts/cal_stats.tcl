# cal_stats.tcl [SPEC_DIR]: the model's calibration over 1000 mismatch draws a corner
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval cal_stats {
    variable corners {tt ss ff}
    variable keys {vos_mean vos_sigma latch_sigma step_mean step_sigma dnl_mean dnl_sigma}
    variable seeds {tt 1 ss 2 ff 3}
    variable draws 1000
}

proc cal_stats::mean_sigma {xs} {
    set n [llength $xs]
    if {$n < 2} { error "fewer than 2 values" }
    set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    set m [expr {$s / $n}]
    set q 0.0
    foreach x $xs { set q [expr {$q + ($x - $m)**2}] }
    return [list $m [expr {sqrt($q / ($n - 1))}]]
}

proc cal_stats::from_run {specdir} {
    variable corners
    set rows [figures::read_values [file join $specdir values.csv]]
    set out {}
    foreach c $corners {
        set step {}; set dnl {}; set latch {}
        foreach r $rows {
            set w [dict get $r where]
            switch -- [dict get $r row] {
                dac_step_mismatch { if {[string match "$c sample *" $w]} { lappend step [dict get $r value] } }
                dac_dnl           { if {[string match "$c sample *" $w]} { lappend dnl [dict get $r value] } }
                latch_offset      { if {[string match "$c, sigma *" $w]} { lappend latch [dict get $r value] } }
            }
        }
        set vos {}
        foreach log [lsort [glob -nocomplain [file join $specdir cmrr ${c}_sample_* run.log]]] {
            set figs [figures::parse_log [figures::read_file $log]]
            if {![dict exists $figs offset_pretrim_mv]} { error "$log: no offset_pretrim_mv" }
            lappend vos [dict get $figs offset_pretrim_mv]
        }
        if {[llength $latch] != 1} { error "$specdir: no latch_offset sigma at $c" }
        if {[catch {
            lassign [mean_sigma $vos] vm vs
            lassign [mean_sigma $step] sm ss
            lassign [mean_sigma $dnl] dm ds
        } err]} { error "$specdir, $c: $err (pre-trim offsets [llength $vos], steps [llength $step], DNL [llength $dnl])" }
        dict set out $c [dict create vos_mean $vm vos_sigma $vs latch_sigma [lindex $latch 0] \
            step_mean $sm step_sigma $ss dnl_mean $dm dnl_sigma $ds \
            n "[llength $vos] pre-trim offsets, [llength $step] steps, [llength $dnl] DNL"]
    }
    return $out
}

proc cal_stats::from_table {path} {
    variable corners
    variable keys
    set out {}
    set run ""
    set n 0
    foreach line [split [figures::read_file $path] \n] {
        incr n
        if {[regexp {^#\s*run:\s*(.*)$} $line -> r]} { set run $r; continue }
        if {[string trim $line] eq "" || [string match "#*" $line]} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 8 || [lindex $f 0] ni $corners} { error "$path line $n: cannot parse '$line'" }
        set d {}
        foreach k $keys v [lrange $f 1 end] {
            if {![string is double -strict $v]} { error "$path line $n: cannot parse '$line'" }
            dict set d $k $v
        }
        dict set out [lindex $f 0] $d
    }
    foreach c $corners {
        if {![dict exists $out $c]} { error "$path: no line for $c" }
    }
    if {$run eq ""} { error "$path: no '# run:' line naming the run" }
    return [list $out $run]
}

proc cal_stats::percentile {sorted p} {
    set n [llength $sorted]
    if {$n == 0} { error "no values" }
    set x [expr {($n - 1) * $p / 100.0}]
    set i [expr {int(floor($x))}]
    set j [expr {min($i + 1, $n - 1)}]
    set f [expr {$x - $i}]
    return [expr {[lindex $sorted $i] * (1.0 - $f) + [lindex $sorted $j] * $f}]
}

proc cal_stats::line {label xs} {
    set s [lsort -real $xs]
    set out [format "%-10s" $label]
    foreach v [list [lindex $s 0] [percentile $s 1] [percentile $s 50] [percentile $s 99] [lindex $s end]] {
        append out [format " %8.3f" $v]
    }
    return $out
}

proc cal_stats::main {argv} {
    variable corners
    variable keys
    variable seeds
    variable draws
    set specdir [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/shoal-trim/spec"}]
    if {[file exists [file join $specdir values.csv]]} {
        set sig [from_run $specdir]
        set source "the last signoff run, $specdir/values.csv (rows dac_step_mismatch, dac_dnl, latch_offset) and the cmrr bench's logs beside it (offset_pretrim_mv)"
    } else {
        lassign [from_table model/cal_sigmas.txt] sig run
        set source "model/cal_sigmas.txt ($specdir/values.csv does not exist): $run"
    }
    file mkdir build/model
    set f [open build/model/cal_stats_in.txt w]
    foreach c $corners {
        set line "$c [dict get $seeds $c] $draws"
        foreach k $keys { append line " [dict get $sig $c $k]" }
        puts $f $line
    }
    close $f
    set vvp build/model/cal_stats.vvp
    if {[catch {exec iverilog -g2012 -s cal_stats_tb -o $vvp model/shoal_trim_model.sv rtl/sar_trim.sv tests/cal_stats_tb.sv 2>@1} out]} {
        puts stderr "cal_stats: the bench does not compile:\n$out"; exit 1
    }
    if {[catch {exec timeout 300 vvp -n $vvp 2>@1} out]} {
        puts stderr "cal_stats: the bench did not finish:\n[string range $out end-2000 end]"; exit 1
    }
    set res {}
    foreach l [split [figures::read_file build/model/cal_stats_out.txt] \n] {
        if {[llength $l] != 6} continue
        lassign $l c draw before after code edge
        dict lappend res $c [list $before $after $code $edge]
    }
    puts "make cal-stats: figures from the real-number model (model/shoal_trim_model.sv, parameters at"
    puts "their tt defaults but for the drawn figures) calibrated by rtl/sar_trim.sv in Icarus Verilog;"
    puts "$draws mismatch draws a corner, seeds [join $seeds { }] (tests/cal_stats_tb.sv)."
    puts "Gaussian draws of the pre-trim offset (mean, sigma), the latch offset at Z (0, sigma), the"
    puts "trim step (mean, sigma) and the MSB DNL (mean, sigma), from $source."
    puts "Not in the model: noise at the decisions, Z settling and latch kickback (the architecture's"
    puts "budget holds 0.33 mV and 0.1 mV, 3 sigma, for them)."
    foreach c $corners {
        set s [dict get $sig $c]
        puts [format "%s: pre-trim %.3f +- %.3f mV, latch 0 +- %.3f mV at Z, step %.4f +- %.4f mV, DNL %.3f +- %.3f step" \
            $c [dict get $s vos_mean] [dict get $s vos_sigma] [dict get $s latch_sigma] \
            [dict get $s step_mean] [dict get $s step_sigma] [dict get $s dnl_mean] [dict get $s dnl_sigma]]
    }
    puts [format "%-10s %8s %8s %8s %8s %8s   (input-referred offset, mV)" "" min 1% 50% 99% max]
    set status 0
    foreach c $corners {
        if {![dict exists $res $c] || [llength [dict get $res $c]] != $draws} {
            puts stderr "cal_stats: $c: the bench wrote [expr {[dict exists $res $c] ? [llength [dict get $res $c]] : 0}] of $draws draws"
            exit 1
        }
        set before {}; set after {}; set out 0; set unfinished 0; set ends 0
        foreach r [dict get $res $c] {
            lassign $r b a code edge
            lappend before $b
            if {$edge != 19 || ![string is double -strict $a]} { incr unfinished; incr out; continue }
            lappend after $a
            if {abs($a) > 1.5} { incr out }
            if {$code == 0 || $code == 63} { incr ends }
        }
        puts [line "$c before" $before]
        if {[llength $after]} { puts [line "$c after" $after] }
        puts [format "%s: %d of %d outside +-1.5 mV after calibration (failures included: %d with DONE not at the 19th edge; %d ended at code 0 or 63)" \
            $c $out $draws $unfinished $ends]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "cal_stats.tcl"} {
    cal_stats::main $argv
}
