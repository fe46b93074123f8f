# datasheet_table.tcl [SPEC_DIR] [DATASHEET]: the datasheet's characteristics and unmet rows from a signoff run
source [file join [file dirname [file normalize [info script]]] figures.tcl]
namespace eval datasheet {
    variable here [file dirname [file normalize [info script]]]
    variable corners {tt ss ff}
    # rows of the characteristics table: row, parameter; offset_before is read from the
    # calibration bench's logs, since no row holds it
    variable rows {
        gain              "Differential gain (Rz/Rx = 10), 100 Hz to 100 kHz, 20 mV peak"
        gain_mismatch     "Differential gain over mismatch"
        gain_force50      "Gain change with 50 Ohm in each force line, sense at Rx"
        bandwidth         "-3 dB bandwidth, 2 pF on each Z"
        cmrr              "DC CMRR, input common mode 0.8 to 1.0 V"
        offset_before     "Input-referred offset before calibration (code 100000, at the first strobe)"
        offset_after_cal  "Input-referred offset after calibration"
        cal_time          "EN rising to DONE rising, 2 MHz CLK"
        power             "Supply power, calibrated, CLK running"
        powerdown_idd     "VDD current with EN low"
        startup           "EN rising to XP, XN, ZP, ZN within 2 mV"
        cmfb_pm           "CMFB loop phase margin"
        follower_loop_cm  "Follower common-mode loop phase margin"
        follower_loop_dm  "Follower differential loop phase margin"
        follower_loop_cm_force50 "Follower common-mode loop phase margin, 50 Ohm in each force line"
        follower_loop_dm_force50 "Follower differential loop phase margin, 50 Ohm in each force line"
        dac_range         "Trim range, input-referred (+-)"
        dac_step          "Trim step, input-referred"
        noise             "Input noise density at 10 kHz (.noise estimate)"
        distortion_hd2    "Second harmonic, 20 mV peak differential at 10 kHz, at the nulling code"
        distortion_hd3    "Third harmonic, 20 mV peak differential at 10 kHz, at the nulling code"
        gain_x20          "x20 (GAIN = 1): differential gain, 100 Hz to 100 kHz, 10 mV peak"
        bandwidth_x20     "x20: -3 dB bandwidth, 2 pF on each Z"
        cmrr_x20          "x20: DC CMRR, input common mode 0.8 to 1.0 V"
        offset_after_cal_x20 "x20: input-referred offset after calibration"
        cal_cycles_x20    "x20: EN rising to DONE rising, 2 MHz CLK"
        power_x20         "x20: supply power, calibrated, CLK running"
        cmfb_pm_x20       "x20: CMFB loop phase margin"
        follower_loop_cm_x20 "x20: follower common-mode loop phase margin"
        follower_loop_dm_x20 "x20: follower differential loop phase margin"
        gain_switch_cycles "GAIN edge (x10 to x20 and back, DONE high) to DONE rising"
        gain_switch_offset "Input-referred offset after a GAIN change's calibration"
    }
}

# Values are printed to four significant figures, without exponents.
proc datasheet::num {x} {
    if {$x == 0} { return 0 }
    set digits [expr {max(0, 3 - int(floor(log10(abs($x)))))}]
    set s [format "%.${digits}f" $x]
    if {[string first . $s] >= 0} { set s [string trimright [string trimright $s 0] .] }
    if {$s eq "-0"} { set s 0 }
    return $s
}

proc datasheet::median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {$n == 0} { error "no values" }
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

# where: "tt temp=27 vcm=0.8", "ss sample 3", "ff", "tt, sigma of 20 samples"
proc datasheet::parse_where {where} {
    set d [dict create corner "" temp "" vcm "" sample "" statistic ""]
    if {[regexp {^(\w+), (.*)$} $where -> c stat]} {
        return [dict merge $d [dict create corner $c statistic $stat]]
    }
    set words [split $where " "]
    dict set d corner [lindex $words 0]
    foreach {w} [lrange $words 1 end] {
        if {[regexp {^temp=(.*)$} $w -> t]} { dict set d temp $t }
        if {[regexp {^vcm=(.*)$} $w -> v]} { dict set d vcm $v }
    }
    if {[regexp { sample ([0-9]+)$} $where -> n]} { dict set d sample $n }
    return $d
}

# min, typical and max of one row's values: typical is the median at tt, 27 C (at tt alone
# where the row has no temperature)
proc datasheet::stats {values} {
    set all {}
    set typ {}
    foreach v $values {
        lassign $v x where
        lappend all $x
        set w [parse_where $where]
        if {[dict get $w corner] eq "tt" && [dict get $w temp] in {"" 27}} { lappend typ $x }
    }
    if {![llength $all]} { error "no values" }
    set s [lsort -real $all]
    set t [expr {[llength $typ] ? [median $typ] : ""}]
    return [list [lindex $s 0] $t [lindex $s end]]
}

# the conditions that a row's values cover, in words
proc datasheet::conditions {values seeds} {
    variable corners
    set cs {}; set cs_seen {}; set temps {}; set vcms {}; set stat ""; set samples {}
    foreach v $values {
        set w [parse_where [lindex $v 1]]
        dict lappend cs_seen [dict get $w corner] 1
        if {[dict get $w temp] ne "" && [dict get $w temp] ni $temps} { lappend temps [dict get $w temp] }
        if {[dict get $w vcm] ne "" && [dict get $w vcm] ni $vcms} { lappend vcms [dict get $w vcm] }
        if {[dict get $w statistic] ne ""} { set stat [dict get $w statistic] }
        if {[dict get $w sample] ne "" && [lindex $v 1] ni $samples} { lappend samples [lindex $v 1] }
    }
    foreach c $corners { if {[dict exists $cs_seen $c]} { lappend cs $c } }
    set out [list [join $cs ", "]]
    if {[llength $temps]} { lappend out "[join [lsort -integer $temps] {, }] C" }
    if {[llength $vcms]} { lappend out "CM [join [lsort -real $vcms] {, }] V" }
    if {[llength $samples]} {
        set n [expr {[llength $samples] / max(1, [llength $cs])}]
        set words "$n mismatch samples a corner"
        if {[llength $seeds]} { append words ", seeds [seed_words $seeds]" }
        lappend out $words
    }
    if {$stat ne ""} { lappend out $stat }
    return [join $out "; "]
}

proc datasheet::seed_words {seeds} {
    set s [lsort -integer -unique $seeds]
    set lo [lindex $s 0]; set hi [lindex $s end]
    if {[llength $s] == $hi - $lo + 1 && [llength $s] > 2} { return "$lo to $hi" }
    return [join $s ", "]
}

# seeds of a bench's mismatch runs, from each run's deck
proc datasheet::seeds {specdir bench} {
    set out {}
    foreach deck [glob -nocomplain [file join $specdir $bench *_sample_* run.sp]] {
        if {[regexp -line {^\.option seed=([0-9]+)} [figures::read_file $deck] -> s]} { lappend out $s }
    }
    return $out
}

# what a bench simulated, from the cells file of its first run: the cells that signoff marks
# as extracted by the project, the rest schematics
proc datasheet::source {specdir bench} {
    set runs [lsort [glob -nocomplain -type d [file join $specdir $bench *]]]
    if {![llength $runs]} { return "" }
    set run [lindex $runs 0]
    set cells [file join $run cells.spice]
    if {![file exists $cells]} {
        if {$bench eq "model_check"} { return "model" }
        return "RTL and gate netlist (Icarus Verilog)"
    }
    set text [figures::read_file $cells]
    set extracted [regexp -all -inline -line {^\* (\w+), extracted by the project} $text]
    set ex {}
    foreach {- c} $extracted { lappend ex $c }
    set all {}
    foreach {- c} [regexp -all -inline -line {^\.subckt (\w+)} $text] { lappend all $c }
    set others [expr {[llength $all] - [llength $ex]}]
    if {[lsort $ex] eq {fdccii_follower z_mirror}} {
        set words "extracted core"
    } elseif {[llength $ex]} {
        set words "extracted [join $ex {, }]"
    } else {
        set words "schematic"
    }
    if {[llength $ex] && $others > 0} { append words ", other cells schematic" }
    set deck [file join $run run.sp]
    if {[file exists $deck] && [string match "*d_cosim*" [figures::read_file $deck]]} {
        append words "; logic as gate netlist under d_cosim"
    }
    return $words
}

# name -> {about figure} from a configuration and the files it includes
proc datasheet::read_config {path} {
    set out {}
    set root [file dirname [file dirname $path]]
    set name ""; set in_spec 0
    foreach line [split [figures::read_file $path] \n] {
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> inc]} {
            set out [dict merge $out [read_config [file join $root $inc]]]
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]} $line -> table]} { set in_spec [expr {$table eq "spec"}]; set name ""; continue }
        if {!$in_spec} continue
        if {[regexp {^name\s*=\s*"([^"]+)"} $line -> name]} { dict set out $name {about "" figure ""}; continue }
        if {$name ne "" && [regexp {^(about|figure)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set out $name $key $value
        }
    }
    return $out
}

# table.md: about -> {limit worst unit where status}
proc datasheet::read_table {path} {
    set out {}
    set lines [split [string trim [figures::read_file $path]] \n]
    if {![string match "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |*" [lindex $lines 0]]} {
        error "$path: not a signoff table: its first line is '[lindex $lines 0]'"
    }
    foreach line [lrange $lines 2 end] {
        set cells [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
        if {[llength $cells] != 8} { error "$path: cannot parse '$line'" }
        lassign $cells about limit worst unit where - - status
        dict set out $about [dict create limit $limit worst $worst unit $unit where $where status $status]
    }
    return $out
}

proc datasheet::run_words {specdir} {
    set values [file join $specdir values.csv]
    set date [clock format [file mtime $values] -format %Y-%m-%d -gmt 1]
    set top [file dirname $specdir]
    if {[file exists [file join $top report.json]]} {
        set cmd "`signoff run signoff/[file tail $top].toml` (make test)"
    } else {
        set cmd "`signoff sim` into [file tail $top]"
    }
    set commit ""
    if {![catch {exec git -C $specdir rev-parse --short HEAD 2>/dev/null} c]} {
        set commit " in a work tree at commit $c"
        if {![catch {exec git -C $specdir status --porcelain --untracked-files=no 2>/dev/null} st] && $st ne ""} {
            append commit " with changes not committed"
        }
    }
    return "$cmd of $date$commit"
}

# the configuration of the run's own tree (SPEC_DIR is ROOT/build/signoff/NAME/spec), else this one's
proc datasheet::config_path {specdir} {
    variable here
    set name [file tail [file dirname $specdir]]
    set runroot [file dirname [file dirname [file dirname [file dirname $specdir]]]]
    set path [file join $runroot signoff $name.toml]
    if {[file exists $path]} { return $path }
    return [file join [file dirname $here] signoff shoal-trim.toml]
}

proc datasheet::characteristics {specdir} {
    variable rows
    set config [read_config [config_path $specdir]]
    set table [read_table [file join $specdir table.md]]
    set values [figures::read_values [file join $specdir values.csv]]
    set out "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Status |\n"
    append out "|---|---|---|---|---|---|---|---|---|\n"
    foreach {row label} $rows {
        if {$row eq "offset_before"} {
            set vs [log_values $specdir calibration offset_before_mv]
            set bench calibration
            set unit mV; set limit "none"; set status "measured"
        } else {
            if {![dict exists $config $row]} { error "no row $row in the configuration" }
            set bench [lindex [split [dict get $config $row figure] .] 0]
            set about [dict get $config $row about]
            if {![dict exists $table $about]} { error "$specdir/table.md has no row '$about'" }
            set t [dict get $table $about]
            set unit [dict get $t unit]; set limit [dict get $t limit]; set status [dict get $t status]
            set vs {}
            foreach r $values {
                if {[dict get $r row] eq $row} { lappend vs [list [dict get $r value] [dict get $r where]] }
            }
        }
        if {[llength $vs]} {
            lassign [stats $vs] lo typ hi
            set cells [list [conditions $vs [seeds $specdir $bench]] [num $lo] \
                [expr {$typ eq "" ? "" : [num $typ]}] [num $hi]]
        } else {
            set cells [list "" "" "" ""]
        }
        append out "| $label | [join $cells { | }] | $unit | $limit | [source $specdir $bench] | $status |\n"
    }
    return $out
}

# one figure from every run.log of a bench's mismatch runs: {value where} each
proc datasheet::log_values {specdir bench name} {
    set out {}
    foreach log [lsort [glob -nocomplain [file join $specdir $bench *_sample_* run.log]]] {
        regexp {/(\w+)_sample_([0-9]+)/run.log$} $log -> c n
        set figs [figures::parse_log [figures::read_file $log]]
        if {![dict exists $figs $name]} { error "$log: no $name" }
        lappend out [list [dict get $figs $name] "$c sample $n"]
    }
    return $out
}

# every row of the run that is missed or not measured
proc datasheet::unmet {specdir} {
    set out "| Row | Limit | Worst | Unit | Where | Status |\n|---|---|---|---|---|---|\n"
    set n 0
    dict for {about t} [read_table [file join $specdir table.md]] {
        set status [dict get $t status]
        if {![string match "missed*" $status] && ![string match "not measured*" $status]} continue
        incr n
        append out "| $about | [dict get $t limit] | [dict get $t worst] | [dict get $t unit] | [dict get $t where] | $status |\n"
    }
    if {!$n} { return "Every row of the run is met.\n" }
    return $out
}

proc datasheet::splice {text tag body} {
    set begin "<!-- $tag:begin -->"
    set end "<!-- $tag:end -->"
    set a [string first $begin $text]
    set b [string first $end $text]
    if {$a < 0 || $b < 0 || $b < $a} { error "the datasheet has no '$begin' ... '$end' section" }
    set head [string range $text 0 [expr {$a + [string length $begin] - 1}]]
    return "$head\n$body\n[string range $text $b end]"
}

proc datasheet::main {argv} {
    lassign [list build/signoff/shoal-trim/spec doc/datasheet.md] specdir sheet
    if {[llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/datasheet_table.tcl \[SPEC_DIR\] \[DATASHEET\]"
        exit 2
    }
    if {[llength $argv] >= 1} { set specdir [lindex $argv 0] }
    if {[llength $argv] == 2} { set sheet [lindex $argv 1] }
    set specdir [file normalize $specdir]
    if {[catch {
        set run [run_words $specdir]
        set text [figures::read_file $sheet]
        set text [splice $text characteristics "From $run, corners tt, ss and ff on signoff's fixed seeds.\n\n[characteristics $specdir]"]
        set text [splice $text unmet "From $run.\n\n[unmet $specdir]"]
    } err]} {
        puts stderr "datasheet_table: $err"
        exit 1
    }
    set f [open $sheet.tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $sheet.tmp $sheet
    puts "datasheet_table: $sheet from $run"
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet_table.tcl"} {
    datasheet::main $argv
}
