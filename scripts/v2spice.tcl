#!/usr/bin/env tclsh
# v2spice.tcl [-kit KIT.spice] IN.v OUT.spice: a Yosys gate netlist to a SPICE subcircuit

namespace eval v2spice {
    variable supply {VPWR VDD VPB VDD VGND VSS VNB VSS}
}

proc v2spice::fail {msg} {
    return -code error -errorcode V2SPICE "v2spice: $msg"
}

proc v2spice::read_file {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# kit: dict cell -> ordered pin list, from .subckt lines (with + continuations)
proc v2spice::read_kit {text} {
    set cells [dict create]
    set lines [split [string map {"\r" ""} $text] "\n"]
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set l [string trim [lindex $lines $i]]
        if {![regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> name rest]} continue
        while {$i + 1 < $n && [regexp {^\s*\+(.*)$} [lindex $lines [expr {$i + 1}]] -> more]} {
            append rest " " $more
            incr i
        }
        set pins {}
        foreach p $rest {
            if {[string first "=" $p] >= 0} break   ;# parameters
            lappend pins $p
        }
        dict set cells $name $pins
    }
    if {[dict size $cells] == 0} { fail "no .subckt lines in the kit file" }
    return $cells
}

# SPICE-safe net name for one Verilog bit
proc v2spice::netname {bit} {
    set bit [string trim $bit]
    if {[string index $bit 0] eq "\\"} { set bit [string range $bit 1 end] }
    regsub -all {\[(\d+)\]} $bit {_\1} bit
    regsub -all {[^A-Za-z0-9_]} $bit {_} bit
    return $bit
}

# one connection expression -> list of bit names (MSB first); constants as VDD/VSS
proc v2spice::expr_bits {e widths} {
    set e [string trim $e]
    if {$e eq ""} { return {} }
    if {[regexp {^(\d*)'([bhdBHD])([0-9a-fA-FxXzZ_]+)$} $e -> w base val]} {
        set val [string map {_ ""} $val]
        if {[regexp {[xXzZ]} $val]} { fail "undefined constant $e" }
        switch -nocase $base { b { set v [expr "0b$val"] } h { set v [expr "0x$val"] } d { set v [expr {$val}] } }
        if {$w eq ""} { set w 32 }
        set bits {}
        for {set k [expr {$w - 1}]} {$k >= 0} {incr k -1} {
            lappend bits [expr {(($v >> $k) & 1) ? "VDD" : "VSS"}]
        }
        return $bits
    }
    if {[regexp {^\{(.*)\}$} $e -> inner]} {
        set bits {}
        foreach part [split $inner ","] { lappend bits {*}[expr_bits $part $widths] }
        return $bits
    }
    if {[regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\[(\d+)\]$} $e -> name idx]} {
        return [list "[string trim $name]\[$idx\]"]
    }
    if {[regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\[(\d+):(\d+)\]$} $e -> name hi lo]} {
        set bits {}
        set step [expr {$hi >= $lo ? -1 : 1}]
        for {set k $hi} {1} {incr k $step} { lappend bits "$name\[$k\]"; if {$k == $lo} break }
        return $bits
    }
    if {[regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $e -> name]} {
        if {[dict exists $widths $name]} {
            lassign [dict get $widths $name] hi lo
            if {$hi ne ""} { return [expr_bits "$name\[$hi:$lo\]" $widths] }
        }
        return [list $name]
    }
    fail "cannot read the connection '$e'"
}

# parse: returns dict with module, ports (names in order), widths, dirs, assigns, insts
proc v2spice::parse_verilog {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    regsub -all {\mendmodule\M} $text "endmodule;" text
    set module ""
    set ports {}
    set widths [dict create]
    set dirs [dict create]
    set assigns {}
    set insts {}
    set ended 0
    foreach st [split $text ";"] {
        set st [string trim [regsub -all {\s+} $st " "]]
        if {$st eq ""} continue
        if {$ended} { fail "text after endmodule: '$st'" }
        if {[regexp {^module (\S+?) ?\((.*)\)$} $st -> module plist]} {
            foreach p [split $plist ","] { lappend ports [string trim $p] }
            continue
        }
        if {[regexp {^module (\S+)$} $st -> module]} continue
        if {$st eq "endmodule"} { set ended 1; continue }
        if {[regexp {^(input|output|inout|wire)( (?:reg|wire))? ?(?:\[(\d+):(\d+)\])? ?(.+)$} $st -> kind - hi lo names]} {
            foreach nm [split $names ","] {
                set nm [string trim $nm]
                if {![regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $nm]} { fail "cannot read the declaration '$st'" }
                if {$hi ne "" || ![dict exists $widths $nm]} { dict set widths $nm [list $hi $lo] }
                if {$kind ne "wire"} { dict set dirs $nm $kind }
            }
            continue
        }
        if {[regexp {^assign (.+?) = (.+)$} $st -> lhs rhs]} {
            lappend assigns [list $lhs $rhs]
            continue
        }
        if {[regexp {^(\\?[A-Za-z_][A-Za-z0-9_$]*) (\\\S+|[A-Za-z_][A-Za-z0-9_$]*) ?\((.*)\)$} $st -> cell inst conns]} {
            set pins [dict create]
            set conns [string trim $conns]
            while {$conns ne ""} {
                if {![regexp {^\.([A-Za-z_][A-Za-z0-9_]*) ?\(([^()]*)\) ?,? ?(.*)$} $conns -> pin e conns]} {
                    fail "cannot read the connections of $inst: '$conns'"
                }
                dict set pins $pin [string trim $e]
            }
            lappend insts [list [string trimleft $cell "\\"] $inst $pins]
            continue
        }
        fail "cannot read the line '$st'"
    }
    if {$module eq ""} { fail "no module in the netlist" }
    if {!$ended} { fail "no endmodule" }
    foreach p $ports {
        if {![dict exists $dirs $p]} { fail "port $p has no direction" }
    }
    return [dict create module $module ports $ports widths $widths dirs $dirs \
                assigns $assigns insts $insts]
}

# net aliases from assign statements: find with path halving
proc v2spice::find {parentVar x} {
    upvar $parentVar parent
    while {[dict exists $parent $x] && [dict get $parent $x] ne $x} {
        set x [dict get $parent $x]
    }
    return $x
}

proc v2spice::convert {vtext kittext {subname ""}} {
    variable supply
    set kit [read_kit $kittext]
    set nl [parse_verilog $vtext]
    set widths [dict get $nl widths]
    if {$subname eq ""} { set subname [dict get $nl module] }
    # port bits -> port names
    set portnames {}
    set bitport [dict create]
    foreach p [dict get $nl ports] {
        set bits [expr_bits $p $widths]
        foreach b $bits {
            set pn [string toupper [regsub -all {[\[\]\\]} $b ""]]
            lappend portnames $pn
            dict set bitport $b $pn
        }
    }
    # assigns: lhs bits take the rhs bits' net (a port keeps its name)
    set parent [dict create]
    foreach a [dict get $nl assigns] {
        lassign $a lhs rhs
        set lb [expr_bits $lhs $widths]
        set rb [expr_bits $rhs $widths]
        if {[llength $lb] != [llength $rb]} { fail "assign widths differ: $lhs = $rhs" }
        foreach l $lb r $rb {
            set rl [find parent $l]
            set rr [find parent $r]
            if {$rl eq $rr} continue
            # the root is a constant, then a port, then anything
            if {$rl in {VDD VSS} || ([dict exists $bitport $rl] && $rr ni {VDD VSS})} {
                if {$rl in {VDD VSS} && $rr in {VDD VSS}} { fail "assign joins VDD and VSS" }
                dict set parent $rr $rl
            } else {
                if {[dict exists $bitport $rl] && [dict exists $bitport $rr]} {
                    fail "assign joins two ports: $l and $r"
                }
                dict set parent $rl $rr
            }
        }
    }
    set out {}
    lappend out "* $subname: [llength [dict get $nl insts]] sky130_fd_sc_hd cells, from the Yosys gate netlist by v2spice.tcl"
    lappend out ".subckt $subname VDD VSS [join $portnames { }]"
    set open 0
    foreach inst [dict get $nl insts] {
        lassign $inst cell iname pins
        if {![dict exists $kit $cell]} { fail "unknown cell $cell (instance $iname)" }
        set kpins [dict get $kit $cell]
        dict for {pin e} $pins {
            if {$pin ni $kpins} { fail "cell $cell has no pin $pin (instance $iname)" }
        }
        set nets {}
        foreach kp $kpins {
            if {[dict exists $supply $kp]} { lappend nets [dict get $supply $kp]; continue }
            set bits {}
            if {[dict exists $pins $kp]} { set bits [expr_bits [dict get $pins $kp] $widths] }
            if {[llength $bits] > 1} { fail "pin $kp of $iname gets [llength $bits] bits" }
            if {[llength $bits] == 0} {
                if {![regexp {^(X|Y|Q|Q_N|HI|LO|COUT|SUM|CO|S)$} $kp]} {
                    fail "input $kp of $iname ($cell) is not connected"
                }
                lappend nets "nc_[netname $iname]_$kp"
                incr open
                continue
            }
            set b [find parent [lindex $bits 0]]
            if {$b in {VDD VSS}} { lappend nets $b } \
            elseif {[dict exists $bitport $b]} { lappend nets [dict get $bitport $b] } \
            else { lappend nets [netname $b] }
        }
        lappend out "X[netname $iname] [join $nets { }] $cell"
    }
    lappend out ".ends $subname"
    return [join $out "\n"]\n
}

proc v2spice::main {argv} {
    set kitfile ""
    if {[info exists ::env(PDK_ROOT)]} {
        set kitfile $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    }
    set args {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-kit"} { incr i; set kitfile [lindex $argv $i] } else { lappend args $a }
    }
    if {[llength $args] != 2} { fail "usage: tclsh v2spice.tcl \[-kit KIT.spice\] IN.v OUT.spice" }
    lassign $args vin sout
    if {$kitfile eq ""} { fail "no kit file: set PDK_ROOT or give -kit" }
    set text [convert [read_file $vin] [read_file $kitfile]]
    # write whole or not at all
    set tmp $sout.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $sout
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {v2spice::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
