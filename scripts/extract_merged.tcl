# extract_merged.tcl CELL: Magic's extraction of a drawn cell, finger sets merged
crashbackups stop
drc off
set cell [lindex $argv end]
set gds build/layout/$cell.gds
if {![file readable build/xschem/$cell.spice]} { puts stderr "extract_merged: no build/xschem/$cell.spice"; quit -noprompt }
set out build/layout/$cell.merged.spice
if {![file readable $gds]} { puts stderr "extract_merged: no $gds"; quit -noprompt }
# the schematic's port order (the labels name the nets)
set f [open build/xschem/$cell.spice]; set sch [read $f]; close $f
if {![regexp -line "^\\.subckt $cell (\[^\n\]*)$" $sch -> ports]} {
    puts stderr "extract_merged: no .subckt $cell in build/xschem/$cell.spice"; quit -noprompt
}
file delete -force $out
file mkdir build/layout/extract-$cell
cd build/layout/extract-$cell
gds read ../[file tail $gds]
if {[cellname list exists $cell] eq 0} { puts stderr "extract_merged: no cell $cell in $gds"; quit -noprompt }
load $cell
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
# every finger as its own device, each with its own junction areas (Magic halves a shared
# stripe between its two fingers); the finger sets are merged below. Magic's own merge writes a
# node's diffusion on one line of the set, which a count cannot scale.
ext2spice merge none
ext2spice -o raw.spice
set f [open raw.spice]; set text [read $f]; close $f
set lines {}
set merged 0; set dropped 0
# finger sets: the same model, gate, bulk, L and finger W between the same two nets
set sets {}; set setkeys {}
foreach line [split [string map {"\n+" ""} $text] \n] {
    if {[regexp "^\\.subckt $cell" $line]} { set line ".subckt $cell $ports" }
    if {![regexp {^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$} $line -> name d g s b model rest]} {
        lappend lines $line
        continue
    }
    # dummies: drain, gate and source on one net
    if {$d eq $g && $g eq $s} { incr dropped; continue }
    set p [dict create]
    foreach word $rest {
        if {![regexp {^(\w+)=([0-9.eE+-]+)$} $word -> key value]} {
            puts stderr "extract_merged: a device parameter not understood: $line"
            cd ../../..; quit -noprompt
        }
        dict set p $key $value
    }
    foreach key {ad as pd ps w l} {
        if {![dict exists $p $key]} {
            puts stderr "extract_merged: no $key on a device: $line"
            cd ../../..; quit -noprompt
        }
    }
    # the set's key takes the two channel nets in one order; a finger written the other way
    # round gives its drain areas to the set's source and its source areas to the drain
    if {[string compare $d $s] > 0} {
        lassign [list $s $d] d s
        lassign [list [dict get $p as] [dict get $p ad] [dict get $p ps] [dict get $p pd]] ad as pd ps
        dict set p ad $ad; dict set p as $as; dict set p pd $pd; dict set p ps $ps
    }
    set key [list $model $d $g $s $b [dict get $p l] [dict get $p w]]
    if {![dict exists $sets $key]} {
        # the set stands where its first finger stood
        lappend lines "@set@[dict size $sets]"
        lappend setkeys $key
        dict set sets $key [dict create name $name n 0 ad 0 as 0 pd 0 ps 0]
    }
    dict with sets $key {
        incr n
        foreach k {ad as pd ps} { set $k [expr {[set $k] + [dict get $p $k]}] }
    }
}
# The kit draws one mismatch sample an instance and does not scale it by M: a set of k fingers
# becomes one device of W times k with nf=k, the schematic's device, one draw with the sigma of
# the whole area, and the junction areas and perimeters of all its fingers.
set out_lines {}
foreach line $lines {
    if {![regexp {^@set@([0-9]+)$} $line -> i]} { lappend out_lines $line; continue }
    set key [lindex $setkeys $i]
    lassign $key model d g s b l w
    set v [dict get $sets $key]
    set n [dict get $v n]
    set dev "[dict get $v name] $d $g $s $b $model"
    foreach k {ad pd as ps} { append dev " $k=[format %.6g [dict get $v $k]]" }
    append dev " w=[format %.6g [expr {$w * $n}]] l=$l"
    if {$n > 1} { append dev " nf=$n"; incr merged }
    lappend out_lines $dev
}
set lines $out_lines
cd ../../..
set f [open $out w]
puts $f "* $cell: extracted from $gds by scripts/extract_merged.tcl ($merged finger sets merged, $dropped shorted dummies dropped)"
puts $f [join $lines \n]
close $f
puts "extract_merged: wrote $out"
quit -noprompt
